.subckt aaf_bias vdd vss ibias tail gp gn biasn biasp out ready off

* reference
xm0 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; the pin, 10 uA

* nmos legs from ibias
xm5 cascode ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA
xm14 quiet_low ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA
xm7 biasp_low ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA

* cascode gates, 0.9 and 0.12 of vdd
* The amplifier has its own divider. On the rails of the range block the filter's operating point
* fell back to a transient at slow_cold under mismatch. cas_p sits above 0.1 vdd because xm19's gate
* to well was 3.24 V at 3.6 V and the bias-absent holds pull the divider for a moment when they close.
xrc1a vdd gp_off vss rppd w=0.5u l=71u b=0 ; gp_off at 0.91 vdd, for the bias-absent state
xrc1b gp_off cas_n vss rppd w=0.5u l=6u b=0 ; with xrc1a one 40 kohm unit, 9 uA at 3.6 V
xrc2 cas_n cas_2 vss rppd w=0.5u l=77u b=0
xrc3 cas_2 cas_3 vss rppd w=0.5u l=77u b=0
xrc4 cas_3 cas_4 vss rppd w=0.5u l=77u b=0
xrc5 cas_4 cas_5 vss rppd w=0.5u l=77u b=0
xrc6 cas_5 cas_6 vss rppd w=0.5u l=77u b=0
xrc7 cas_6 cas_7 vss rppd w=0.5u l=77u b=0
xrc8 cas_7 cas_8 vss rppd w=0.5u l=77u b=0
xrc9 cas_8 cas_p vss rppd w=0.5u l=77u b=0
xrc10 cas_p vss vss rppd w=0.5u l=96.25u b=0 ; 1.25 units, cas_p at 0.122 vdd

* cascodes
* Without ibias the pmos diodes above the nmos legs float up to vdd, and the legs' drains would put
* up to 3.5 V across the gate oxide of xm14, xm7 and xm12. xm16 had its gate on the sink diode of the
* quiet family, which left it 3.34 V from gate to drain at fast_hot before ibias arrived.
xm17 pquiet cas_n quiet_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; holds quiet_low a threshold under cas_n
xm18 biasp cas_n biasp_low vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; holds biasp_low a threshold under cas_n
xm16 pbias cas_n cascode vss sg13_hv_nmos w=28u l=1u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u ; gm/ID 20, 5 uA

* tail family
xm8 pbias pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; gm/ID 10, 5 uA
xm9 tail pbias vdd vdd sg13_hv_pmos w=384u l=2u ng=16 ad=72.96p as=80.16p pd=390.1u ps=438.7u ; 80 uA
xm11 biasn pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 5 uA

* quiet family
* the source into gp and the sink from gn both come from xm15, so the error and the noise of xm14 and xm15
* reach gn twice with opposite signs and cancel.
xm15 pquiet pquiet vdd vdd sg13_hv_pmos w=9.75u l=4u ng=1 ad=3.315p as=3.315p pd=20.18u ps=20.18u ; gm/ID 5, 5 uA
xm10 gp pquiet vdd vdd sg13_hv_pmos w=19.5u l=4u ng=2 ad=3.705p as=6.63p pd=20.26u ps=40.36u ; 10 uA
xm12 sink_high pquiet vdd vdd sg13_hv_pmos w=19.5u l=4u ng=2 ad=3.705p as=6.63p pd=20.26u ps=40.36u ; 10 uA
xm19 sink cas_p sink_high vdd sg13_hv_pmos w=19.5u l=1u ng=2 ad=3.705p as=6.63p pd=20.26u ps=40.36u ; keeps xm12's drain a threshold above cas_p
xm13 sink sink vss vss sg13_hv_nmos w=5.5u l=4u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; gm/ID 5, 10 uA
xm6 gn sink vss vss sg13_hv_nmos w=5.5u l=4u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; 10 uA

* bias-absent state
* Without ibias idle rises to cas_n, ready falls and holds gp, biasp, pbias and pquiet at gp_off, and then
* off pulls gn, biasn and out down. ibias returning releases them in the opposite order, and with pquiet
* held nothing pushes gp above gp_off meanwhile.
* gp_off is as close to vdd as 3.3 V of gate to drain allows at 3.6 V with out at 0 V, which still lets the
* output pmos leak about 15 uA at fast_hot, so xmh3 takes that current and out stays low.
xmd1 idle ibias vss vss sg13_hv_nmos w=6u l=0.6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; twice the w/l of xm0, trips at a few percent of ibias, so the holds meet little residual bias
xmd2 idle cas_p cas_n cas_n sg13_hv_pmos w=0.5u l=14u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, well on cas_n
xmd3 ready idle vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter, long against crowbar current on cas_n
xmd4 ready idle cas_n cas_n sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter, well on cas_n
xmd6 off ready vss vss sg13_hv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter, long against crowbar current on cas_n
xmd7 off ready cas_n cas_n sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter, well on cas_n

* holds
* the 40 kohm from gp_off limits what the holds draw from the divider while they close, because a larger
* draw pulled cas_p down and put 3.4 V on xm19
xrh gp_off hold vss rppd w=0.5u l=77u b=0 ; 40 kohm unit of the divider
xmh2 gp ready hold hold sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; output pmos off, well on hold
xmh6 pbias ready hold hold sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; tail off, xm11 within 3.3 V of biasn
xmh7 pquiet ready hold hold sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; xm10 off, so gp stays at gp_off as ibias returns
xmh5 biasp ready hold hold sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; floating source pmos off
xmh1 gn off vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output nmos off
xmh4 biasn off vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; floating source nmos off
xmh3 out off vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 20 uA at under 10 mV

.ends aaf_bias
