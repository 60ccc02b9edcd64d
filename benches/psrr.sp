* aaf supply rejection, ac on vdd in both ranges with the input held at 1.1 v
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 dc {vdd} ac 1
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vin src 0 1.1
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
set numdgt=15

* fast range
ac dec 20 1k 100meg
let rejection_db = db(v(vdd) / v(out))
meas ac psrr_fast_10k_db find rejection_db at=10e3
meas ac psrr_fast_100k_db find rejection_db at=100e3
meas ac psrr_fast_1m_db find rejection_db at=1e6
meas ac psrr_fast_10m_db find rejection_db at=10e6
meas ac psrr_fast_worst_db min rejection_db
wrdata psrr_fast.dat rejection_db

* this line voids the run when a measure of the range found nothing
let fast_found = psrr_fast_10k_db + psrr_fast_100k_db + psrr_fast_1m_db + psrr_fast_10m_db + psrr_fast_worst_db

* slow range
alter vfast dc=0
ac dec 20 1k 100meg
let rejection_db = db(v(vdd) / v(out))
meas ac psrr_slow_10k_db find rejection_db at=10e3
meas ac psrr_slow_100k_db find rejection_db at=100e3
meas ac psrr_slow_1m_db find rejection_db at=1e6
meas ac psrr_slow_10m_db find rejection_db at=10e6
meas ac psrr_slow_worst_db min rejection_db
wrdata psrr_slow.dat rejection_db
let slow_found = psrr_slow_10k_db + psrr_slow_100k_db + psrr_slow_1m_db + psrr_slow_10m_db + psrr_slow_worst_db
.endc
.end
