# Keepers on the divider rails

## What failed

The range bench measures each switch and keeper with 1 uA into its floating plate while the signal sweeps from 0.5 to 1.7 V. On the divider rails the switches hold their limit (transmission gate at most 98.9 Ohm and C2 stack at most 83.2 Ohm, both at slow_hot), but the C1 keeper xmk1 reaches 792 kOhm at slow_cold and 499 kOhm at slow_hot at 1.7 V, and the C2 keeper 6.5 kOhm at slow_hot. The plan gives the keepers a time constant of at most 5 us, which is about 70 kOhm for the C1 bank and 140 kOhm for the C2 bank, and the first cut held the C2 keeper at 5 kOhm.

## Cause

The clamp of the first cut held vsw near 2.95 V at 3.0 V supply. The divider puts it at 26/30 of vdd, 2.6 V, so an NMOS keeper whose source sits at 1.7 V has 0.9 V of gate drive against a threshold that the body effect lifts to about 1 V at the slow corners.

## Fix

Not done yet. A PMOS beside xmk1 with its well on x and its gate on tg_ngate, as xmkp carries the top of the range for the C2 keeper, is planned, and the range layout must be drawn again for it. The function bench meets plate_min_v at every corner meanwhile (-0.038 V worst), and the item is listed in `signoff/pending`.
