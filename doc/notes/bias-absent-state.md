# Bias-absent state

## Design

While no current flows into ibias the filter is powered down. aaf_bias senses the pin with xmd1, an NMOS of twice the w/l of the pin's diode, against xmd2, a weak PMOS pull-up from cas_n. With ibias present xmd1 holds idle near vss. Once the pin current falls below a few percent of its 10 uA, idle rises to cas_n (0.9 vdd), and two long inverters on the cascode divider make ready (cas_n while biased, vss without bias) and off (its complement). The sense is a chain without feedback, so it has one operating point in either state.

The holds, in the order in which they close when ibias goes:

| Signal | Devices | Holds | Why |
|---|---|---|---|
| ready low | xmh2, xmh5, xmh6, xmh7 | gp, biasp, pbias and pquiet at gp_off | output PMOS, floating source PMOS, tail and quiet family off |
| off high | xmh1, xmh4, xmh3 | gn, biasn and out at vss | output NMOS and floating source NMOS off, out held low against the output PMOS's leakage |
| off high | xmrd, xmn19, xmp19 in aaf_range | rx at vss, xmrx's gate at vlo | the range block in its slow-range configuration |

ibias returning releases them in the opposite order. gp_off is a tap at 0.91 of vdd in the first unit of the cascode divider (xrc1a, xrc1b), and the holds reach it through xrh, one more 40 kOhm unit, which limits what they draw from the divider while they close. In the slow-range configuration the transmission gate ties c1s to out and both keepers are open, so the transmission gate's junction to out is never forward-biased.

## Why gp sits at 0.91 of vdd

gp must keep the output PMOS within 3.3 V from gate to drain at 3.6 V with out at 0 V, so gp_off can be at most 0.917 of vdd. A PMOS of 887 um at fast_hot still leaks at that gate voltage: 15 uA at 3.30 V, 43 uA at 3.24 V (0.9 vdd) and 2.4 uA at 3.40 V, from a DC sweep of the output device alone at 3.6 V. With gp_off at 0.9076 of vdd (3.267 V) the powerup bench on the schematic drew 102.4 uA at fast_hot, and at 0.91 of vdd (3.276 V) 96.8 uA, with 3.292 V at most from gate to drain at 3.6 V. The window is about 30 mV wide at fast_hot, and 0.91 of vdd leaves about 7 mV of oxide and 3.5 uA of current. The output NMOS cannot take the leakage with its gate at vss, so xmh3 shorts out to vss, which keeps out near 0 V without the load.

## Failures on the way

Each was seen in the powerup bench, on the schematic under plain ngspice with each corner's libraries and `method=gear reltol=1e-4` as in `signoff/aaf.toml`, or on the extracted core where the row names it.

| What was seen | Cause | Fix |
|---|---|---|
| After ibias was removed out went to vdd and the filter drew 0.8 to 1.7 mA. | gn was pulled to vss while biasn still sat at about 1.2 V, so the floating source's NMOS pulled gp down, and the hold from the divider could not lift it. | biasn held at vss, biasp and pbias held at gp_off. |
| xm11 saw 3.45 V from gate to drain during the power-up ramp. | biasn was now held at vss while pbias floated to vdd. | pbias held at gp_off (xmh6). |
| xm19 saw 3.36 to 3.45 V from gate to well at the removal of ibias. | The two inverters sat in their switching region while idle rose and drew tens of uA from cas_n, and the holds charged their nodes from the divider, so cas_p dipped by about 0.2 V. | Long inverters (0.5/4 um NMOS), xrh between gp_off and the holds, and cas_p raised from 0.10 to 0.12 of vdd for margin. |
| With ibias absent out sat at 0.14 to 0.32 V at fast_hot. | The output PMOS leaked into the load, and in the fast range the closed C1 keeper held c1s at the input's level, forward-biasing the transmission gate's junction to out. | xmh3 on out, and the range block's slow-range configuration while off is high. |
| A pull-down that emptied the pin once idle rose made the DC operating point fall back to the transient one. | Its loop through xmd1 has a gain above one, so the operating-point search met two states along its way. | Removed. |
| Gating the range block's logic with ready (a nand in place of its first inverter) left rx floating when ready fell, and fast_n's edge lifted it to 3.40 V at 3.6 V on the schematic and 3.65 V extracted. Moving the gate to the second stage kept rx driven, but the whole filter's operating point then fell back at slow_cold. | rx is held only by the restorer, which the nand turned off, and every change of the logic chain moved the operating-point search of the rails and their logic. | The gating acts on xmrx's gate and on rx alone: off takes xmrx's gate from vsw to vlo and pulls rx to vss. |
| xm3 saw 3.31 V from gate to drain on the extracted core when ibias returned. | biasn, released first, was coupled 55 mV below vss by idle's falling edge while gp still sat at gp_off. | pquiet held too, so nothing lifts gp before ready rises, and biasn released last by off. |
| The model bench's deck of aaf_core alone in the slow range, the stability bench of aaf_core alone, and mismatch samples at typ of the ac, offset and op benches fell back to the transient operating point. | The sense's threshold lies on the path of the operating-point search, and small changes of xmd1 and xmd2 moved which runs failed: a pull-up of 0.5/12 um left only core_phase_margin at slow_cold without a value, 0.5/13, 0.5/15 and 0.5/16 um and xmd1 at 5 or 12 um left three to eight runs. | xmd2 at 0.5/14 um, with which one run falls back: mismatch sample 2 at typ in the ac, offset and op benches. It stays open in `signoff/pending` (op_fallback). |

## Results

From `signoff run signoff/aaf.toml`, extracted core, powerup bench (ibias 10 us after vdd, removed at 45 us and back at 60 us, input at 0.6 V and 1.6 V):

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot | slow_cold at 3.6 V | slow_hot at 3.6 V | Limit |
|---|---|---|---|---|---|---|---|---|
| supply current without ibias (mA) | 0.0626 | 0.0522 | 0.0519 | 0.0763 | 0.0965 | 0.0626 | 0.0640 | at most 0.1 |
| highest out without ibias (V) | 0.0013 | 0.0015 | 0.0037 | 0.0006 | 0.0136 | | | at most 0.1 |
| return of out to within 5 mV of the input (us) | 1.38 | 1.75 | 1.70 | 1.03 | 1.05 | | | at most 20 |
| lowest plate (V) | -0.011 | -0.010 | -0.024 | -0.014 | -0.025 | | | at least -0.3 |
| largest gate-oxide voltage (V) | 3.015 | 2.743 | 2.745 | 3.286 | 3.293 | 3.291 | 3.294 | at most 3.3 |
