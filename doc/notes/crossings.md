# Crossings of the specified ranges

The five corners pair slow transistors with high-resistance passives and fast transistors with low-resistance passives. Two crossings inside the specified ranges were run once, outside CI, with a scratch configuration that includes `signoff/aaf.toml` and adds these corners, on the extracted core with its parallel fingers merged (the netlist that `signoff/aaf.toml` simulates):

| Corner | Transistors | Passives | Temperature | Supply |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | -40 C | 3.0 V |
| ff_wcs_hot | ff | wcs | 125 C | 3.0 V |

Commands: `signoff sim signoff/cross.toml ac stability powerup op range rails ota --corner ss_bcs_cold,ff_wcs_hot --samples 0 -j 4` and `signoff sim signoff/cross.toml function --corner ss_bcs_cold,ff_wcs_hot --samples 0 -j 4`, where cross.toml holds `include = "signoff/aaf.toml"` and the two [[corner]] tables. The function bench ran at 3.0 V and, for the gate_max_slow_3v6 row, at 3.6 V. None of the 20 runs fell back to ngspice's transient op. The thd bench was not run at the crossings.

## Whole filter

| Figure | ss_bcs_cold | ff_wcs_hot |
|---|---|---|
| fc_fast | 1.2270 MHz | 814.8 kHz |
| fc_slow | 124.12 kHz | 81.37 kHz |
| ratio | 9.886 | 10.013 |
| peaking, fast range | 0.053 dB | 0.057 dB |
| attenuation at 30 fc, fast and slow | 49.3 dB, 55.5 dB | 47.9 dB, 60.3 dB |
| phase margin | 77.7 deg | 85.0 deg |
| output impedance at 30 MHz | 89 Ohm | 132 Ohm |
| alias rejection, function bench | 49.25 dB | 47.92 dB |
| plate_min_v, function bench | -0.038 V | -0.023 V |
| settling after a range change | 9.06 us | 13.83 us |
| gate_max_v, function bench at 3.0 V and at 3.6 V | 2.70 V, 3.24 V | 2.70 V, 3.24 V |
| gate_max_v, powerup bench at 3.0 V and at 3.6 V | 2.70 V, 3.24 V | 2.70 V, 3.24 V |
| op against power-up, fast range | 0.4 uV | 0.5 uV |
| op against power-up, slow range | 0.4 uV | -0.09 uV |

Every row of the specification and every project row that these benches measure is met at both crossings. An earlier run of the same benches, before the PMOS beside the C1 keeper was added, fell back in the slow range at ss_bcs_cold and landed 2.29 mV from its power-up. That case is part of the open operating-point item (`doc/notes/rails-operating-point.md`).

## Block benches

The block benches drive one block alone on the schematic of its cell, because `signoff/aaf.toml` lists only aaf_core as a drawn cell. The same figures at the five corners are in `doc/notes/block-figures.md`.

| Figure | ss_bcs_cold | ff_wcs_hot |
|---|---|---|
| vsw, vlo | 2.600 V, 0.300 V | 2.600 V, 0.300 V |
| vsw and vlo against 26/30 and 3/30 of vdd | -0.62 ppm, -4.2 ppm | -0.62 ppm, -4.2 ppm |
| spread of vsw/vdd and vlo/vdd over 0.5 to 3.6 V | 0.64 ppm, 4.33 ppm | 0.65 ppm, 4.36 ppm |
| divider current at 3.0 V | 55.2 uA | 44.1 uA |
| amplifier offset as a follower | -0.30 mV | -0.09 mV |
| amplifier supply current, load included | 722 uA | 747 uA |
| open-loop gain at 1 Hz | 77.7 dB | 75.5 dB |
| unity-gain frequency | 29.1 MHz | 18.0 MHz |
| phase margin, amplifier alone into the load | 80.5 deg | 87.2 deg |
| follower output impedance at 100 kHz, 1 MHz, 10 MHz | 0.66, 4.0, 39.0 Ohm | 1.13, 8.0, 70.9 Ohm |
| follower output impedance at 30 MHz | 84.3 Ohm | 125.1 Ohm |
| transmission gate, largest over 0.5 to 1.7 V | 92.2 Ohm | 69.6 Ohm |
| C2 switch | 43.8 Ohm | 71.8 Ohm |
| C1 keeper | 27.6 kOhm | 22.9 kOhm |
| C2 keeper | 5.53 kOhm | 4.68 kOhm |

The rails and the amplifier work at both crossings, the switches stay within the 100 Ohm of the plan, and both keepers stay well inside the 5 us of the plan with their banks (2.0 us for C1 at ss_bcs_cold). The range block depends on its transistors and on the ratios of the rails, which the passives do not move, so its figures at ss_bcs_cold equal those of slow_cold.

## Bias-absent state, supply rejection and range change

The blocks that changed with the bias-absent state, the bypass of gp to vdd and the gating of the range block were run at both crossings once more: `signoff sim CROSS powerup psrr stability change op ac ota --corner ss_bcs_cold,ff_wcs_hot --samples 0 -j 4`, where CROSS is the same scratch configuration. The netlist was the extracted core with the sense's pull-up xmd2 at 0.5/12 um, one step before the 0.5/14 um of the cells, so the figures below stand for that variant. None of the runs fell back to ngspice's transient op.

| Figure | ss_bcs_cold | ff_wcs_hot | Limit |
|---|---|---|---|
| fc_fast, fc_slow | 1.2232 MHz, 124.08 kHz | 812.9 kHz, 81.35 kHz | |
| ratio | 9.858 | 9.992 | 9.7 to 10.3 |
| attenuation at 30 fc, fast and slow | 46.5 dB, 55.6 dB | 45.1 dB, 57.1 dB | at least 35 dB |
| phase margin | 71.9 deg | 76.3 deg | at least 55 deg |
| supply current without ibias, at 3.0 V and at 3.6 V | 0.0636 mA, 0.0763 mA | 0.0593 mA, 0.0828 mA | at most 0.1 mA |
| highest out without ibias | 0.0007 V | 0.0080 V | at most 0.1 V |
| return to 5 mV of the input | 1.20 us | 1.64 us | at most 20 us |
| gate_max_v, powerup bench at 3.0 V and at 3.6 V | 2.74 V, 3.29 V | 2.74 V, 3.30 V (3.298 V) | at most 3.3 V |
| supply rejection at 1 MHz, fast and slow | 34.1 dB, 54.8 dB | 34.7 dB, 53.1 dB | at least 40 dB |
| worst supply rejection up to 100 MHz, fast and slow | 32.7 dB, 31.9 dB | 33.6 dB, 34.1 dB | at least 20 dB |
| range change, excursion and settling | 1.439 V, 9.3 us | 1.413 V, 14.2 us | 0.25 V, 40 us |
| amplifier alone: gain, unity-gain frequency, zout at 30 MHz | 77.7 dB, 27.5 MHz, 113 Ohm | 75.5 dB, 17.2 MHz, 166 Ohm | |

The crossings miss the same two rows as the five corners (supply rejection at 1 MHz in the fast range, and the excursion of the range change), both open in `signoff/pending`. The gate-oxide voltage at ff_wcs_hot and 3.6 V comes within 2 mV of its limit, at the held gates of the bias-absent state.
