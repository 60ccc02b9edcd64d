* aaf_range switch and keeper resistance over the signal range 0.5 to 1.7 V
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
xrails vdd 0 vsw vlo aaf_rails
vfast fsrc 0 0
rfast fsrc fast 1k
vsig sig 0 1.1
vout out sig 0
vx x sig 0
vinp inp sig 0
xrange 0 x inp out c1s c2s fast vsw vlo vsw aaf_range  ; ready high, as with ibias present

* test currents into the floating plates, small against each path
i1 0 c1s 1u
i2 0 c2s 1u

.control
set num_threads=1
let supply = @vdd[dc]

* slow range: switches closed
dc vsig 0.5 1.7 0.05
let tg_ohm = (v(c1s) - v(out)) / 1u
let c2_switch_ohm = v(c2s) / 1u
meas dc tg_max_ohm max tg_ohm
meas dc c2_switch_max_ohm max c2_switch_ohm

* fast range: switches open, keepers closed
alter vfast dc=$&supply
dc vsig 0.5 1.7 0.05
let c1_keeper_ohm = (v(c1s) - v(x)) / 1u
let c2_keeper_ohm = (v(c2s) - v(inp)) / 1u
meas dc c1_keeper_max_ohm max c1_keeper_ohm
meas dc c2_keeper_max_ohm max c2_keeper_ohm
.endc
.end
