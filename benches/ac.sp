* aaf ac response, fast and slow range
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vin src 0 dc 1.1 ac 1
rsrc src in 50
vfast fsrc 0 {vdd}
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast range
ac dec 100 1k 100meg
let gain = db(v(out)/v(in))
meas ac g0_fast find gain at=1e3
meas ac gmax_fast max gain
meas ac g30_fast find gain at=30e6
let level = g0_fast - 3
meas ac fc_fast_hz when gain=$&level fall=1
let peaking_fast_db = gmax_fast - g0_fast
let atten_fast_db = g0_fast - g30_fast
print peaking_fast_db atten_fast_db
wrdata ac_fast.dat gain
set fc_fast = $&fc_fast_hz

* slow range
alter vfast dc=0
ac dec 100 1k 100meg
let gain = db(v(out)/v(in))
meas ac g0_slow find gain at=1e3
meas ac gmax_slow max gain
meas ac g3_slow find gain at=3e6
let level = g0_slow - 3
meas ac fc_slow_hz when gain=$&level fall=1
let peaking_slow_db = gmax_slow - g0_slow
let atten_slow_db = g0_slow - g3_slow
let ratio = $fc_fast / fc_slow_hz
print peaking_slow_db atten_slow_db ratio
wrdata ac_slow.dat gain
.endc
.end
