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

## Open

The runs that fall back agree with their power-up transients within 1 uV, so they land on the right state. The mismatch rows of the op bench in `signoff/aaf.toml` hold typ only, and `make op-count` counts the cold corners. The item stays in `signoff/pending` until that count is zero.
