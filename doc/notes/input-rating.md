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

## Attempts

Three changes were tried on the schematic of aaf_core, each in a scratch copy of the project (`signoff sim signoff/aaf.toml rating --corner slow_hot,typ --at vdd=3.6 --samples 0 --schematic`, with the deck and the post step set to the schematic's net names). The schematic reads about 70 mV more than the extracted core.

| Change | gate_max_v at slow_hot (V) | at typ (V) | Device |
|---|---|---|---|
| none (schematic) | 3.693 | 3.632 | xmk1p, gate to source |
| xmk1p removed | 4.153 | 4.191 | xmc2a, gate to drain |
| input at vdd + 0.25 V instead of vdd + 0.3 V | 3.669 | 3.613 | xmk1p, gate to source |
| xmk1p with source and drain swapped, well on c1s | 3.604 | 3.567 | xmk1p, gate to drain |

Without its PMOS the C1 keeper returns to the 792 kOhm of the first cut at the top of the signal range, and the largest gate voltage moves to the C2 switch and rises. A narrower input rating barely helps, because the excess comes from the wake-up of the output with ibias, not from the input level. The PMOS with its well on c1s gains 89 mV on the schematic, which might bring the extracted core under 3.6 V, but it moves the well's junction onto X and needs a new drawing, LVS and every bench again, and it leaves the plate voltage as it is. None of the changes is in the cells. The plate voltage in the second power-up was not worked on, because the junctions then conduct only through R1.

Both figures miss the criteria of the overload rows at the edges of the rating, and the item stays open in `signoff/pending`.
