.subckt aaf vdd vss in out ibias fast

* r1, r2: eight 3.51 kohm segments each
xr1s1 in r1_1 vss rppd w=1u l=13.4u b=0  ; 13.4 sq plus heads, 3.51 kohm
xr1s2 r1_1 r1_2 vss rppd w=1u l=13.4u b=0
xr1s3 r1_2 r1_3 vss rppd w=1u l=13.4u b=0
xr1s4 r1_3 r1_4 vss rppd w=1u l=13.4u b=0
xr1s5 r1_4 r1_5 vss rppd w=1u l=13.4u b=0
xr1s6 r1_5 r1_6 vss rppd w=1u l=13.4u b=0
xr1s7 r1_6 r1_7 vss rppd w=1u l=13.4u b=0
xr1s8 r1_7 x vss rppd w=1u l=13.4u b=0

xr2s1 x r2_1 vss rppd w=1u l=13.4u b=0  ; 13.4 sq plus heads, 3.51 kohm
xr2s2 r2_1 r2_2 vss rppd w=1u l=13.4u b=0
xr2s3 r2_2 r2_3 vss rppd w=1u l=13.4u b=0
xr2s4 r2_3 r2_4 vss rppd w=1u l=13.4u b=0
xr2s5 r2_4 r2_5 vss rppd w=1u l=13.4u b=0
xr2s6 r2_5 r2_6 vss rppd w=1u l=13.4u b=0
xr2s7 r2_6 r2_7 vss rppd w=1u l=13.4u b=0
xr2s8 r2_7 y vss rppd w=1u l=13.4u b=0

* c1 base: 7 units and a trim from x to out, bottom plates on out
xc1a1 x out cap_cmim w=25.77u l=25.77u  ; 1.000 pf unit
xc1a2 x out cap_cmim w=25.77u l=25.77u
xc1a3 x out cap_cmim w=25.77u l=25.77u
xc1a4 x out cap_cmim w=25.77u l=25.77u
xc1a5 x out cap_cmim w=25.77u l=25.77u
xc1a6 x out cap_cmim w=25.77u l=25.77u
xc1a7 x out cap_cmim w=25.77u l=25.77u
xc1t x out cap_cmim w=22.75u l=22.75u

* c2 base: 3 units and a trim from y to vss
xc2a1 y vss cap_cmim w=25.77u l=25.77u
xc2a2 y vss cap_cmim w=25.77u l=25.77u
xc2a3 y vss cap_cmim w=25.77u l=25.77u
xc2t y vss cap_cmim w=21.40u l=21.40u

* c1 bank, 72 units, floating plate c1s
xc1b01 x c1s cap_cmim w=25.77u l=25.77u
xc1b02 x c1s cap_cmim w=25.77u l=25.77u
xc1b03 x c1s cap_cmim w=25.77u l=25.77u
xc1b04 x c1s cap_cmim w=25.77u l=25.77u
xc1b05 x c1s cap_cmim w=25.77u l=25.77u
xc1b06 x c1s cap_cmim w=25.77u l=25.77u
xc1b07 x c1s cap_cmim w=25.77u l=25.77u
xc1b08 x c1s cap_cmim w=25.77u l=25.77u
xc1b09 x c1s cap_cmim w=25.77u l=25.77u
xc1b10 x c1s cap_cmim w=25.77u l=25.77u
xc1b11 x c1s cap_cmim w=25.77u l=25.77u
xc1b12 x c1s cap_cmim w=25.77u l=25.77u
xc1b13 x c1s cap_cmim w=25.77u l=25.77u
xc1b14 x c1s cap_cmim w=25.77u l=25.77u
xc1b15 x c1s cap_cmim w=25.77u l=25.77u
xc1b16 x c1s cap_cmim w=25.77u l=25.77u
xc1b17 x c1s cap_cmim w=25.77u l=25.77u
xc1b18 x c1s cap_cmim w=25.77u l=25.77u
xc1b19 x c1s cap_cmim w=25.77u l=25.77u
xc1b20 x c1s cap_cmim w=25.77u l=25.77u
xc1b21 x c1s cap_cmim w=25.77u l=25.77u
xc1b22 x c1s cap_cmim w=25.77u l=25.77u
xc1b23 x c1s cap_cmim w=25.77u l=25.77u
xc1b24 x c1s cap_cmim w=25.77u l=25.77u
xc1b25 x c1s cap_cmim w=25.77u l=25.77u
xc1b26 x c1s cap_cmim w=25.77u l=25.77u
xc1b27 x c1s cap_cmim w=25.77u l=25.77u
xc1b28 x c1s cap_cmim w=25.77u l=25.77u
xc1b29 x c1s cap_cmim w=25.77u l=25.77u
xc1b30 x c1s cap_cmim w=25.77u l=25.77u
xc1b31 x c1s cap_cmim w=25.77u l=25.77u
xc1b32 x c1s cap_cmim w=25.77u l=25.77u
xc1b33 x c1s cap_cmim w=25.77u l=25.77u
xc1b34 x c1s cap_cmim w=25.77u l=25.77u
xc1b35 x c1s cap_cmim w=25.77u l=25.77u
xc1b36 x c1s cap_cmim w=25.77u l=25.77u
xc1b37 x c1s cap_cmim w=25.77u l=25.77u
xc1b38 x c1s cap_cmim w=25.77u l=25.77u
xc1b39 x c1s cap_cmim w=25.77u l=25.77u
xc1b40 x c1s cap_cmim w=25.77u l=25.77u
xc1b41 x c1s cap_cmim w=25.77u l=25.77u
xc1b42 x c1s cap_cmim w=25.77u l=25.77u
xc1b43 x c1s cap_cmim w=25.77u l=25.77u
xc1b44 x c1s cap_cmim w=25.77u l=25.77u
xc1b45 x c1s cap_cmim w=25.77u l=25.77u
xc1b46 x c1s cap_cmim w=25.77u l=25.77u
xc1b47 x c1s cap_cmim w=25.77u l=25.77u
xc1b48 x c1s cap_cmim w=25.77u l=25.77u
xc1b49 x c1s cap_cmim w=25.77u l=25.77u
xc1b50 x c1s cap_cmim w=25.77u l=25.77u
xc1b51 x c1s cap_cmim w=25.77u l=25.77u
xc1b52 x c1s cap_cmim w=25.77u l=25.77u
xc1b53 x c1s cap_cmim w=25.77u l=25.77u
xc1b54 x c1s cap_cmim w=25.77u l=25.77u
xc1b55 x c1s cap_cmim w=25.77u l=25.77u
xc1b56 x c1s cap_cmim w=25.77u l=25.77u
xc1b57 x c1s cap_cmim w=25.77u l=25.77u
xc1b58 x c1s cap_cmim w=25.77u l=25.77u
xc1b59 x c1s cap_cmim w=25.77u l=25.77u
xc1b60 x c1s cap_cmim w=25.77u l=25.77u
xc1b61 x c1s cap_cmim w=25.77u l=25.77u
xc1b62 x c1s cap_cmim w=25.77u l=25.77u
xc1b63 x c1s cap_cmim w=25.77u l=25.77u
xc1b64 x c1s cap_cmim w=25.77u l=25.77u
xc1b65 x c1s cap_cmim w=25.77u l=25.77u
xc1b66 x c1s cap_cmim w=25.77u l=25.77u
xc1b67 x c1s cap_cmim w=25.77u l=25.77u
xc1b68 x c1s cap_cmim w=25.77u l=25.77u
xc1b69 x c1s cap_cmim w=25.77u l=25.77u
xc1b70 x c1s cap_cmim w=25.77u l=25.77u
xc1b71 x c1s cap_cmim w=25.77u l=25.77u
xc1b72 x c1s cap_cmim w=25.77u l=25.77u

