.subckt pair vpos vneg input output select
* the stage carries the block
xstage vpos vneg input output select stage
xr1 output vneg vneg rppd w=1u l=10u b=0
.ends pair
