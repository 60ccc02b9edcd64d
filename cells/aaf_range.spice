.subckt aaf_range vdd vss ibias x inp out c1s c2s fast

* bias from ibias (l = 2u, 1 uA per um of width)
xmbp pgate ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 uA into the pmos mirror
xmbd drop_gate ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 uA through the drop resistor
xmbs sense ibias vss vss sg13_hv_nmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 1.5 uA, knee current of xmse
xmbk knee ibias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; 2.5 uA, knee current of xmsp
xmbl vlo ibias vss vss sg13_hv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 3 uA, pulls vlo to vss below the knee

* pmos mirror from vdd
xmpd pgate pgate vdd vdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; near weak inversion for a low feed drop
xmpf vsw pgate vdd vdd sg13_hv_pmos w=28u l=1u ng=1 ad=9.52p as=9.52p pd=56.68u ps=56.68u ; 7 uA feed, vsw 30 to 50 mV under vdd below the knee
xmpl lift_gate pgate vdd vdd sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 2 uA into the vlo reference

* vsw knee, 2.3 times the sense pmos gate voltage
xrs0 vsw st1 vss rppd w=0.5u l=87u b=0 ; unit segment, 1 Mohm per divider
xrs1 st1 st2 vss rppd w=0.5u l=87u b=0
xrs2 st2 st3 vss rppd w=0.5u l=87u b=0
xrs3 st3 st4 vss rppd w=0.5u l=87u b=0
xrs4 st4 st5 vss rppd w=0.5u l=87u b=0
xrs5 st5 st6 vss rppd w=0.5u l=87u b=0
xrs6 st6 st7 vss rppd w=0.5u l=87u b=0
xrs7 st7 st8 vss rppd w=0.5u l=87u b=0
xrs8 st8 st9 vss rppd w=0.5u l=87u b=0
xrs9 st9 sense_tap vss rppd w=0.5u l=87u b=0
xrs10 sense_tap sb1 vss rppd w=0.5u l=87u b=0
xrs11 sb1 sb2 vss rppd w=0.5u l=87u b=0
xrs12 sb2 sb3 vss rppd w=0.5u l=87u b=0
xrs13 sb3 sb4 vss rppd w=0.5u l=87u b=0
xrs14 sb4 sb5 vss rppd w=0.5u l=87u b=0
xrs15 sb5 sb6 vss rppd w=0.5u l=87u b=0
xrs16 sb6 sb7 vss rppd w=0.5u l=87u b=0
xrs17 sb7 sb8 vss rppd w=0.5u l=87u b=0
xrs18 sb8 sb9 vss rppd w=0.5u l=87u b=0
xrs19 sb9 sb10 vss rppd w=0.5u l=87u b=0
xrs20 sb10 sb11 vss rppd w=0.5u l=87u b=0
xrs21 sb11 sb12 vss rppd w=0.5u l=87u b=0
xrs22 sb12 vss vss rppd w=0.5u l=87u b=0
xmse sense sense_tap vsw vsw sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate voltage flat with temperature near 1.5 uA
xmdx sense sense vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; carries the sense current above xmbs

* vsw shunt
xmsh clamp_mid sense vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 40 times xmdx, sharp knee
xmsr clamp_mid drop_gate vsw vsw sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; density of xmpr at 3 uA of shunt current

* vsw limit relative to vdd
xrd vdd drop_top vss rppd w=0.5u l=385u b=0 ; 0.4 V at 2 uA, vsw at most vdd - 0.4 V
xmpr drop_gate drop_gate drop_top drop_top sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; replica of xmsr

* vlo knee on vdd, 2.44 times the sense pmos gate voltage
xrk0 vdd kt1 vss rppd w=0.5u l=87u b=0 ; unit segment, 1 Mohm per divider
xrk1 kt1 kt2 vss rppd w=0.5u l=87u b=0
xrk2 kt2 kt3 vss rppd w=0.5u l=87u b=0
xrk3 kt3 kt4 vss rppd w=0.5u l=87u b=0
xrk4 kt4 kt5 vss rppd w=0.5u l=87u b=0
xrk5 kt5 kt6 vss rppd w=0.5u l=87u b=0
xrk6 kt6 kt7 vss rppd w=0.5u l=87u b=0
xrk7 kt7 kt8 vss rppd w=0.5u l=87u b=0
xrk8 kt8 knee_tap vss rppd w=0.5u l=87u b=0
xrk9 knee_tap kb1 vss rppd w=0.5u l=87u b=0
xrk10 kb1 kb2 vss rppd w=0.5u l=87u b=0
xrk11 kb2 kb3 vss rppd w=0.5u l=87u b=0
xrk12 kb3 kb4 vss rppd w=0.5u l=87u b=0
xrk13 kb4 kb5 vss rppd w=0.5u l=87u b=0
xrk14 kb5 kb6 vss rppd w=0.5u l=87u b=0
xrk15 kb6 kb7 vss rppd w=0.5u l=87u b=0
xrk16 kb7 kb8 vss rppd w=0.5u l=87u b=0
xrk17 kb8 kb9 vss rppd w=0.5u l=87u b=0
xrk18 kb9 kb10 vss rppd w=0.5u l=87u b=0
xrk19 kb10 kb11 vss rppd w=0.5u l=87u b=0
xrk20 kb11 kb12 vss rppd w=0.5u l=87u b=0
xrk21 kb12 vss vss rppd w=0.5u l=87u b=0
xmsp knee knee_tap vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gate voltage flat with temperature near 2.5 uA
xmdk knee knee vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; carries the sense current above xmbk

