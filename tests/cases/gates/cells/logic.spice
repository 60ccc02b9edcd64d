.SUBCKT logic top bottom ctl q params: wide=2u
* inverter and a switch on an inner net
xmn q ctl bottom gnd sg13_hv_nmos w = 1u l=0.6u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp q ctl top top sg13_hv_pmos w={wide * 1} l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ pull up
*xmz q q q q sg13_hv_nmos w=1u l=0.6u
XMK nb q bottom bias sg13_hv_nmos w=1u l=0.6u ng=1
+ ad=0.34p as=0.34p
+ pd=2.68u ps=2.68u
xmb bias bias bottom bottom sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ENDS logic
