# Level of vsw after power-up

At fast_cold the clamped rail vsw does not settle at one level. It depends on the order in which vdd and the bias current arrive. These figures come from hand-run transients of the whole filter (vdd ramped from 0 to 3.6 V in 10 us) and from DC operating points.

| Condition | vsw |
|---|---|
| 10 uA in ibias before vdd rises (function bench) | 3.13 V |
| ibias ramped together with vdd | 2.871 V |
| ibias arriving 10 us after vdd | 2.871 V |
| DC operating point, where it converges | 2.871 V |
| ngspice operating point by transient, every source ramped together | 1.873 V |

Every level is below the 3.3 V oxide rating, and the switches and keepers reach the state that `fast` selects in each case, so no row fails on it. The switches are driven harder when vsw is higher, however, and their on-resistance with vsw at 1.873 V was not measured. The clamp therefore has more than one stable state, and the power-up order picks one. This is the same weakness as the failing operating point (`doc/notes/operating-point-convergence.md`). The clamp must be changed to have a single state, and a power-up with ibias arriving after vdd must be added to the function bench. The item stands in `signoff/pending`.

## Fix

The clamp is gone. aaf_rails takes vsw and vlo from one rppd divider with no bias current (`doc/notes/rails-operating-point.md`).
