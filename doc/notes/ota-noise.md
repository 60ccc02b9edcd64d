# Input noise at 100 kHz

## Failure

An intermediate cut (60 uA tail, pair at gm/ID 12 and L = 1 um) had 21.2 nV/rtHz of input noise at 100 kHz at typ and 27.6 nV/rtHz at slow_hot, against 20 nV/rtHz.

## Cause

The per-device noise listing of .noise at 100 kHz showed that about half of the noise power came from the current sources on gn and gp. The sink from gn was a 1:2 mirror at gm/ID 8.6, so its diode noise reached gn doubled, and the source into gp was a pmos at gm/ID 10. The nmos mirror load (gm/ID 8, L = 2 um) added thermal and flicker noise of the same order as the pair.

## Fix

The source into gp and the sink from gn now come from a separate quiet family at gm/ID 5 and L = 4 um (xm10, xm12, xm13, xm6, xm15), run at 10 uA. The diode noise of that family is common to source and sink and cancels at gn. The tail was raised to 80 uA, which raises gm of the pair to about 540 uS. The noise is now 11.9 to 18.3 nV/rtHz over the corners, with the pair and the mirror load as the main contributors.
