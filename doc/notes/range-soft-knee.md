# Soft knee of the rail clamps

## What failed

The first vsw clamp was a resistor divider driving one NMOS shunt biased at its zero-temperature-coefficient current. At slow_hot and vdd = 3.0 V, well below the knee, the shunt already drew about 2 uA, so vsw sat 0.12 V under vdd (2.88 V). Near 1.7 V the keeper and transmission gate NMOS lose about 40% of their conductance for each 0.1 V of gate voltage there. The first vlo knee, a divider with a PMOS pushing straight into vlo, had the same softness and left vlo at 0.13 to 0.20 V at vdd = 3.0 V.

## Cause

A device at its zero-temperature-coefficient point works in moderate inversion, where the current falls only slowly below the knee. The divider multiplies that soft region by its ratio, so the knee spread over about 0.7 V of vsw.

## Fix

Each knee now compares the current of a sense PMOS (xmse for vsw, xmsp for vlo) with a fixed current from ibias (xmbs, xmbk). Only the excess flows into a small diode (xmdx, xmdk), and a 40 times larger mirror (xmsh, xmen) turns it into shunt or lift current. The sense PMOS still runs at its zero-temperature-coefficient current, but the shunt now stays off until vsw is close to the knee. At slow_hot and 3.0 V vsw is 2.956 V and vlo is 0 V.
