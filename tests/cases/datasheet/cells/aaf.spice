.subckt aaf vdd vss in out ibias fast
xr1 in x vss rppd w=1u l=10u b=0  ; 10 um2
xr2 x y vss rppd w=2u
+ l=5u b=0
xc1 x out cap_cmim w=10u l=20u
xc2 y vss cap_cmim w=5000n l=0.005m
* xc3 y vss cap_cmim w=100u l=100u
xcore vdd vss ibias y out out x c1s c2s fast aaf_core
cpx x vss 60f
.ends aaf
