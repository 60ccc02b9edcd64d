# Block figures

The block benches run aaf_ota, aaf_range and aaf_rails alone. signoff/aaf.toml lists only aaf_core as a cell, so these blocks come from their schematics in `cells/` and not from the extracted core. The figures are recorded for the Verilog-A model and have no rows.

Command: `signoff sim signoff/aaf.toml BENCH --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`, for BENCH rails, ota and range, on the cells of this commit. The crossings are in `doc/notes/crossings.md`.

## Rails

The divider holds its fractions to a few ppm. The ratios are read at the corner supply, the spreads over vdd from 0.5 to 3.6 V at the corner temperature and over -40 to 125 C at the corner supply, each as a fraction of the mean ratio.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| vsw, vlo (V) | 2.860, 0.330 | 2.600, 0.300 | 2.600, 0.300 | 3.120, 0.360 | 3.120, 0.360 |
| vsw against 26/30 of vdd (ppm) | -0.68 | -0.62 | -0.62 | -0.74 | -0.75 |
| vlo against 3/30 of vdd (ppm) | -4.6 | -4.2 | -4.2 | -5.0 | -5.0 |
| spread of vsw/vdd and vlo/vdd over vdd (ppm) | 0.64, 4.35 | 0.64, 4.35 | 0.65, 4.36 | 0.64, 4.33 | 0.64, 4.35 |
| spread of vsw/vdd and vlo/vdd over temperature (ppm) | 0.002, 0.015 | 0.002, 0.012 | 0.002, 0.012 | 0.003, 0.018 | 0.003, 0.018 |
| divider current at the corner supply (uA) | 54.3 | 45.3 | 44.1 | 66.3 | 64.5 |
| divider current at 3.6 V (uA) | 59.3 | 54.4 | 53.0 | 66.3 | 64.5 |

The ratios move by less than a part per million with temperature, because every segment is the same rppd device at the same temperature. What remains over vdd is the voltage coefficient of the segments.

## Amplifier

aaf_ota runs with 10 uA into ibias, the input at 1.1 V and the load of the stability bench (10 kOhm, 20 pF and 3.2 pF of shield). The open-loop figures come from a DC servo (1 GH from out to inn, 1 F from inn to the AC source), and the offset, current and output impedance from the follower. The supply current includes the 110 uA into the load.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| offset (mV) | -0.19 | -0.30 | +0.04 | -0.38 | -0.04 |
| supply current (uA) | 751 | 721 | 725 | 789 | 772 |
| open-loop gain at 1 Hz (dB) | 77.1 | 77.7 | 75.8 | 77.7 | 75.6 |
| dominant pole (kHz) | 3.18 | 3.05 | 2.70 | 3.91 | 3.50 |
| unity-gain frequency (MHz) | 23.0 | 26.8 | 16.3 | 30.4 | 19.2 |
| phase margin (deg) | 80.6 | 88.2 | 80.0 | 79.3 | 71.3 |
| output impedance at 100 kHz (Ohm) | 1.22 | 1.07 | 1.99 | 0.84 | 1.58 |
| output impedance at 1 MHz (Ohm) | 10.4 | 9.1 | 17.9 | 6.7 | 13.5 |
| output impedance at 10 MHz (Ohm) | 77.1 | 64.5 | 126.9 | 50.6 | 104.7 |
| output impedance at 30 MHz (Ohm) | 130.5 | 103.6 | 174.5 | 97.4 | 178.4 |

The stability bench runs the same load on the extracted core with the range block attached, and reads a few degrees less phase margin (75.4 deg at typ, 66.2 deg at fast_hot). With gp held to vdd above a few MHz (`doc/notes/supply-rejection.md`) the output PMOS leaves the output there, so the output impedance from 1 to 30 MHz is about 1.3 to 2 times that of the first cut.

## Range

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| transmission gate (Ohm) | 60.4 | 92.2 | 98.9 | 34.3 | 48.2 |
| C2 switch (Ohm) | 50.6 | 43.8 | 83.2 | 34.0 | 62.4 |
| C1 keeper (kOhm) | 15.7 | 27.6 | 33.4 | 6.59 | 11.7 |
| C2 keeper (kOhm) | 3.76 | 5.53 | 6.47 | 2.04 | 3.59 |

Each figure is the largest over the signal range of 0.5 to 1.7 V (`signoff sim signoff/aaf.toml range --corner X --samples 0`, with the PMOS xmk1p beside the C1 keeper, `doc/notes/range-keepers-on-divider-rails.md`).

## CPU time

Each deck was run again under ngspice alone, from the deck and netlist that signoff wrote, at the five corners and the two crossings. Every bench takes under 0.5 s of CPU per corner.

| Bench | CPU per corner |
|---|---|
| rails | 0.16 to 0.17 s |
| ota | 0.31 to 0.45 s |
| range | 0.23 to 0.41 s |
