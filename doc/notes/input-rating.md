# Input at the edges of its rating

The datasheet rates the input from vss - 0.3 V to vdd + 0.3 V, also while vdd is off or ramping. The rating bench (`benches/rating.sp`, `make rating`) holds the input at vdd + 0.3 V through a power-up in which ibias arrives 10 us after vdd, a power-down and 10 us with vdd off, then at vss - 0.3 V with vdd off and through a second power-up, all in the fast range and at 3.6 V. It has no row, because no limit of the specification covers it. The overload rows judge the same stress against the supply as the absolute maximum of the gate oxide (3.6 V) and -0.3 V on the bank plates.

| Corner at 3.6 V | gate_max_v (V) | plate_min_v (V) |
|---|---|---|
| typ | 3.565 | -0.535 |
| slow_cold | 3.577 | -0.502 |
| slow_hot | 3.621 | -0.454 |
| fast_cold | 3.519 | -0.511 |
| fast_hot | 3.533 | -0.388 |

Run: `signoff sim signoff/aaf.toml rating --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=3.6 --samples 0`, aaf_core extracted.

The largest gate-oxide voltage is always on the PMOS of the C1 keeper (xmk1p, gate to source) about 1 us after ibias arrives. X then sits above the 3.9 V input while the keeper's gate is at vlo. At slow_hot it exceeds the 3.6 V supply by 21 mV. With ibias present from the start the same sequence gave at most 3.363 V (slow_cold), so the excess needs both the late bias and the input above the supply.

The lowest plate voltage comes in the second power-up. The waking output pulls X below the -0.3 V input through C1, to -0.46 V at typ, and c1s follows to -0.53 V. The junctions of the C1 keeper then conduct, but only through R1, a few microamperes.

Both figures miss the criteria of the overload rows at the edges of the rating, and the item stays open in `signoff/pending`. The input range that the criteria would allow was not searched.
