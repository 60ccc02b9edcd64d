# Operating point on the divider rails

The rails vsw and vlo come from a divider of 30 rppd segments (aaf_rails). The first divider had 20 kOhm segments, 69 kOhm of source resistance at vsw. With it the filter's operating point in the fast range fell back to ngspice's transient at slow_cold, and the range block alone did the same. With vsw and vlo from ideal sources the same decks converged directly.

## Runs

Counts of `make op-count`, which runs the op, ac, stability, noise and offset benches at the five corners with every mismatch sample of their rows (170 runs), and counts the logs that show the transient fallback.

| Variant | Fallbacks |
|---|---|
| 20 kOhm segments, the amplifier's cascodes on vsw and vlo | not counted, every hand run at slow_cold in the fast range fell back |
| 2 kOhm segments, the amplifier's cascodes on vsw and vlo | 11, all op at slow_cold and fast_cold samples |
| 2 kOhm segments, the amplifier's cascodes on a divider of its own | 2 (op, slow_cold samples 12 and 24) |
| 1 kOhm segments, the same | 4 |

Bisection on one failing sample showed that either block alone on the rails converges, and that a second divider for the amplifier's cascode gates is enough. The rails are now 2 kOhm segments (60 uA at 3.6 V) and the amplifier's cascodes sit on their own 400 kOhm divider in aaf_bias. The count does not fall monotonically with the rail resistance, so the remaining two failures are not a matter of stiffness.

## On the extracted core

With aaf_core drawn and extracted, `signoff run signoff/aaf.toml` with the op bench's mismatch rows at typ, slow_cold and fast_cold gave 7 fallbacks in 187 runs: op at slow_cold samples 1, 6, 9, 12, 15 and 17, and fast_cold sample 15, which also stopped with "timestep too small" in its power-up transient. No run at typ and no nominal corner fell back.

## Where the search fails

A run of the op bench at slow_cold with 30 samples (`signoff sim signoff/aaf.toml op --corner slow_cold --samples 30`) fell back at the same six samples. Samples 1 and 9 fell back in the slow range and landed 34 mV from their power-up, because ngspice's transient op stops before the C2 bank has settled through R1 and R2. Every slow-range fallback seen since lands 32 to 36 mV off for the same reason. The fast-range fallbacks agree with their power-up within 1 uV.

The variants below were counted on scratch copies of the extracted core. A scratch script took the deck that `signoff sim signoff/aaf.toml op --corner slow_cold --samples 30` writes, set each corner's model lines, seed, temperature and supply, and ran the op analysis alone under ngspice in each range at 30 samples at slow_cold, fast_cold and typ and at the five nominal corners (190 runs each). It counted a run as a fallback where ngspice printed 'Transient op started'. Its first run reproduced the six fallbacks that signoff gave at slow_cold.

| Variant | Fallbacks |
|---|---|
| core before the PMOS beside the C1 keeper | 7 |
| the same, receiver nodes rx, fast_n and fast_b held by ideal sources | 0 of those 7 |
| the same, pull-down of the first inverter on vlo | 26 |
| the same, restorer xmhl 6 um long | 3 of those 7 |
| the same, a weak NMOS beside xmhl, gate on fast_n (full feedback inverter) | 8 |
| the same, 10 MOhm from rx to vss | 5 |
| the same, xmrx and xmhl replaced by an rppd divider of 26/30 from fast | 24 |
| the same, ngspice's default reltol of 1e-3 | 4 of those 7 |
| core as now drawn | 10 |
| the same, parallel fingers merged (the netlist that signoff now simulates) | 6 |
| the same, receiver nodes held by ideal sources | 2 |
| the same, every logic node of aaf_range held by ideal sources | 1 |

Each change moved which samples fail more than how many. With every logic node of the range block held by an ideal source, one run in 190 still fell back, so no single block accounts for the failures. Where the first Newton iteration reports a singular matrix, the node named is an rppd terminal of the rails divider or of R1 and R2.

## Open

The mismatch rows of the op bench in `signoff/aaf.toml` hold typ only, and `make op-count` counts the cold corners. The item stays in `signoff/pending` until that count is zero.
