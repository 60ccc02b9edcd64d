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

Every row of the specification that these benches measure is met at both crossings. At ss_bcs_cold the operating point fell back to ngspice's transient in the ac bench and in the slow range of the op bench, and there it landed on a state 2.29 mV away from the end of its power-up, which misses the project's 1 mV row. This is the open operating-point item (`doc/notes/rails-operating-point.md`), and the case is listed in `signoff/pending`. The function, thd and block benches were not run at the crossings.
