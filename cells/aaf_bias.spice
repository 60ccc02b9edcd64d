.subckt aaf_bias vdd vss ibias tail gp gn biasn biasp

* reference
xm0 ibias ibias vss vss sg13_hv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; fixed, aaf_range mirrors it too

* nmos legs from ibias
xm5 cascode ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA
xm14 pquiet ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA
xm7 biasp ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA

* cascode of xm5
* its gate sits on the sink diode of the quiet family, so pbias and the tail do not follow vdd through the
* output conductance of xm5.
xm16 pbias sink cascode vss sg13_hv_nmos w=28u l=1u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u ; gm/ID 20, 5 uA

* tail family
xm8 pbias pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; gm/ID 10, 5 uA
xm9 tail pbias vdd vdd sg13_hv_pmos w=384u l=2u ng=16 ad=72.96p as=80.16p pd=390.1u ps=438.7u ; 80 uA
xm11 biasn pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u ; 5 uA

* quiet family
* the source into gp and the sink from gn both come from xm15, so the error and the noise of xm14 and xm15
* reach gn twice with opposite signs and cancel.
xm15 pquiet pquiet vdd vdd sg13_hv_pmos w=9.75u l=4u ng=1 ad=3.315p as=3.315p pd=20.18u ps=20.18u ; gm/ID 5, 5 uA
xm10 gp pquiet vdd vdd sg13_hv_pmos w=19.5u l=4u ng=2 ad=3.705p as=6.63p pd=20.26u ps=40.36u ; 10 uA
xm12 sink pquiet vdd vdd sg13_hv_pmos w=19.5u l=4u ng=2 ad=3.705p as=6.63p pd=20.26u ps=40.36u ; 10 uA
xm13 sink sink vss vss sg13_hv_nmos w=5.5u l=4u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; gm/ID 5, 10 uA
xm6 gn sink vss vss sg13_hv_nmos w=5.5u l=4u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; 10 uA

.ends aaf_bias
