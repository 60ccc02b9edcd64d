.subckt aaf_range vss x inp out c1s c2s fast vsw vlo off

* receiver of fast
* xmhl restores rx from vsw minus a threshold to vsw. It is the one device that another overdrives, and only
* while fast falls, so it carries no current at rest in either range. Without ibias off takes xmrx's gate
* to vlo and pulls rx low, so the block sits in its slow-range configuration with both keepers open. The
* gating stays out of the logic chain: gated there, it cost the operating point its convergence at the
* cold corners.
xmrx rx rx_gate fast vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; keeps fast off every gate oxide
xmrd rx off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; rx low without ibias
xmn19 rx_gate off vlo vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; vlo, not vss, with fast at vdd
xmp19 rx_gate off vsw vsw sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; vsw with ibias present, as before
xmhl rx fast_n vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; level restorer, 40 times weaker than xmrx
xmn1 fast_n rx vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp1 fast_n rx vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter
xmn2 fast_b fast_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp2 fast_b fast_n vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* c1 switch drivers, vlo to vsw
xmn5 tg_ngate fast_b vlo vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; edges of a few ns on xmtn
xmp5 tg_ngate fast_b vsw vsw sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; edges of a few ns on xmtn
xmn6 tg_pgate fast_n vlo vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; edges of a few ns on xmtp
xmp6 tg_pgate fast_n vsw vsw sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; edges of a few ns on xmtp

* c2 switch drivers
* The c2s side of the switch opens first and slowly, then the vss side, so that the channel
* charge leaves through vss and not through Y.
xmn8 c2a_gate rx vlo vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, for a slow opening of xmc2a
xmp8 c2a_gate rx vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast closing
xmn3 c2a_low c2a_gate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; skewed, trips near the threshold of xmc2a
xmp3 c2a_low c2a_gate vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; skewed, trips near the threshold of xmc2a
xmn10 c2_gate c2a_low vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens xmc2b once xmc2a is off
xmp10 c2_gate c2a_low vsw vsw sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fast closing

* c2 keeper drivers
* The keeper closes as soon as xmc2a is open, and opens about 12 ns after the switch closes,
* because c2s can still sit at vdd under an input overload and xmkb would see it across its oxide.
xrdl c2_gate keep2_in vss rppd w=0.5u l=195u b=0 ; 100 kohm, with xcdl 30 ns
xcdl keep2_in vss cap_cmim w=14.2u l=14.2u ; 300 fF
xmn11 keep2_in c2a_low vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; skips the delay when the switch opens
xmn4 keep2_gate keep2_in vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; skewed, trips 12 ns after c2_gate rises
xmp4 keep2_gate keep2_in vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; skewed, trips 12 ns after c2_gate rises
xmn9 keep2_pgate keep2_gate vlo vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp9 keep2_pgate keep2_gate vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* c1 switch and keeper
xmtn c1s tg_ngate out vss sg13_hv_nmos w=78u l=0.6u ng=6 ad=14.82p as=18.72p pd=80.28u ps=106.9u ; at most 100 ohm with xmtp at slow_hot, 0.5 to 1.7 V
xmtp c1s tg_pgate out out sg13_hv_pmos w=204u l=0.5u ng=12 ad=38.76p as=43.86p pd=208.6u ps=243.2u ; well on out, no body effect, c1s junction to out
* At 3.0 V the NMOS keeper has too little gate drive near the top of the signal range, so a PMOS
* with its well on x carries that end. Both are minimum size because they load X in the fast range.
xmk1 c1s tg_pgate x vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; low end of the keeper, at most 33 kohm with xmk1p at slow_hot
xmk1p c1s tg_ngate x x sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; high end of the keeper, well on x, c1s junction to x

* c2 switch and keeper
xmc2a c2s c2a_gate c2_mid vss sg13_hv_nmos w=80u l=0.6u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; gate at vlo when open, c2s may reach vdd
xmc2b c2_mid c2_gate vss vss sg13_hv_nmos w=80u l=0.6u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; at most 100 ohm for the pair at slow_hot
xmc2h c2_mid c2a_low vlo vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds c2_mid at vlo while the switch is open
xmka keep2_mid vsw inp vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; always on, keeps inp off xmkb in the slow range
xmkb c2s keep2_gate keep2_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; low end of the keeper
xmkp c2s keep2_pgate inp inp sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; high end of the keeper, well on inp

.ends aaf_range
