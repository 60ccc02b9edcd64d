# Slow trip of the range timer

## What failed

The first timer of the range change had 2.6 pF and a plain chain of inverters after it. At typ with the input at 1.6 V it ran out 37 us after the change, so out settled only after 40.2 us, against the 40 us of the row. While the timer ramped through the first inverter's threshold, `done` sat near 1.1 V for about 4 us and the next two inverters conducted from vsw to vss, which pulled vsw from 2.86 V down to 2.34 V. Both were seen in `make bench-change` with the range block's nodes probed.

## Cause

The bank charges in about 20 us at typ, and the sink then leaves saturation, so a timer much longer than the charge only adds to the settling. A ramp of about 0.05 V/us into an inverter leaves its output between the rails for microseconds, and the stages after it are sized to drive the switches, not to idle at mid-rail.

## Fix

The capacitor went to 1.7 pF, so the timer runs out about 25 us after the change at typ, close to the end of the bank's charge at 1.6 V. A weak PMOS from vsw to `done` with its gate on `busy` (xmp17) turns the trip into a snap, so the stages after it switch within nanoseconds. The same bench then settled in 30.1 us, and vsw stayed within the dip that the drivers of the switches cause at every change.
