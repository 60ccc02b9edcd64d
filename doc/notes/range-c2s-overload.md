# c2s follows an overloaded input in the fast range

## What failed

The first cut used a C2 keeper made of NMOS only, so that c2s could never be charged above vsw minus a threshold and the single C2 switch, whose gate sits at vss in the fast range, stayed within 3.3 V. With inp held at vdd = 3.6 V from power-up in the fast range, the C2 switch still saw 3.61 V from gate to drain.

## Cause

In the fast range the 36 pF bank couples c2s to inp. When inp rises, c2s rises with it by capacitive coupling, and no keeper can pull it back, because it only has to match inp. A clamp on c2s cannot limit it either without a large current from an input held at the rail.

## Fix

The C2 switch is a stack of two equal NMOS devices. The one on the c2s side (xmc2a) has its gate at vlo when open, which is at least vdd - 3.25 V, and the one on the vss side (xmc2b) has its gate at vss and its drain held near vlo by the stack. Each is twice as wide as the single switch was, which adds about 13 fF at c2s. The largest gate-oxide voltage under this overload is now 3.24 V.
