* aaf idle supply current, both ranges, from a transient
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vin src 0 1.1
rsrc src in 50
vfast fsrc 0 pwl(0 0 10u {vdd} 50u {vdd} 50.01u 0)
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

.control
set num_threads=1
save vdd#branch
tran 20n 100u
meas tran idd_fast avg i(vdd) from=40u to=50u
meas tran idd_slow avg i(vdd) from=90u to=100u
let idd_ma = -500 * (idd_fast + idd_slow - abs(idd_fast - idd_slow))
print idd_ma
.endc
.end
