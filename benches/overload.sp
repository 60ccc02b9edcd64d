* aaf input overload at each rail and rail to rail across both range changes
.include models.inc
.include cells.inc
.param vdd=3.6

vdd vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

* range pin through 1 kohm, 10 ns edges: slow at 25 us, fast at 85 us, slow at 110 us, fast at 220 us, slow at 285 us
vfast fsrc 0 pwl(0 0 10u {vdd} 25u {vdd} 25.01u 0 85u 0 85.01u {vdd} 110u {vdd} 110.01u 0 220u 0 220.01u {vdd}
+ 285u {vdd} 285.01u 0)
rfast fsrc fast 1k

* input steps of 10 ns, held at vdd across the first range change and rail to rail across the others
vsrc src 0 pwl(0 1.1 20u 1.1 20.01u {vdd} 85u {vdd} 85.01u 0 95u 0 95.01u 1.1 105u 1.1 105.01u 0
+ 110u 0 110.01u {vdd} 170u {vdd} 170.01u 1.1 200u 1.1 200.01u 0 220u 0 220.01u {vdd} 270u {vdd} 270.01u 1.1
+ 280u 1.1 280.01u {vdd} 285u {vdd} 285.01u 0 315u 0 315.01u 1.1)
rsrc src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(in) v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate)

* The configuration's solver settings are repeated so that the deck run alone agrees with signoff: with
* the default trapezoidal method keep2_mid, which floats in the slow range, rings to 5.4 V.
option method=gear reltol=1e-4

* the 50 ns step limit resolves recoveries of about 1 us in the fast range
tran 20n 345u 0 50n
wrdata overload.dat v(in) v(out)

* every terminal of every device in aaf_core, for gate_max_v, with the net names of the extracted core where it runs
if length(v(xdut.xcore.xota_gn)) > 0
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y)
else
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate) v(xdut.y)
end

* recovery windows: start, end, tolerance
* Out creeps at its upper clipping level for tens of microseconds (slow_hot), so the windows that
* end with the input at vdd are 50 to 60 us long.
echo "recovery to_slow_held_high 25e-6 85e-6 5e-3" > recovery.txt
echo "recovery to_fast_falling 85e-6 95e-6 5e-3" >> recovery.txt
echo "recovery return_low_fast 95e-6 105e-6 5e-3" >> recovery.txt
echo "recovery to_slow_rising 110e-6 170e-6 5e-3" >> recovery.txt
echo "recovery return_high_slow 170e-6 200e-6 5e-3" >> recovery.txt
echo "recovery to_fast_rising 220e-6 270e-6 5e-3" >> recovery.txt
echo "recovery return_high_fast 270e-6 280e-6 5e-3" >> recovery.txt
echo "recovery to_slow_falling 285e-6 315e-6 5e-3" >> recovery.txt
echo "recovery return_low_slow 315e-6 345e-6 5e-3" >> recovery.txt

meas tran c1s_min min v(xdut.c1s)
meas tran c2s_min min v(xdut.c2s)
let plate_min_v = (c1s_min + c2s_min - abs(c1s_min - c2s_min)) / 2
print plate_min_v
.endc
.end
