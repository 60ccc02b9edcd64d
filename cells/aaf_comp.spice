.subckt aaf_comp out gn gp vss

* miller branch to gn
xc1 zn out cap_cmim w=47.61u l=47.61u ; 3.4 pF
xr1 zn gn vss rppd w=1u l=5.5u b=0 ; 1.5 kOhm

* miller branch to gp
xc2 zp out cap_cmim w=16.33u l=16.33u ; 0.4 pF
xr2 zp gp vss rppd w=1u l=1u b=0 ; 330 Ohm

* bypass across the floating source
* above a few MHz the floating source alone lets gp lag gn, which widens the spread of the unity-gain
* frequency over the corners, so this capacitor ties the two gates together there.
xc3 gp gn cap_cmim w=63.25u l=63.25u ; 6 pF

.ends aaf_comp
