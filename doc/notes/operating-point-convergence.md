# Operating point of the whole filter at the cold corners

The DC operating point of the whole filter does not converge at slow_cold and fast_cold. ngspice's direct iteration, gmin stepping and source stepping all fail, and its transient fallback either stops with "timestep too small" or settles on a state in which the amplifier is off. The ac and noise benches then give no figures at those corners, and the stability bench reports a loop gain of -173 dB, which is not a measurement of the amplifier. Every transient bench (function, thd, supply) powers up from zero and works at all five corners. These figures come from `signoff run signoff/aaf.toml` on the committed cells.

Bisection on hand-run decks at fast_cold traced the failure to aaf_range together with the capacitor banks:

| Deck | Result |
|---|---|
| aaf_range alone, ibias from a plain diode | converges only by source stepping |
| the same with its vsw generator replaced by a 3.13 V source | converges directly |
| the same with the C2 switch drivers replaced by fixed levels | converges directly |
| aaf_ota as a follower, with or without aaf_range | converges |
| whole filter | fails |
| whole filter without the two banks | converges |

The vsw generator holds two current-comparator knees. Each is a PMOS current into a node that a fixed sink also pulls, with a small diode carrying the excess and a 40x mirror behind it, and each node jumps between rails for a small change of current. The ratioed inverters of the C2 switch drivers behave the same way. Newton's method and gmin stepping cannot follow these jumps once the 108 bank capacitors (each with its series resistance of 55 mOhm) are in the matrix.

Solver options are no fix. Each of gmin=1e-15, gminsteps=0, pivrel, pivtol, KLU, rshunt and nodesets on vsw, vlo and rx helped at one corner or sample and failed at another. An operating point by transient (`optran` without supply ramping) failed at fast_cold too. A set of hand-run DC operating points of the whole filter gives a count to work against: the five corners and mismatch seeds 1 to 30 at typ, slow_cold and fast_cold, each in both ranges, 190 runs. With the range block as committed, 90 of them fall back to the transient. A diagnostic PMOS diode (w 80 um, l 2 um) from vdd to vsw, which gives vsw a strong path towards vdd, cuts that to 3, and larger comparator diodes and sinks on the comparator nodes cut it to between 4 and 9. None of these variants removed every failure, and none has been checked against the block's clamp, oxide and switch figures, so none is in the cell. The count points at the state of vsw itself (see `doc/notes/vsw-power-up-state.md`). The fix belongs in the range block: a knee that Newton's method can follow, and defined DC paths on its comparator nodes, with the block's gate-oxide, clamp and switch figures run again at the corners and crossings. Until then the rows that rest on the operating point stand open in `signoff/pending`.

## Fix

The clamp is gone. aaf_rails takes vsw and vlo from one rppd divider with no bias current (`doc/notes/rails-operating-point.md`).
