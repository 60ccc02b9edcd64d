# Timer nets coupled to the switch drivers

## What failed

On the extracted core, two long tracks of the timer's logic in the channel of the range block coupled onto weakly driven nets.

1. The change to slow pulled `done` to -0.37 V for about a nanosecond, while the timer sat at vsw. The gate of xmn14 then saw 3.49 V to its drain at 3.6 V (`signoff sim signoff/aaf.toml overload --corner slow_cold,slow_hot,fast_cold,fast_hot --at vdd=3.6 --samples 0 -j 2`, 3.488 V at slow_cold), and the function bench gave gate_max_v 3.492 V at typ and 3.6 V.
2. With that mended, the change back to fast pushed c2a_low to 3.35 V while vsw sat at 2.95 V, and c2_mid went to -0.18 V as xmc2b opened. xmc2h then saw 3.47 V from gate to drain at slow_cold and 3.6 V, against the 3.3 V of the gate_max_slow_3v6 row (`signoff sim signoff/aaf.toml function --corner typ,slow_cold,slow_hot --samples 0 -j 2`, 3.416 to 3.468 V at 3.6 V).

## Cause

`done` is driven by the weak trip inverter (0.5 um by 2 um devices), and c2a_low is pulled high only by the weak xmp3 that sets the skew of its inverter. Each shared the channel with a net that swings by the whole of vsw within a few nanoseconds at a change: `done` ran beside c2a_low (13.3 fF in Magic's extraction), and c2a_low beside `busy` (14.9 fF). Both long tracks came from the drivers of the transmission gate at the left end of the NMOS line, which took `done` and `busy` as inputs.

## Fix

The trip devices and the driver of xmc2b (xmn14, xmn15, xmn16, xmp14, xmp15, xmp16, xmp17) sit at the ends where the NMOS and PMOS lines meet, so `done` and `busy` stay short. The driver of tg_pgate (xmn6, xmp6) takes c2_gate, which is driven hard, and the driver of tg_ngate (xmn5, xmp5) takes tg_pgate. The largest coupling of `done` to another net is now 7.3 fF (to busy, beside it), and c2a_low couples mainly to closing, its own inverter's output, and to vlo.
