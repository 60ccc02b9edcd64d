# Follower offset from the floating-source currents

## Failure

The first cut of aaf_ota showed -5.5 mV of systematic offset as a follower at 1.1 V (typ).

## Cause

The floating source takes its current from a pmos mirror into gp and returns it through an nmos mirror from gn. The pmos mirror was fed by an nmos leg from ibias whose drain sat at about 2.5 V against the 0.8 V of the ibias diode, so channel-length modulation raised every pmos current by about 8 %. The source into gp then exceeded the sink from gn by 1.3 uA, and that difference flowed into the first-stage output. Divided by the pair transconductance it gave the offset.

## Fix

The source into gp (xm10) and the feed of the sink diode (xm12 into xm13) are now mirrored from one pmos diode (xm15), so an error of that diode or of its nmos feed reaches gn twice with opposite signs. The offset is now between -0.34 and +0.08 mV over the five corners.
