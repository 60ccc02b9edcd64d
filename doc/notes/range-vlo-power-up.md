# vlo late during power-up

## What failed

At first vlo was lifted only while the vsw shunt conducted. In a power-up to 3.6 V in 10 us with out, x and inp held at vdd, the transmission gate PMOS, whose gate sits at vlo in the slow range, saw 3.49 V (ss, wcs, 125 C).

## Cause

During the ramp vsw lags vdd by up to 0.3 V, because its 10 pF decoupling capacitor is charged by the 7 uA feed. The vsw shunt, and with it the vlo lift, therefore started only near vdd = 3.45 V, after vdd - vlo had already passed 3.3 V.

## Fix

vlo has its own knee detector on vdd (divider, xmsp, xmbk, xmdk, xmen), independent of vsw. It lifts vlo when vdd passes 2.87 to 3.20 V depending on the corner, so vdd - vlo stays at or below 3.25 V through the ramp.
