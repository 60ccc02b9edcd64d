# Keepers on the divider rails

## What failed

The range bench measures each switch and keeper with 1 uA into its floating plate while the signal sweeps from 0.5 to 1.7 V. On the divider rails the switches hold their limit (transmission gate at most 98.9 Ohm and C2 stack at most 83.2 Ohm, both at slow_hot), but the C1 keeper xmk1, an NMOS alone, reached 792 kOhm at slow_cold and 499 kOhm at slow_hot at 1.7 V, and the C2 keeper 6.5 kOhm at slow_hot. The plan gives the keepers a time constant of at most 5 us, which is about 70 kOhm for the C1 bank and 140 kOhm for the C2 bank, and the first cut held the C2 keeper at 5 kOhm.

## Cause

The clamp of the first cut held vsw near 2.95 V at 3.0 V supply. The divider puts it at 26/30 of vdd, 2.6 V, so an NMOS keeper whose source sits at 1.7 V has 0.9 V of gate drive against a threshold that the body effect lifts to about 1 V at the slow corners.

## Fix

A PMOS (xmk1p, w 0.5 um, l 0.5 um) now sits beside xmk1 from c1s to x, with its gate on tg_ngate and its well on x, as xmkp carries the top of the range for the C2 keeper. xmk1 is narrowed from 2 um to 0.5 um. Both devices are at the smallest width that the cells use, because their channels hang on X in the fast range, and the narrower NMOS gives back part of the capacitance that the PMOS and its well add there. The C1 keeper is now worst at 1.6 to 1.7 V at slow_hot, 33.4 kOhm, which is 2.4 us with the 72 pF bank.

Each figure below is from `signoff sim signoff/aaf.toml range --corner CORNER --samples 0` (aaf_range on aaf_rails, schematic).

| Corner | c1_keeper_max_ohm | c2_keeper_max_ohm | tg_max_ohm | c2_switch_max_ohm |
|---|---|---|---|---|
| typ | 15,744 | 3,760 | 60.4 | 50.6 |
| slow_cold | 27,630 | 5,525 | 92.2 | 43.8 |
| slow_hot | 33,404 | 6,473 | 98.9 | 83.2 |
| fast_cold | 6,594 | 2,038 | 34.3 | 34.0 |
| fast_hot | 11,690 | 3,589 | 48.2 | 62.4 |

The c1s diffusion of xmk1p is the anode of a junction to its well on x. In the fast range the keeper holds c1s at x, and in the slow range c1s sits on out, so the junction sees out - x, the voltage across C1. Through the whole function run, c1s - x stays below 26 mV, so the junction never conducts. The gate of xmk1p sees at most 2.94 V (to c1s, at the change to slow with vdd at 3.6 V), which is below the 3.3 V of the gate_max rows. These figures come from the gates.dat of `signoff sim signoff/aaf.toml function --corner slow_cold --samples 0` and of the same run at slow_hot, both on the extracted core, each with its row at 3.6 V. The schematic option of that command cannot run the function bench, because the bench saves the flat net names of the extracted core.

| Corner | plate_min_v | gate_max_v | gate_max_v at 3.6 V | c1s - x, largest |
|---|---|---|---|---|
| slow_cold | -0.023 V | 2.703 V | 3.243 V | 25 mV |
| slow_hot | -0.038 V | 2.702 V | 3.242 V | 26 mV |

The largest gate voltage is still that of the bias cascode xm17 in aaf_bias.

xmk1p is drawn in a tap ring of its own on x, right of the inp column and under the delay capacitor, so aaf_core keeps its area of 86,938 um2. DRC and LVS of `signoff run signoff/aaf_core.toml` are clean. On the extracted core the wiring of c1s and x out to the ring adds about 20 fF to the two nets (4 fF on x, 16 fF on c1s), and the ac bench at typ (`signoff sim signoff/aaf.toml ac --corner typ --samples 0`) gives fc_fast 996.0 kHz against 997.2 kHz before, a move of -0.12%. fc_slow stays at 100.11 kHz and the ratio goes from 9.961 to 9.950. The trim capacitors were not changed, and the other corners of the ac bench were not run.

## C2 keeper

The C2 keeper was not changed. It is at most 6.47 kOhm at slow_hot and 5.53 kOhm at slow_cold, against 5 kOhm in the first cut, while its time constant with 36 pF is 0.23 us. The row that covers SR-2, plate_min_falling_input, is met at both slow corners (table above). xmkp at 4 um with xmka and xmkb at 3 um gives 4.82 kOhm at slow_hot, but the larger channels at Y lower fc_fast by 0.25% at typ on the schematic (1.0176 to 1.0151 MHz, `signoff sim signoff/aaf.toml ac --corner typ --samples 0 --schematic` on a scratch copy), so the keeper was left as it is. The design review's SR-2 row now gives the figures of the range bench, and plate_min_falling_input stays the row that covers that case.
