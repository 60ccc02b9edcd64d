# C2 keeper gate falls before c2s

## What failed

With inp held at vdd = 3.6 V, the change from the fast to the slow range put 3.50 V from gate to drain on the keeper NMOS xmkb. A long-channel pull-down, tried first to slow the keeper gate, coupled the input edge onto that gate and pushed it to 3.44 V, above vsw.

## Cause

Under this overload c2s sits at vdd in the fast range. The keeper gate fell to vss within about 1 ns of the range change, while c2s needed several nanoseconds to fall once the switch closed.

## Fix

The keeper opens about 12 ns after the switch closes, through an RC delay (xrdl and xcdl, 30 ns time constant) and a low-threshold inverter (xmn4, xmp4). It still closes without that delay when the switch opens, through xmn11. Under this overload xmkb now sees at most 3.20 V.
