# Crossings of the specified ranges

The five corners pair slow transistors with high-resistance passives and fast transistors with low-resistance passives. Two crossings inside the specified ranges were run once, outside CI, with a scratch configuration that includes `signoff/aaf.toml` and adds these corners, on the extracted core:

| Corner | Transistors | Passives | Temperature | Supply |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | -40 C | 3.0 V |
| ff_wcs_hot | ff | wcs | 125 C | 3.0 V |

Command: `signoff sim signoff/cross.toml ac stability powerup op --corner ss_bcs_cold,ff_wcs_hot --samples 0`, where cross.toml holds `include = "signoff/aaf.toml"` and the two [[corner]] tables.

| Figure | ss_bcs_cold | ff_wcs_hot |
|---|---|---|
| fc_fast | 1.2286 MHz | 815.8 kHz |
| fc_slow | 124.13 kHz | 81.38 kHz |
| ratio | 9.898 | 10.024 |
| peaking, fast range | 0.055 dB | 0.059 dB |
| attenuation at 30 fc, fast and slow | 49.2 dB, 55.5 dB | 47.8 dB, 60.3 dB |
| phase margin | 77.5 deg | 84.8 deg |
| output impedance at 30 MHz | 89 Ohm | 133 Ohm |
| gate_max_v of the powerup bench, at 3.0 V and at 3.6 V | 2.70 V, 3.24 V | 2.70 V, 3.24 V |
| op against power-up, fast range | 0.5 uV | 0.5 uV |
| op against power-up, slow range | -2.29 mV | -0.07 uV |

Every row of the specification that these benches measure is met at both crossings. At ss_bcs_cold the operating point fell back to ngspice's transient in the ac bench and in the slow range of the op bench, and there it landed on a state 2.29 mV away from the end of its power-up, which misses the project's 1 mV row. This is the open operating-point item (`doc/notes/rails-operating-point.md`), and the case is listed in `signoff/pending`. The function and thd benches were not run at the crossings.

## Block benches

The block benches ran at the same two corners on the schematics of their cells, with the command `signoff sim cross.toml range rails ota --corner ss_bcs_cold,ff_wcs_hot --samples 0 -j 2`, where cross.toml holds `include = "signoff/aaf.toml"` by its absolute path and the same two [[corner]] tables. The range block still had the C1 keeper as one NMOS (xmk1). The same figures at the five corners are in `doc/notes/block-figures.md`.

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
| C1 keeper | 792 kOhm | 97.0 kOhm |
| C2 keeper | 5.53 kOhm | 4.68 kOhm |

The rails and the amplifier work at both crossings, and the switches stay within the 100 Ohm of the plan. The range block depends on its transistors and on the ratios of the rails, which the passives do not move, so its figures at ss_bcs_cold equal those of slow_cold.

The C1 keeper is weak at both crossings. At ss_bcs_cold it reads 792 kOhm at 1.7 V, as at slow_cold. At ff_wcs_hot it reads 97 kOhm, against 2.2 and 4.8 kOhm at fast_cold and fast_hot, because the crossing pairs fast transistors with 3.0 V, where vsw is 2.6 V. With the 72 pF bank that is 7.0 us, against the 5 us of the plan. No row of the specification measures the keeper, and the case belongs to the open C1 keeper item in `signoff/pending` (`doc/notes/range-keepers-on-divider-rails.md`). The C2 keeper reads 5.53 kOhm at ss_bcs_cold, as at slow_cold.