* c2 bank, 36 units, floating plate c2s
xc2b01 y c2s cap_cmim w=25.77u l=25.77u
xc2b02 y c2s cap_cmim w=25.77u l=25.77u
xc2b03 y c2s cap_cmim w=25.77u l=25.77u
xc2b04 y c2s cap_cmim w=25.77u l=25.77u
xc2b05 y c2s cap_cmim w=25.77u l=25.77u
xc2b06 y c2s cap_cmim w=25.77u l=25.77u
xc2b07 y c2s cap_cmim w=25.77u l=25.77u
xc2b08 y c2s cap_cmim w=25.77u l=25.77u
xc2b09 y c2s cap_cmim w=25.77u l=25.77u
xc2b10 y c2s cap_cmim w=25.77u l=25.77u
xc2b11 y c2s cap_cmim w=25.77u l=25.77u
xc2b12 y c2s cap_cmim w=25.77u l=25.77u
xc2b13 y c2s cap_cmim w=25.77u l=25.77u
xc2b14 y c2s cap_cmim w=25.77u l=25.77u
xc2b15 y c2s cap_cmim w=25.77u l=25.77u
xc2b16 y c2s cap_cmim w=25.77u l=25.77u
xc2b17 y c2s cap_cmim w=25.77u l=25.77u
xc2b18 y c2s cap_cmim w=25.77u l=25.77u
xc2b19 y c2s cap_cmim w=25.77u l=25.77u
xc2b20 y c2s cap_cmim w=25.77u l=25.77u
xc2b21 y c2s cap_cmim w=25.77u l=25.77u
xc2b22 y c2s cap_cmim w=25.77u l=25.77u
xc2b23 y c2s cap_cmim w=25.77u l=25.77u
xc2b24 y c2s cap_cmim w=25.77u l=25.77u
xc2b25 y c2s cap_cmim w=25.77u l=25.77u
xc2b26 y c2s cap_cmim w=25.77u l=25.77u
xc2b27 y c2s cap_cmim w=25.77u l=25.77u
xc2b28 y c2s cap_cmim w=25.77u l=25.77u
xc2b29 y c2s cap_cmim w=25.77u l=25.77u
xc2b30 y c2s cap_cmim w=25.77u l=25.77u
xc2b31 y c2s cap_cmim w=25.77u l=25.77u
xc2b32 y c2s cap_cmim w=25.77u l=25.77u
xc2b33 y c2s cap_cmim w=25.77u l=25.77u
xc2b34 y c2s cap_cmim w=25.77u l=25.77u
xc2b35 y c2s cap_cmim w=25.77u l=25.77u
xc2b36 y c2s cap_cmim w=25.77u l=25.77u

xcore vdd vss ibias y out out x c1s c2s fast aaf_core

* estimated wiring and plate capacitance
cpx x vss 60f
cpy y vss 40f
cp1s c1s vss 20f
cp2s c2s vss 20f
cpc1s c1s out 0.58p  ; c1 bank bottom plates over the metal1 shield
cpc2s c2s out 0.29p  ; c2 bank bottom plates over the metal1 shield
cpshield out vss 3.2p  ; shield under 0.093 mm2 of mim to substrate

.ends aaf
