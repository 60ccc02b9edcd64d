# Range ratio before the trim

The first cut carried the estimated wiring and plate capacitance of the top cell and a first trim of 1.0 pF in C1 base and 0.8 pF in C2 base. The ac bench gave a ratio of 9.947 at typ, 9.876 at fast_hot and 9.985 at slow_cold (signoff sim on a scratch copy of the project with `gmin=1e-15` added to the options, so that the operating point converged at slow_cold). The fast corner sat 0.7% low at typ, because the fast-range capacitance at X and Y (switch and keeper junctions, keeper channels, the amplifier input) and the finite bandwidth of the amplifier lower the fast corner only.

The trim capacitors now take 0.78% out of both base capacitors (C1 trim 24.95 um square, 0.938 pF, C2 trim 22.59 um square, 0.769 pF), which keeps C1 = 2 C2 and so keeps Q. The fast corner rises by about 0.78% and the slow one by a tenth of that. The ratio is now 10.008 at typ, 10.050 at slow_hot and 9.944 at fast_hot (signoff run). It is not measured at slow_cold and fast_cold, where the operating point fails (`doc/notes/operating-point-convergence.md`).

## On the extracted core

With aaf_core drawn and extracted, the wiring inside the core added to X and Y in the fast range, and the ac bench gave a ratio of 9.789 at typ (fc_fast 978.1 kHz). The trim capacitors were made smaller again, C1 trim 22.75 um square (about 0.78 pF) and C2 trim 21.40 um square (about 0.69 pF), both about 2% of their base capacitor. `signoff sim signoff/aaf.toml ac --samples 0` on the extracted core then gave a ratio of 9.961 at typ, 10.035 at slow_cold, 10.032 at slow_hot, 9.880 at fast_cold and 9.878 at fast_hot.
