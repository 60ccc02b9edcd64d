* aaf_ota alone, open loop through a dc servo and as a follower into the load
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vcm inp 0 1.1
xota vdd 0 ibias inp inn out ready aaf_ota
rload out 0 10k
cload out 0 20p
cshield out 0 3.2p

* dc through lservo, ac through cservo
lservo out inn 1g
cservo inn inject 1
vinject inject 0 dc 0 ac 1
iout 0 out dc 0 ac 0

.control
set num_threads=1

* follower at dc, where lservo closes the loop
op
let offset_mv = 1000 * (v(out) - v(inp))
let idd_ua = -1e6 * i(vdd)
print offset_mv idd_ua

* open loop
ac dec 50 1 1g
let gain = -v(out)/v(inn)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac pole_hz when gain_db=dc_gain_db-3 fall=1
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_deg find gain_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + unity_deg
print phase_margin_deg

* follower output impedance
alter lservo = 1e-12
alter cservo = 1e-18
alter @vinject[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 10k 100meg
meas ac zout_100k_ohm find vm(out) at=100e3
meas ac zout_1m_ohm find vm(out) at=1e6
meas ac zout_10m_ohm find vm(out) at=10e6
meas ac zout_30m_ohm find vm(out) at=30e6
.endc
.end
