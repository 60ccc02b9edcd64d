* aaf operating point against the end of a power-up, both ranges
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
let supply = @vdd[dc]
save v(in) v(out)

* fast range
op
let op_fast_mv = 1000 * (v(out) - v(in))
print op_fast_mv
alter @vdd[pwl] = [ 0 0 50u $&supply ]
alter @vfast[pwl] = [ 0 0 50u $&supply ]
tran 20n 90u 0 50n
meas tran out_fast find v(out) at=90u
meas tran in_fast find v(in) at=90u
let agree_fast_mv = 1000 * (out_fast - in_fast) - op1.op_fast_mv
print agree_fast_mv

* slow range
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vfast[pwl] = [ 0 0 1 0 ]
alter vfast dc=0
op
let op_slow_mv = 1000 * (v(out) - v(in))
print op_slow_mv
alter @vdd[pwl] = [ 0 0 50u $&supply ]
tran 20n 140u 0 50n
meas tran out_slow find v(out) at=140u
meas tran in_slow find v(in) at=140u
let agree_slow_mv = 1000 * (out_slow - in_slow) - op2.op_slow_mv
print agree_slow_mv
.endc
.end
