* aaf whole filter: power-up with the input present, fast, slow and fast again
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

* range pin through 1 kohm, 10 ns edges
vfast fsrc 0 pwl(0 0 10u {vdd} 55u {vdd} 55.01u 0 340u 0 340.01u {vdd})
rfast fsrc fast 1k

* input level: 1.1 v, then 1.6 v in the slow range, 0.6 v across the change back to fast
vbase base 0 pwl(0 1.1 301u 1.1 302u 1.6 340u 1.6 340.01u 0.6 360u 0.6 361u 1.1)

* tones at fc/10 and 30 fc of the range, gated on whole periods
btone src base v = (0.25*sin(2*pi*1e5*(time-35u)) + 0.2*sin(2*pi*30e6*(time-35u)))*u(time-35u)*u(50u-time)
+ + (0.25*sin(2*pi*1e4*(time-180u)) + 0.2*sin(2*pi*3e6*(time-180u)))*u(time-180u)*u(300u-time)
+ + (0.25*sin(2*pi*1e5*(time-375u)) + 0.2*sin(2*pi*30e6*(time-375u)))*u(time-375u)*u(390u-time)
rsrc src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(in) v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate)

* trtol=1 puts about 26 points in each 30 mhz period where that tone is present (largest gap 2.4 ns,
* against the 3.3 ns that the tone measurement accepts) and takes long steps elsewhere
option trtol=1
tran 1n 390u 0 20n
wrdata function.dat v(in) v(out)

* every terminal of every device in aaf_core, for gate_max_v, with the net names of the extracted core where it runs
if length(v(xdut.xcore.xota_gn)) > 0
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y)
else
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate) v(xdut.y)
end
echo "window fast_first 40e-6 50e-6 1e5 30e6" > windows.txt
echo "window slow 200e-6 300e-6 1e4 3e6" >> windows.txt
echo "window fast_again 380e-6 390e-6 1e5 30e6" >> windows.txt
echo "change power_up 10e-6 30e-6 5e-3" >> windows.txt
echo "change to_slow 55e-6 150e-6 5e-3" >> windows.txt
echo "change to_fast 340e-6 360e-6 5e-3" >> windows.txt

meas tran c1s_min min v(xdut.c1s)
meas tran c2s_min min v(xdut.c2s)
let plate_min_v = (c1s_min + c2s_min - abs(c1s_min - c2s_min)) / 2
print plate_min_v
.endc
.end
