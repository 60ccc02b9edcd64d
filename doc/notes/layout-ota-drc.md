# DRC of the first amplifier layout

## Failure

The first drawn tap ring around the input pair failed NW.e1 on all four sides. The first full amplifier then failed V3.a, M4.b, M3.b, M3.d and V4.c1 (26 errors in all), although every device and strap passed on its own.

## Cause

Every device of the amplifier is a thick-oxide (HV) device, and the ring sat inside the same ThickGateOx shape. Inside thick oxide the NWell must enclose an ntap by 0.62 um (NW.e1), not the 0.24 um that the kit's ntap1 PCell draws. The other errors came from the routing helpers. The Via3 array of a trunk corner and that of a branch to an output strap overlapped out of step, which leaves a cut of the wrong size (V3.a) and a notch in Metal4 (M4.b). A Metal3 landing on a gate bar took the bar's height of 0.26 um, which is below the minimum Metal3 area (M3.d), and a landing placed next to its own trunk left a 0.185 um gap in the same net (M3.b). The Metal4 under the Via4 of a capacitor tab was only as wide as the track that fed it (V4.c1).

## Fix

The NWell is drawn 0.7 um beyond every ntap ring. Landings are at least 0.4 um square and keep 0.3 um from every Metal3 wire, their own trunk included. The trunk corner of the output net sits on a vdd rail of the pmos array, where no output strap needs a branch. Each capacitor tab has Metal4 over its whole via field. The amplifier and the top cell now report no DRC error.
