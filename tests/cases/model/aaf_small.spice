* a small filter in the form of cells/aaf.spice, with a parallel pair in r1 and two trim sizes
.subckt aaf vdd vss in out ibias fast
xr1a in n1 vss rppd w=1u l=10u b=0
xr1b n1 n2 vss rppd w=1u l=10u b=0
xr1c n1 n2 vss rppd w=1u l=10u b=0
xr1d n2 xnet vss rppd w=2u l=5u b=1 ; wider head segment
xr2a xnet m1 vss rppd w=1u l=10u b=0
xr2b m1 ynet vss rppd
+ w=1u l=10u b=0

xc1a xnet out cap_cmim w=25u l=25u
xc1t out xnet cap_cmim w=10u l=10u
xc2a ynet vss cap_cmim w=25u l=25u
xc2t ynet vss cap_cmim w=8u l=8u
xc1b1 xnet p1 cap_cmim w=25u l=25u
xc1b2 xnet p1 cap_cmim w=25u l=25u
xc2b1 ynet p2 cap_cmim w=25u l=25u

xcore vdd vss ibias ynet out out xnet p1 p2 fast aaf_core

cpx xnet vss 60f
cpx2 vss xnet 15f
cpy ynet vss 0.04p
cp1s p1 out 0.5p
cp2s p2 vss 20f
cshield out vss 3.2p
.ends aaf

.subckt other a b
r1 a b 1k
.ends other
