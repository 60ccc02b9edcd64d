# vsw overshoot after a range change

## What failed

With a 5 pF decoupling capacitor on vsw, a range change at ss, res and cap wcs, 125 C and vdd = 3.6 V pulled vsw down by about 0.2 V, and vsw then overshot to 3.286 V against a steady 3.240 V. The margin to the 3.3 V oxide limit was 14 mV.

## Cause

The drivers take about 1 pC of gate charge from vsw at each change. During the dip the shunt turns off and the gate of xmsh collapses towards vss. The feed recharges vsw faster than the excess current of the knee detector recharges that gate, so the shunt comes back late.

## Fix

The decoupling capacitor is 10 pF, which halves the dip, and the vsw divider ratio went from 2.33 to 2.3, which puts the knee at 3.20 V at the highest corner (ss, 125 C). Over all transient runs (power-up, both range changes, overloads, every corner and crossing) vsw stays at or below 3.197 V.
