# Verilog-A model of the filter

`model/aaf.va` is one continuous-time Verilog-A module, `aaf`, with the ports in, out and vss. `make model` compiles it with OpenVAF into `build/model/aaf.osdi`, which is built from source and never committed. The parameter `fast` selects the range (1 for `fast` high, 0 for low). The load of 10 kOhm and 20 pF stays outside the module, in the deck that instantiates it.

The module holds the Sallen-Key network with its internal nodes x, y, c1s and c2s:

| Branch | Fast range | Slow range |
|---|---|---|
| in to x, x to y | r1, r2, with half of each resistor's substrate capacitance (cr1, cr2) at either end | the same |
| x to out, y to vss | c1, c2 (base and trim) | the same |
| x to c1s, y to c2s | c1b, c2b, each with its keeper rk1, rk2 in parallel | c1b, c2b |
| c1s to out, c2s to vss | plate capacitance only | rsw1, rsw2 |
| at x and y | node capacitance of the fast range (cx_vss, cx_out, cxy, cy_vss) | node capacitance of the slow range |
| at c1s, c2s, out | the plain capacitors of `cells/aaf.spice` (cs1_vss, cs1_out, cs2_vss, cs2_out, cout) | the same |

The amplifier is a follower with inn tied to out. Its open-loop gain is

    A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))

and it drives out through an output resistance that falls from rout_dc to rout_hf at the dominant pole, as the Miller capacitors make it do in aaf_comp. A zero is needed because the nulling resistors put one in the left half-plane, and without it no follower into the load reaches the measured phase margin (`doc/notes/model-amplifier-zero.md`).

## Parameters

Every value comes from a run at the corner or from `cells/aaf.spice` as it stands, so a change of the cell (a bank short of units, another trim) moves the model too. Nothing is fitted to the transistors' corner frequency.

| Parameter | Source |
|---|---|
| r1, r2, cr1, cr2 | each rppd geometry of the chains from in to X and from X to Y, simulated at the corner (resistance at 1 kHz across it, substrate capacitance at 1 MHz with both ends driven), summed over the segments |
| c1, c2, c1b, c2b | each cap_cmim geometry of each role simulated at the corner at 1 MHz, summed over the instances |
| cx_vss, cx_out, cxy, cy_vss | aaf_core at its operating point with 1 V on x and on inp in turn, at 1 MHz (fast) or 100 kHz (slow), read from the port currents with out following inp, plus the plain capacitors of `cells/aaf.spice` on X and Y. In the fast range c1s is tied to x and c2s to inp, as the banks hold them at signal frequencies. |
| cy_out, cs1_vss, cs1_out, cs2_vss, cs2_out, cout | plain capacitors of `cells/aaf.spice` |
| rsw1, rsw2 | aaf_core in the slow range with a test current into c1s and c2s at 10 Hz |
| rk1, rk2 | aaf_core in the fast range with c1s and c2s driven at the DC level of x and inp, at 10 Hz |
| a0, rout_dc | loop gain and output impedance of aaf_core in the stability configuration at 1 Hz |
| fp1, fz, fp2, rout_hf | fitted to the unity-gain frequency and phase margin of that loop and to the output impedance at 1, 10, 30 and 100 MHz |

The stability configuration is the one of `benches/stability.sp`: aaf_core as a follower into 10 kOhm, 20 pF and the shield of `cells/aaf.spice` (3.2 pF), loop broken at inn. The measured loop gain and output impedance contain that load, so the fit solves for the amplifier alone with the load in place. The model deck then adds the same load again outside the module, and the shield sits inside it as cout, so the loaded loop of the model equals the measured one and no part of the load is counted twice.

## Model bench

The bench `model` of `signoff/aaf.toml` is the command `python3 -m aafmeas.model` on the extracted aaf_core. It runs at each corner, in this order: the stability configuration, the passives, aaf_core alone in both ranges (six decks of one core each, because ngspice solves several cores together more slowly than one after another), the model deck and the transistor filter with the analysis of `benches/ac.sp`. It prints the figures below as "name = number", writes `model_ac.csv`, `transistor_ac.csv` and `parameters.json` into its folder, and exits with 1 when a deck fails, a measure has no value or an operating point needs ngspice's transient fallback. Both -3 dB corners are taken 3 dB below the gain at 1 kHz, interpolated in log frequency.

## Results

Command: `signoff sim signoff/aaf.toml model --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2` (run by `make sweeps`), aaf_core extracted with its fingers merged. The transistor figures are extracted, every other figure of the filter is model.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fc_fast, transistors (kHz) | 995.98 | 838.28 | 814.77 | 1226.44 | 1193.07 |
| fc_fast, model (kHz) | 994.54 | 837.56 | 813.30 | 1224.96 | 1190.70 |
| fc_error_fast_pct | 0.145 | 0.086 | 0.180 | 0.120 | 0.199 |
| fc_slow, transistors (kHz) | 100.107 | 83.628 | 81.308 | 124.296 | 120.929 |
| fc_slow, model (kHz) | 100.098 | 83.621 | 81.302 | 124.282 | 120.917 |
| fc_error_slow_pct | 0.010 | 0.009 | 0.007 | 0.011 | 0.010 |
| CPU of the bench (s) | 8.5 | 10.3 | 6.3 | 8.3 | 6.5 |

