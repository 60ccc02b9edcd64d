# Idle supply current

## Failure

The cut with 104 replica fingers in the output stage drew 683 uA from vdd at typ with no resistive load, against 650 uA.

## Cause

The floating nmos (xm3) sees about 1.8 V from drain to source while its replica (xm6) sees only its own gate voltage, so the translinear loop set the output stage about 6 % above the replica ratio (555 uA for a nominal 520 uA). The idle figure is taken without the 10 kOhm load, where the output pmos and nmos carry the same current. With the load at 1.1 V the pmos carries the load current and the nmos less, so a loaded run reads lower than the idle current plus the load current and had hidden the excess.

## Fix

The output stage has 98 replica fingers (about 522 uA at typ), and the nmos feeds of the tail family and of the quiet family run at 5 uA instead of 10 uA. The idle current is now 639 uA at typ and 664 uA at fast_cold.