* vlo lift
xmen enable_low knee vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 40 times xmdk
xmli enable ibias enable_low vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; limits the lift current to 1 uA
xmpe enable enable vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; lift mirror input
xmpu lift_mid enable vdd vdd sg13_hv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 4 uA, above the vlo sink
xmnf lift_mid lift_gate vlo vss sg13_hv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; density of xmnr at 3 uA
xmnr lift_gate lift_gate lift_low vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; source on lift_low to match the body of xmnf
xrl lift_low vss vss rppd w=0.5u l=365u b=0 ; vlo near 0.43 V once lifted

* receiver of fast
xmrx rx vsw fast vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; overrides xmhl when fast falls
xmhl rx fast_n vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak half-latch, restores rx to vsw
xmn1 fast_n rx vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp1 fast_n rx vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter
xmn2 fast_b fast_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp2 fast_b fast_n vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* c1 switch drivers, vlo to vsw
xmn5 tg_ngate fast_b vlo vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; edges of a few ns on xmtn
xmp5 tg_ngate fast_b vsw vsw sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; edges of a few ns on xmtn
xmn6 tg_pgate fast_n vlo vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; edges of a few ns on xmtp
xmp6 tg_pgate fast_n vsw vsw sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; edges of a few ns on xmtp

* c2 switch drivers
* The c2s side of the switch opens first and slowly, then the vss side, so that the channel
* charge leaves through vss and not through Y.
xmn8 c2a_gate rx vlo vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, for a slow opening of xmc2a
xmp8 c2a_gate rx vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast closing
xmn3 c2a_low c2a_gate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; trips low, near the threshold of xmc2a
xmp3 c2a_low c2a_gate vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, still wins against xmn3 with its gate at vlo
xmn10 c2_gate c2a_low vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens xmc2b once xmc2a is off
xmp10 c2_gate c2a_low vsw vsw sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fast closing

* c2 keeper drivers
* The keeper closes as soon as xmc2a is open, and opens about 12 ns after the switch closes,
* because c2s can still sit at vdd under an input overload and xmkb would see it across its oxide.
xrdl c2_gate keep2_in vss rppd w=0.5u l=195u b=0 ; 100 kohm, with xcdl 30 ns
xcdl keep2_in vss cap_cmim w=14.2u l=14.2u ; 300 fF
xmn11 keep2_in c2a_low vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; skips the delay when the switch opens
xmn4 keep2_gate keep2_in vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; trips low, 12 ns after c2_gate rises
xmp4 keep2_gate keep2_in vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up
xmn9 keep2_pgate keep2_gate vlo vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp9 keep2_pgate keep2_gate vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* c1 switch and keeper
xmtn c1s tg_ngate out vss sg13_hv_nmos w=52u l=0.6u ng=4 ad=9.88p as=13.78p pd=53.52u ps=80.12u ; 89 ohm with xmtp at slow_hot over 0.5 to 1.7 V
xmtp c1s tg_pgate out out sg13_hv_pmos w=136u l=0.5u ng=8 ad=25.84p as=30.94p pd=139u ps=173.6u ; well on out, no body effect, c1s junction to out
xmk1 c1s tg_pgate x vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 11 kohm at slow_hot, 0.8 us with 72 pF

* c2 switch and keeper
xmc2a c2s c2a_gate c2_mid vss sg13_hv_nmos w=68u l=0.6u ng=8 ad=12.92p as=15.47p pd=71.04u ps=88.64u ; gate at vlo when open, c2s may reach vdd
xmc2b c2_mid c2_gate vss vss sg13_hv_nmos w=68u l=0.6u ng=8 ad=12.92p as=15.47p pd=71.04u ps=88.64u ; 89 ohm for the pair at slow_hot
xmka keep2_mid vsw inp vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; always on, keeps inp off xmkb in the slow range
xmkb c2s keep2_gate keep2_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; low end of the keeper, 4 kohm at 0.5 V
xmkp c2s keep2_pgate inp inp sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; high end of the keeper, well on inp

* rail decoupling
xcvsw vsw vss cap_cmim w=81.6u l=81.6u ; 10 pF, vsw dip under 0.2 V per range change
xcvlo vlo vss cap_cmim w=57.7u l=57.7u ; 5 pF

.ends aaf_range
