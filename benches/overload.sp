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

* range pin through 1 kohm, 10 ns edges: slow at 25 us, fast at 115 us, slow at 140 us, fast at 280 us, slow at 345 us
vfast fsrc 0 pwl(0 0 10u {vdd} 25u {vdd} 25.01u 0 115u 0 115.01u {vdd} 140u {vdd} 140.01u 0 280u 0 280.01u {vdd}
+ 345u {vdd} 345.01u 0)
rfast fsrc fast 1k

* input steps of 10 ns, held at vdd across the first range change and rail to rail across the others
vsrc src 0 pwl(0 1.1 20u 1.1 20.01u {vdd} 115u {vdd} 115.01u 0 125u 0 125.01u 1.1 135u 1.1 135.01u 0
+ 140u 0 140.01u {vdd} 230u {vdd} 230.01u 1.1 260u 1.1 260.01u 0 280u 0 280.01u {vdd} 330u {vdd} 330.01u 1.1
+ 340u 1.1 340.01u {vdd} 345u {vdd} 345.01u 0 405u 0 405.01u 1.1)
rsrc src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(in) v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.ready) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_off) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_busy) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_closing) v(xdut.xcore.xrange_done) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_nand_mid) v(xdut.xcore.xrange_ready_n) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_sink_mid) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.xcore.xrange_timer) v(xdut.xcore.xrange_timer_low) v(xdut.y) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.off) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.busy) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.closing) v(xdut.xcore.xrange.done) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.nand_mid) v(xdut.xcore.xrange.ready_n) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.sink_mid) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate) v(xdut.xcore.xrange.timer) v(xdut.xcore.xrange.timer_low)

* The configuration's solver settings are repeated so that the deck run alone agrees with signoff: with
* the default trapezoidal method keep2_mid, which floats in the slow range, rings to 5.4 V.
option method=gear reltol=1e-4

* the 50 ns step limit resolves recoveries of about 1 us in the fast range
tran 20n 435u 0 50n
wrdata overload.dat v(in) v(out)

* every terminal of every device in aaf_core, for gate_max_v, with the net names of the extracted core where it runs
if length(v(xdut.xcore.xota_gn)) > 0
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.ready) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_off) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_busy) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_closing) v(xdut.xcore.xrange_done) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_nand_mid) v(xdut.xcore.xrange_ready_n) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_sink_mid) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.xcore.xrange_timer) v(xdut.xcore.xrange_timer_low) v(xdut.y)
else
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.ready) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.off) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.busy) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.closing) v(xdut.xcore.xrange.done) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.nand_mid) v(xdut.xcore.xrange.ready_n) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.sink_mid) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate) v(xdut.xcore.xrange.timer) v(xdut.xcore.xrange.timer_low) v(xdut.y)
end

* recovery windows: start, end, tolerance
* Out creeps at its upper clipping level for tens of microseconds (slow_hot), so the windows that
* end with the input at vdd are 50 to 90 us long. A change to slow ends only when the range block's
* timer runs out, about 30 us after the edge of fast, so each window after one is 30 us longer.
echo "recovery to_slow_held_high 25e-6 115e-6 5e-3" > recovery.txt
echo "recovery to_fast_falling 115e-6 125e-6 5e-3" >> recovery.txt
echo "recovery return_low_fast 125e-6 135e-6 5e-3" >> recovery.txt
echo "recovery to_slow_rising 140e-6 230e-6 5e-3" >> recovery.txt
echo "recovery return_high_slow 230e-6 260e-6 5e-3" >> recovery.txt
echo "recovery to_fast_rising 280e-6 330e-6 5e-3" >> recovery.txt
echo "recovery return_high_fast 330e-6 340e-6 5e-3" >> recovery.txt
echo "recovery to_slow_falling 345e-6 405e-6 5e-3" >> recovery.txt
echo "recovery return_low_slow 405e-6 435e-6 5e-3" >> recovery.txt

meas tran c1s_min min v(xdut.c1s)
meas tran c2s_min min v(xdut.c2s)
let plate_min_v = (c1s_min + c2s_min - abs(c1s_min - c2s_min)) / 2
print plate_min_v
.endc
.end
