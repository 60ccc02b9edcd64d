# Operating point of aaf_core alone at the cold corners

## What failed

With the timer and the bank sink in aaf_range, the stability bench of `signoff/aaf_core.toml` (aaf_core alone as a follower, fast range, c1s and c2s open) no longer reaches its DC operating point at slow_cold and fast_cold. Dynamic and true gmin stepping and source stepping fail, ngspice falls back to its transient operating point, and that lands on out = 3.0 V with gn and gp both near 0 V at slow_cold. The AC loop gain then never crosses unity, so core_phase_margin gives no value there. The schematic does the same (`signoff sim signoff/aaf_core.toml stability --corner slow_cold,fast_cold --schematic --samples 0 -j 2`). The stability bench of `signoff/aaf.toml`, on the whole filter with the merged extraction, converges at both corners and gives 87.0 and 78.6 deg (`signoff sim signoff/aaf.toml stability --corner slow_cold,fast_cold --samples 0 -j 2`).

## What was tried

The range block itself lands in its fast-range state in the failing runs. Each of the following was an `op` of the failing deck at slow_cold, on the schematic:

| Variant | Result |
|---|---|
| range block as designed | transient fallback, out 3.0 V |
| both mirrors of ibias removed | transient fallback, out 3.0 V |
| the ready gating tied to vsw inside the cell | transient fallback, out 3.0 V |
| timer devices xmtr, xmts, xctm and xmtd removed | converges, out 1.0997 V |
| any one of those four removed | transient fallback, out 3.0 V |

The series enable devices under the mirrors (xmse, xmte) leave a node between two devices that are off in the fast range whenever ibias is stepped down. A variant that switched the mirrors' gates instead (a pass device from ibias and a pull-down) left no such node and still fell back at both cold corners. It also coupled the snap of c2_mid straight into ibias through the bank mirror, and the overload bench at slow_cold and 3.6 V then stopped with 'timestep too small' at ibias when the timer ran out, so the series enables were kept.

## Status

Open. The fallback state is an amplifier with both output gates at vss, which the op search reaches depending on the solver's path rather than on a change of the range block's own state. It belongs with the op_fallback item of `signoff/pending`, whose eleven recorded variants moved which runs fall back in the same way.
