* aaf_core as a follower into the load, loop broken at inn
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vcm inp 0 1.1
vfast fsrc 0 {vdd}
rfast fsrc fast 1k
xcore vdd 0 ibias inp inn out inp c1s c2s fast aaf_core
rload out 0 10k
cload out 0 20p
cshield out 0 3.2p

* dc through lbreak, ac through cbreak
lbreak out inn 1g
cbreak inn inject 1
vinject inject 0 dc 0 ac 1
iout 0 out dc 0 ac 0

.control
set num_threads=1

* loop gain
ac dec 100 10 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_deg_unity find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + loop_deg_unity
print phase_margin_deg

* closed-loop output impedance
alter lbreak = 1e-12
alter cbreak = 1e-18
alter @vinject[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1meg 100meg
meas ac zout_30m_ohm find vm(out) at=30e6
.endc
.end