Both rows (at most 5%) are met at every corner. The CPU time is the user and system time of the command and its ngspice runs (the figure cpu_s), two corners at a time on one machine. Over the runs made it ranged from 6.3 to 13.5 s, against the 10 s that the plan gives a short bench, and one corner alone took 8.3 s at typ and 7.3 s at slow_hot. The transistor AC run takes about 3.3 s of it and the six core decks about 3.4 s.

### Amplifier, measured and fitted

The measured figures are those of aaf_core (extracted) in the stability configuration, and the fitted ones are the model follower with the same load.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| loop gain at 1 Hz (dB) | 77.14 | 77.70 | 75.82 | 77.66 | 75.62 |
| unity-gain frequency, measured and fitted (MHz) | 24.24, 24.25 | 29.12, 29.14 | 17.05, 17.05 | 31.93, 31.94 | 19.91, 19.91 |
| phase margin, measured and fitted (deg) | 82.44, 82.42 | 87.00, 86.97 | 84.38, 84.36 | 78.61, 78.59 | 74.99, 74.97 |
| output impedance at 1 MHz, measured and fitted (Ohm) | 5.17, 5.99 | 4.49, 5.11 | 8.75, 10.53 | 3.42, 3.80 | 6.83, 7.92 |
| output impedance at 10 MHz (Ohm) | 49.9, 53.0 | 41.3, 44.0 | 78.5, 85.6 | 34.1, 35.3 | 68.8, 72.8 |
| output impedance at 30 MHz (Ohm) | 101.2, 98.5 | 80.4, 79.2 | 141.0, 132.4 | 76.9, 76.7 | 142.1, 137.0 |
| output impedance at 100 MHz (Ohm) | 85.6, 70.1 | 91.9, 70.2 | 78.6, 69.8 | 92.0, 69.7 | 78.7, 69.7 |
| a0 (dB) | 82.20 | 82.31 | 81.96 | 81.90 | 81.42 |
| fp1 (kHz) | 1.753 | 1.852 | 1.282 | 2.439 | 1.751 |
| fz (MHz) | 29.1 | 25.8 | 23.2 | 36.5 | 34.5 |
| fp2 (MHz) | 59.3 | 64.6 | 47.9 | 68.9 | 54.3 |
| rout_dc (kOhm) | 7.91 | 7.01 | 10.27 | 6.28 | 9.51 |
| rout_hf (Ohm) | 134.8 | 123.1 | 169.1 | 114.5 | 162.7 |

The output impedance is that of the follower with the load in parallel, as the stability bench reads it. The fitted follower is 10 to 20% high at 1 MHz and up to 24% low at 100 MHz. The whole amplifier lowers the model's fast corner by only 0.24% (fast_cold) to 0.47% (slow_hot), measured by putting an ideal follower in its place, so these deviations move the corner by a few hundredths of a percent.

### Passives and node capacitance

| Parameter | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| r1 = r2 (kOhm) | 28.10 | 30.60 | 31.43 | 25.15 | 25.80 |
| c1, c2 (pF) | 7.782, 3.691 | 8.555, 4.058 | 8.560, 4.060 | 7.005, 3.323 | 7.010, 3.325 |
| c1b, c2b (pF) | 72.02, 36.01 | 79.17, 39.59 | 79.22, 39.61 | 64.83, 32.42 | 64.87, 32.44 |
| cx_vss, cx_out, cxy, fast (fF) | 168.1, 69.0, 4.9 | 167.8, 70.2, 4.9 | 168.1, 75.8, 4.9 | 168.3, 64.2, 4.9 | 168.4, 69.0, 4.9 |
| cy_vss, fast (fF) | 181.7 | 180.8 | 181.5 | 182.2 | 182.6 |
| cx_vss, cx_out, cxy, slow (fF) | 81.5, 1.6, 3.4 | 81.4, 1.6, 3.4 | 81.4, 1.7, 3.4 | 81.6, 1.6, 3.4 | 81.5, 1.6, 3.4 |
| cy_vss, slow (fF) | 106.8 | 106.1 | 106.1 | 107.6 | 107.5 |
| rsw1, rsw2 (Ohm) | 48.5, 50.6 | 69.7, 43.8 | 90.2, 83.2 | 27.6, 34.0 | 45.6, 62.4 |
| rk1, rk2 (kOhm) | 8.32, 3.49 | 9.67, 4.02 | 17.15, 6.47 | 4.53, 1.97 | 8.51, 3.48 |

Each rppd segment carries about 2 fF to substrate (cr1 = cr2 = 16.4 fF). The node capacitance includes the plain capacitors on X (60 fF) and Y (40 fF). The core's own share in the fast range is therefore about 108 fF from X to vss, 69 fF from X to out and 142 fF at Y, which is more at Y than the 100 fF of the plan. The trim capacitors compensate it, which is why the drawn values alone put the model's fast corner 7 to 9% high (`doc/notes/model-dr5.md`). The switch and keeper resistances are small-signal values at the 1.1 V operating point, below the largest values over 0.5 to 1.7 V that the range bench prints.

## Tests

`tests/test_model.py` compiles the module and compares its AC response in both ranges with a nodal solution of the same network in Python, and checks the node capacitance arithmetic, the sums of the passives, the parameters of each range and the failure of a run with an error, a transient operating point, a non-zero exit or a missing data file. `tests/test_amplifier.py` fits followers with known parameters, `tests/test_passives.py` reads a small filter (`tests/cases/model/aaf_small.spice`) and garbled copies of it, and `tests/test_response.py` takes the corner of known second-order responses.
