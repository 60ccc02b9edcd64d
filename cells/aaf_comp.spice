.subckt aaf_comp out gn gp vss vdd

* miller branch to gn
xc1 zn out cap_cmim w=47.61u l=47.61u ; 3.4 pF
xr1 zn gn vss rppd w=1u l=5.5u b=0 ; 1.5 kOhm

* bypass from gp to vdd
* the output pmos must see no supply ripple from gate to source, so gp is held to vdd above a few MHz.
* tied to gn, this capacitor put vdd across the pmos gate at tens of MHz, and a miller branch from out
* to gp did the same, so there is none.
xc3 gp vdd cap_cmim w=63.25u l=63.25u ; 6 pF

.ends aaf_comp
