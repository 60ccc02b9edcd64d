.subckt aaf_input inp inn tail gn vss

* pmos pair, wells on the tail
xm1 mirror inn tail tail sg13_hv_pmos w=103u l=0.5u ng=10 ad=19.57p as=22.66p pd=106.8u ps=128u ; gm/ID 13.5, 40 uA
xm2 gn inp tail tail sg13_hv_pmos w=103u l=0.5u ng=10 ad=19.57p as=22.66p pd=106.8u ps=128u ; gm/ID 13.5, 40 uA

* mirror load
* its gate voltage matches the output nmos gate on gn, so both pair drains sit at the same voltage.
xm3 mirror mirror vss vss sg13_hv_nmos w=59.5u l=2u ng=8 ad=11.3p as=13.54p pd=62.54u ps=78.02u ; gm/ID 10, 40 uA
xm4 gn mirror vss vss sg13_hv_nmos w=59.5u l=2u ng=8 ad=11.3p as=13.54p pd=62.54u ps=78.02u ; gm/ID 10, 40 uA

.ends aaf_input
