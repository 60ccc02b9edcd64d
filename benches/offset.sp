* aaf output offset at 1.1 v, fast range
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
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
op
let out_mv = 1000 * (v(out) - v(in))
print out_mv
.endc
.end
