# Model without the node capacitance and the switch resistance

DR-5 of the design review holds that a model built from the drawn R and C values alone misses the fast corner. The recorded run checks this on the model of `doc/notes/model.md`. It takes the parameters that the model bench fitted at each corner and runs the model deck again with these terms at zero: the node capacitance at X and Y of both ranges (cx_vss, cx_out, cxy, cy_vss, cy_out, which hold the core's own and the wiring capacitors of `cells/aaf.spice`), the plate capacitors on c1s and c2s (cs1_vss, cs1_out, cs2_vss, cs2_out) and the switch resistances rsw1 and rsw2. The resistors with their own substrate capacitance, the drawn capacitors, the keepers, the shield on out and the amplifier stay as fitted.

Command: `make model-dr5`, which runs `signoff sim signoff/aaf.toml model --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2 --out build/signoff/model_dr5` and then `python3 -m aafmeas.model --dr5` on the folder of each corner. The transistor corners are extracted, the others are model. The run is outside CI.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fc_fast, transistors (kHz) | 995.98 | 838.28 | 814.77 | 1226.44 | 1193.07 |
| fc_fast, model without the terms (kHz) | 1072.02 | 897.09 | 870.50 | 1331.36 | 1292.95 |
| error, fast range (%) | 7.63 | 7.02 | 6.84 | 8.56 | 8.37 |
| fc_slow, transistors (kHz) | 100.107 | 83.628 | 81.308 | 124.296 | 120.929 |
| fc_slow, model without the terms (kHz) | 100.678 | 84.106 | 81.846 | 124.984 | 121.710 |
| error, slow range (%) | 0.57 | 0.57 | 0.66 | 0.55 | 0.65 |

The fast range misses the 5% row at every corner, so the terms of DR-5 are needed. The slow range stays well inside it. The review estimated 10 to 17% for the fast range before the shield and the trim were designed. The shield now carries most of the plate capacitance to out, so 6.8 to 8.6% remains.

## Share of each term

Each group was set to zero alone in the same way (a scratch script on the same folders). The figures are the model's corner against the transistors'.

| Terms at zero | Fast range | Slow range |
|---|---|---|
| none | -0.09 to -0.20% | -0.01% |
| node capacitance at X and Y | +5.8 to +7.3% | +0.32 to +0.41% |
| plate capacitance on c1s and c2s | +0.56 to +0.76% | -0.01% |
| switch resistance | unchanged | +0.13 to +0.33% |
| all of them | +6.8 to +8.6% | +0.55 to +0.66% |

The node capacitance at X and Y carries nearly the whole miss, because the trim capacitors were made smaller to compensate it. The switch resistance acts in the slow range only, as DR-7 expects.
