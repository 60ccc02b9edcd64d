.subckt stage hi lo a y sel
xmout y a lo lo sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; outside the block
xlogic hi lo sel node
+ logic
xc1 node lo cap_cmim w=5u l=5u
.ends stage
