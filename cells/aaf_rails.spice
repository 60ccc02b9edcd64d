.subckt aaf_rails vdd vss vsw vlo

* divider, 30 matched 2 kohm segments: vsw at 26/30 of vdd, vlo at 3/30
* The rails are kept stiff (8 kohm at vsw) because the logic on them must not move them while the
* operating point is searched. At 60 kohm the search fell back to a transient at slow_cold.
xr01 vdd t1 vss rppd w=2u l=15.4u b=0  ; 7.7 sq plus heads, 60 uA at 3.6 V
xr02 t1 t2 vss rppd w=2u l=15.4u b=0
xr03 t2 t3 vss rppd w=2u l=15.4u b=0
xr04 t3 vsw vss rppd w=2u l=15.4u b=0
xr05 vsw m1 vss rppd w=2u l=15.4u b=0
xr06 m1 m2 vss rppd w=2u l=15.4u b=0
xr07 m2 m3 vss rppd w=2u l=15.4u b=0
xr08 m3 m4 vss rppd w=2u l=15.4u b=0
xr09 m4 m5 vss rppd w=2u l=15.4u b=0
xr10 m5 m6 vss rppd w=2u l=15.4u b=0
xr11 m6 m7 vss rppd w=2u l=15.4u b=0
xr12 m7 m8 vss rppd w=2u l=15.4u b=0
xr13 m8 m9 vss rppd w=2u l=15.4u b=0
xr14 m9 m10 vss rppd w=2u l=15.4u b=0
xr15 m10 m11 vss rppd w=2u l=15.4u b=0
xr16 m11 m12 vss rppd w=2u l=15.4u b=0
xr17 m12 m13 vss rppd w=2u l=15.4u b=0
xr18 m13 m14 vss rppd w=2u l=15.4u b=0
xr19 m14 m15 vss rppd w=2u l=15.4u b=0
xr20 m15 m16 vss rppd w=2u l=15.4u b=0
xr21 m16 m17 vss rppd w=2u l=15.4u b=0
xr22 m17 m18 vss rppd w=2u l=15.4u b=0
xr23 m18 m19 vss rppd w=2u l=15.4u b=0
xr24 m19 m20 vss rppd w=2u l=15.4u b=0
xr25 m20 m21 vss rppd w=2u l=15.4u b=0
xr26 m21 m22 vss rppd w=2u l=15.4u b=0
xr27 m22 vlo vss rppd w=2u l=15.4u b=0
xr28 vlo b1 vss rppd w=2u l=15.4u b=0
xr29 b1 b2 vss rppd w=2u l=15.4u b=0
xr30 b2 vss vss rppd w=2u l=15.4u b=0

* hold capacitors, inverse to the resistor ratio 4:23:3
* each section has the same time constant, so the rails keep their fractions of vdd through ramps and steps
xctop vdd vsw cap_cmim w=87.56u l=87.56u  ; 11.5 pf
xcmid vsw vlo cap_cmim w=36.51u l=36.51u  ; 2.0 pf
xcbot vlo vss cap_cmim w=101.1u l=101.1u  ; 15.33 pf

.ends aaf_rails
