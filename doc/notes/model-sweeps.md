# Long sweeps of the model

`make sweeps` runs the model bench at the five corners and then `python3 -m aafmeas.sweeps`, which runs the Verilog-A model of each corner with that corner's parameters from 1 kHz to 100 MHz at 200 points a decade. Every figure here is model. The transistors were not swept. The target needs matplotlib for the plot and runs outside CI.

Command: `make sweeps` (`signoff sim signoff/aaf.toml model --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2 --out build/signoff/model_sweeps`, then `python3 -m aafmeas.sweeps --runs build/signoff/model_sweeps/spec/model --corners typ slow_cold slow_hot fast_cold fast_hot`), on the extracted core with its fingers merged.

The attenuation is taken against the gain at 1 kHz, from the nominal corner fc (1 MHz or 100 kHz) to 100 fc. The alias rejection is the gain at fc/10 over the gain of a tone between 20 fc and 40 fc, the window of the function bench widened on both sides. The ends of each span are interpolated, since they seldom fall on the grid. The files are generated:

| File | Contents |
|---|---|
| `doc/sweeps/attenuation_fast.csv`, `attenuation_slow.csv` | attenuation from fc to 100 fc, one column a corner |
| `doc/sweeps/alias_rejection_fast.csv`, `alias_rejection_slow.csv` | rejection from 20 fc to 40 fc, one column a corner |
| `doc/sweeps/summary.csv` | the figures below |
| `doc/model_sweeps.png` | attenuation of both ranges at every corner |

![Attenuation of the model](../model_sweeps.png)

The grey band is the alias band from 20 fc to 40 fc and the dashed line the 35 dB of the specification.

## Results

| Figure (dB) | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fast range, attenuation at 30 fc | 49.91 | 52.57 | 48.15 | 51.06 | 46.32 |
| fast range, least attenuation from 30 fc to 100 fc | 49.13 (45.7 MHz) | 51.10 (55.0 MHz) | 48.07 (34.3 MHz) | 49.51 (55.6 MHz) | 46.23 (34.3 MHz) |
| fast range, least rejection from 20 fc to 40 fc | 49.22 | 51.58 | 48.09 | 49.99 | 46.23 |
| slow range, attenuation at 30 fc | 58.86 | 61.98 | 59.81 | 55.49 | 55.51 |
| slow range, least attenuation from 30 fc to 100 fc | 54.77 (10.0 MHz) | 57.17 (10.0 MHz) | 51.54 (10.0 MHz) | 55.49 (3.0 MHz) | 51.25 (10.0 MHz) |
| slow range, least rejection from 20 fc to 40 fc | 52.27 | 55.43 | 55.89 | 48.41 | 48.98 |

No figure falls below the 35 dB of the specification, which it sets at 30 fc. The least rejection lies at the edge of the band (near 20 fc in the slow range, at 34 to 40 MHz in the fast range), and in the fast range the attenuation flattens above about 20 fc, where the input reaches the output through R1 and the amplifier's output impedance. The slow range reaches the same floor towards 100 fc, and its attenuation falls again above about 40 fc.

The model reads the fast range about 0.6 to 0.75 dB more optimistic at 30 fc than the transistors of the same bench run (transistors 49.27, 51.97, 47.40, 50.40 and 45.72 dB at the five corners), because the fitted follower's output impedance is a few percent low at 30 MHz. In the slow range the two agree within 0.3 dB at 30 fc.

## Least figure between grid points

The first sweep tables took the least attenuation and rejection over the grid points alone. 30 fc, 20 fc and 40 fc seldom fall on a grid of 200 points a decade, so at fast_cold in the slow range the least attenuation from 30 fc read 55.61 dB at 3.02 MHz, above the 55.49 dB at 30 fc itself. `aafmeas.sweeps` now adds the interpolated value at both ends of each span before it takes the least, and a pytest case checks that on two grids that miss the ends. The tables above come from `make sweeps` after that fix.

