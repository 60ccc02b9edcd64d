# Timer reset and vsw

## What failed

With the timer at 1.7 pF and a reset PMOS of 1 um by 0.5 um, the function bench at typ and 3.6 V gave gate_max_v 3.318 V on xmc2h, from gate to drain, 77 ns after the change back to fast (`signoff sim signoff/aaf.toml function --corner typ --samples 0`, which also runs typ at 3.6 V for the gate_max_slow_3v6 row).

## Cause

At the change to fast the timer is reset from about 0 V to vsw within about 30 ns, which draws about 5 pC from vsw on top of the charge that the switch drivers take. vsw fell by about 0.3 V. c2a_low, driven high by the weak xmp3, stayed near 3.2 V while vsw fell to 2.81 V, and c2_mid went to -0.15 V as xmc2b opened.

## Fix

The timer runs on half the current (xmts 0.5 um wide, about 60 nA) and half the capacitance (0.85 pF), so its time is unchanged and its reset draws half the charge. The reset PMOS (xmtr, 0.5 um by 1 um) spreads that charge over about 100 ns, which is comparable to the time constant of the rails' divider and hold capacitors.

With this change alone xmc2h still saw 3.47 V at slow_cold and 3.6 V, from coupling onto c2a_low (`range-timer-coupling.md`). With both, the function bench gives gate_max_v 2.979 V at typ, 3.242 V at slow_cold and 3.241 V at slow_hot, both at 3.6 V (`signoff sim signoff/aaf.toml function --corner typ,slow_cold,slow_hot --samples 0 -j 2`).
