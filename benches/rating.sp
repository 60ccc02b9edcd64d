* aaf input at the edges of its absolute maximum rating: vdd + 0.3 v through a power-up with ibias 10 us late,
* a power-down and vdd off, then vss - 0.3 v with vdd off and through a second power-up, fast range
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0 70u 0 80u {vdd})
ib 0 ibias pwl(0 0 20u 0 21u 10u)
cib ibias 0 2p  ; pin and outside source
vin src 0 pwl(0 0.3 10u {vdd+0.3} 40u {vdd+0.3} 50u 0.3 60u 0.3 61u -0.3)
rsrc src in 50
vfast fsrc 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 0 70u 0 80u {vdd})
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate)
tran 20n 110u 0 20n

* every terminal of every device in aaf_core, for gate_max_v, with the net names of the extracted core where it runs
if length(v(xdut.xcore.xota_gn)) > 0
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota_biasn) v(xdut.xcore.xota_biasp) v(xdut.xcore.xota_gn) v(xdut.xcore.xota_gp) v(xdut.xcore.xota_ready) v(xdut.xcore.xota_tail) v(xdut.xcore.xota_xbias_biasp_low) v(xdut.xcore.xota_xbias_cas_n) v(xdut.xcore.xota_xbias_cas_p) v(xdut.xcore.xota_xbias_cascode) v(xdut.xcore.xota_xbias_hold) v(xdut.xcore.xota_xbias_idle) v(xdut.xcore.xota_xbias_pbias) v(xdut.xcore.xota_xbias_pquiet) v(xdut.xcore.xota_xbias_quiet_low) v(xdut.xcore.xota_xbias_sink) v(xdut.xcore.xota_xbias_sink_high) v(xdut.xcore.xota_xinput_mirror) v(xdut.xcore.xota_xoutput_stackn) v(xdut.xcore.xota_xoutput_stackp) v(xdut.xcore.xrange_c2_gate) v(xdut.xcore.xrange_c2_mid) v(xdut.xcore.xrange_c2a_gate) v(xdut.xcore.xrange_c2a_low) v(xdut.xcore.xrange_fast_b) v(xdut.xcore.xrange_fast_n) v(xdut.xcore.xrange_keep2_gate) v(xdut.xcore.xrange_keep2_in) v(xdut.xcore.xrange_keep2_mid) v(xdut.xcore.xrange_keep2_pgate) v(xdut.xcore.xrange_rx) v(xdut.xcore.xrange_rx_gate) v(xdut.xcore.xrange_tg_ngate) v(xdut.xcore.xrange_tg_pgate) v(xdut.y)
else
  wrdata gates.dat v(fast) v(ibias) v(out) v(vdd) v(xdut.c1s) v(xdut.c2s) v(xdut.x) v(xdut.xcore.off) v(xdut.xcore.vlo) v(xdut.xcore.vsw) v(xdut.xcore.xota.biasn) v(xdut.xcore.xota.biasp) v(xdut.xcore.xota.gn) v(xdut.xcore.xota.gp) v(xdut.xcore.xota.ready) v(xdut.xcore.xota.tail) v(xdut.xcore.xota.xbias.biasp_low) v(xdut.xcore.xota.xbias.cas_n) v(xdut.xcore.xota.xbias.cas_p) v(xdut.xcore.xota.xbias.cascode) v(xdut.xcore.xota.xbias.hold) v(xdut.xcore.xota.xbias.idle) v(xdut.xcore.xota.xbias.pbias) v(xdut.xcore.xota.xbias.pquiet) v(xdut.xcore.xota.xbias.quiet_low) v(xdut.xcore.xota.xbias.sink) v(xdut.xcore.xota.xbias.sink_high) v(xdut.xcore.xota.xinput.mirror) v(xdut.xcore.xota.xoutput.stackn) v(xdut.xcore.xota.xoutput.stackp) v(xdut.xcore.xrange.c2_gate) v(xdut.xcore.xrange.c2_mid) v(xdut.xcore.xrange.c2a_gate) v(xdut.xcore.xrange.c2a_low) v(xdut.xcore.xrange.fast_b) v(xdut.xcore.xrange.fast_n) v(xdut.xcore.xrange.keep2_gate) v(xdut.xcore.xrange.keep2_in) v(xdut.xcore.xrange.keep2_mid) v(xdut.xcore.xrange.keep2_pgate) v(xdut.xcore.xrange.rx) v(xdut.xcore.xrange.rx_gate) v(xdut.xcore.xrange.tg_ngate) v(xdut.xcore.xrange.tg_pgate) v(xdut.y)
end
meas tran c1s_min min v(xdut.c1s)
meas tran c2s_min min v(xdut.c2s)
let plate_min_v = (c1s_min + c2s_min - abs(c1s_min - c2s_min)) / 2
print plate_min_v
.endc
.end
