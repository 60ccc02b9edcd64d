# Distortion from a mismatched mirror load

## Failure

With the mirror load at gm/ID 6 and L = 4 um, follower THD for 1 Vpp at 100 kHz was -69 dBc at slow_hot and -68.5 dBc at fast_hot, and the follower error at 0.4 V reached -8.8 mV at fast_hot.

## Cause

The gate voltage of that mirror was about 0.15 V above gn, which sits at the gate voltage of the output nmos. The two pair devices therefore ran at different drain voltages, and at the hot corners, where the pmos threshold is low, the diode-side device neared the edge of saturation at the bottom of the swing. The short pair (L = 0.5 um) made its output conductance matter more, so the offset changed with the common mode.

## Fix

The mirror load now runs at gm/ID 10 and L = 2 um, where its gate voltage (0.75 V at typ) matches that of the output nmos, and both pair drains sit at the same voltage. THD is now -86 dBc at slow_hot and -97 dBc at slow_cold, and the follower error is 0.5 mV or less between 0.4 and 1.8 V at every corner.
