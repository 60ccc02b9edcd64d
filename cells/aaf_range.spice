.subckt aaf_range vss x inp out c1s c2s fast vsw vlo ibias ready

* receiver of fast, gated by ready
* xmhl restores rx from vsw minus a threshold to vsw. It is the one device that another overdrives, and only
* while fast falls, so it carries no current at rest in either range.
xmrx rx vsw fast vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; keeps fast off every gate oxide
xmhl rx fast_n vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; level restorer, 40 times weaker than xmrx
xmn1 fast_n rx nand_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand with ready, series pair twice as wide
xmn12 nand_mid ready vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand with ready, series pair twice as wide
xmp1 fast_n rx vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand with ready
xmp12 fast_n ready vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand with ready, off at 0.9 vdd
xmn2 fast_b fast_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp2 fast_b fast_n vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* c1 switch drivers, vlo to vsw
* The transmission gate closes with xmc2b at the end of the timer. While the bank charges, C1 without its
* bank keeps the Q of the fast range, where with it the current step at Y would ring at a Q of 2.2.
xmn5 tg_ngate tg_pgate vlo vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; edges of a few ns on xmtn
xmp5 tg_ngate tg_pgate vsw vsw sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; edges of a few ns on xmtn
xmn6 tg_pgate c2_gate vlo vss sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; edges of a few ns on xmtp
xmp6 tg_pgate c2_gate vsw vsw sg13_hv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; edges of a few ns on xmtp

* c2 switch drivers
* xmc2a closes at once and the bank charges through the current sink on c2_mid, so that Y sags by the
* sink current times R1 + R2 instead of following c2s down. xmc2b closes when the timer runs out.
* On the way back the c2s side opens first and slowly, then the vss side, so that the channel charge
* leaves through vss and not through Y.
xmn8 c2a_gate fast_b vlo vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, for a slow opening of xmc2a
xmp8 c2a_gate fast_b vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast closing
xmn3 c2a_low c2a_gate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; skewed, trips near the threshold of xmc2a
xmp3 c2a_low c2a_gate vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; skewed, trips near the threshold of xmc2a
xmn10 closing c2a_low vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp10 closing c2a_low vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* bank charge
xmse c2_mid closing sink_mid vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sink enabled while xmc2a is closed
xmss sink_mid ibias vss vss sg13_hv_nmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; 2.5 uA from the ibias diode, 0.18 V across R1 + R2 at slow_hot

* timer, reset while xmc2a is open
* Both the timer and the bank are MIM capacitors discharged by mirrors of ibias, so their times track
* over the corners. The 3.0 V corners take the high capacitance and the 3.6 V ones the low, which
* cancels the timer's dependence on vsw.
xmtr timer closing vsw vsw sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; resets within about 100 ns, slow enough to spare vsw
xmte timer closing timer_low vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; timer enabled while xmc2a is closed
xmts timer_low ibias vss vss sg13_hv_nmos w=0.5u l=16u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 60 na, 1/160 of the ibias diode
xctm timer vss cap_cmim w=23.8u l=23.8u ; 0.85 pf, about 25 us to the trip point at typ
xmtd timer ready_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ends the timer without ibias
xmn13 ready_n ready vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp13 ready_n ready vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter

* trip of the timer
xmn14 done timer vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, a few uA from vsw while the timer ramps through
xmp14 done timer vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak, a few uA from vsw while the timer ramps through
xmp17 done busy vsw vsw sg13_hv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak feedback, snaps done high once busy starts to fall
xmn15 busy done vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; logic inverter
xmp15 busy done vsw vsw sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; logic inverter
xmn16 c2_gate busy vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens xmc2b once xmc2a is off
xmp16 c2_gate busy vsw vsw sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; fast closing

* c2 keeper drivers
* The keeper closes as soon as xmc2a is open, and opens about 12 ns after xmc2a closes, so that c2s
* never floats. Its gate rests at vlo when open, because c2s falls only as fast as the bank charges
* and sits at vdd under an input overload.
xrdl closing keep2_in vss rppd w=0.5u l=195u b=0 ; 100 kohm, with xcdl 30 ns
xcdl keep2_in vss cap_cmim w=14.2u l=14.2u ; 300 fF
xmn11 keep2_in c2a_low vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; skips the delay when the switch opens
xmn4 keep2_gate keep2_in vlo vss sg13_hv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; skewed, trips 12 ns after closing rises
xmp4 keep2_gate keep2_in vsw vsw sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; skewed, trips 12 ns after closing rises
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
