.subckt aaf_output vdd vss gn gp out biasn biasp

* push-pull output
xm1 out gn vss vss sg13_hv_nmos w=264.6u l=0.6u ng=98 ad=50.27p as=51.08p pd=301.8u ps=307.8u ; gm/ID 12, 98 replica fingers
xm2 out gp vdd vdd sg13_hv_pmos w=886.9u l=0.5u ng=98 ad=168.5p as=171.2p pd=924.1u ps=942.8u ; gm/ID 12, 98 replica fingers

* floating current source
xm3 gp biasn gn vss sg13_hv_nmos w=24u l=2u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u ; gm/ID 15, 5 uA
xm4 gn biasp gp vdd sg13_hv_pmos w=37u l=1u ng=4 ad=7.03p as=9.805p pd=38.52u ps=57.62u ; gm/ID 15, 5 uA

* replica stacks
xm5 stackn stackn vss vss sg13_hv_nmos w=2.7u l=0.6u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u ; one finger of xm1
xm6 biasn biasn stackn vss sg13_hv_nmos w=24u l=2u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u ; as xm3
xm7 stackp stackp vdd vdd sg13_hv_pmos w=9.05u l=0.5u ng=1 ad=3.077p as=3.077p pd=18.78u ps=18.78u ; one finger of xm2
xm8 biasp biasp stackp vdd sg13_hv_pmos w=37u l=1u ng=4 ad=7.03p as=9.805p pd=38.52u ps=57.62u ; as xm4

.ends aaf_output
