# Gate oxide of the bias legs while ibias is absent

## What failed

The powerup bench holds ibias at zero until 10 us after vdd. With the gate-oxide check over every device of aaf_core, xm14 saw 3.53 V and xm7 3.37 V from gate to drain at fast_cold, and xm16 3.34 V at fast_hot. With the cascodes first put on vsw and vlo, xm12 saw 3.37 V.

## Cause

Without ibias the nmos legs carry no current, so the pmos diodes above them float up to vdd while the leg gates sit at vss. The cascode xm16 had its gate on the sink diode, which also sits near vss without bias.

## Fix

Each nmos leg has a cascode whose gate is at 0.9 vdd (xm16, xm17, xm18), and xm12 has a pmos cascode with its gate at 0.1 vdd (xm19), both from a divider inside aaf_bias. The largest gate-oxide voltage of the powerup bench is now 3.24 V (xm19, gate to well, at 3.6 V), at every corner and at 3.6 V with slow transistors.
