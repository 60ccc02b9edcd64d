# Bias-absent state

## Design

While no current flows into ibias the filter is powered down. aaf_bias senses the pin with xmd1, a copy of the pin's diode with twice its w/l, against xmd2, a weak pull-up of about 1 uA from cas_n. With ibias present xmd1 holds idle near vss. Once the pin current falls below about 5% of its 10 uA, idle rises to cas_n (0.9 vdd), and two inverters on the cascode divider make ready (cas_n while biased, vss without bias) and off (its complement). The sense is a chain without feedback except xmd5, which empties the pin once idle is high. xmd5 is a 0.5/20 um NMOS of at most 7.3 uA (fast_cold), so 10 uA into the pin always wins over it, and the filter has one operating point with ibias present and one without.

The holds, in the order in which they close when ibias goes:

| Signal | Device | Holds | Why |
|---|---|---|---|
| idle | xmh4 | biasn at vss | the floating source's NMOS (xm3) off before gn falls |
| ready low | xmh2, xmh5, xmh6 | gp, biasp and pbias at gp_off | output PMOS, floating source PMOS and tail off |
| off | xmh1, xmh3 | gn and out at vss | output NMOS off, out held low against the output PMOS's leakage |

ibias returning releases them in the same order. gp_off is a tap at 0.91 of vdd in the first unit of the cascode divider (xrc1a, xrc1b), and the holds reach it through xrh, one more 40 kOhm unit, which limits what they draw from the divider while they close. The range block takes ready too, and without it sits in its slow-range configuration with both keepers open, so the transmission gate's junction to out is never forward-biased.

## Why gp sits at 0.91 of vdd

gp must keep the output PMOS within 3.3 V from gate to drain at 3.6 V with out at 0 V, so gp_off can be at most 0.917 of vdd. A PMOS of 887 um at fast_hot still leaks at that gate voltage: 15 uA at 3.30 V, 43 uA at 3.24 V (0.9 vdd) and 2.4 uA at 3.40 V, from a DC sweep of the output device alone at 3.6 V. With gp_off at 0.9076 of vdd (3.267 V) the powerup bench on the schematic drew 102.4 uA at fast_hot, and at 0.91 of vdd (3.276 V) 96.8 uA, with 3.292 V at most from gate to drain at 3.6 V. The window is about 30 mV wide at fast_hot, and 0.91 of vdd leaves 8 mV of oxide and 3 uA of current. The output NMOS cannot take the leakage with its gate at vss, so xmh3 shorts out to vss, which keeps out near 0 V without the load.

## Failures on the way

Each was seen in the powerup bench on the schematic (`benches/powerup.sp` under plain ngspice with each corner's libraries, `method=gear reltol=1e-4` as in `signoff/aaf.toml`).

| What was seen | Cause | Fix |
|---|---|---|
| After ibias was removed out went to vdd and the filter drew 0.8 to 1.7 mA. | gn was pulled to vss while biasn still sat at about 1.2 V, so the floating source's NMOS pulled gp down through 0.3 V, and the hold from the divider could not lift it. The pin's diode took tens of us to discharge its 2 pF, so every mirror kept a residual current. | biasn held at vss, biasp and pbias held at gp_off, xmd5 empties the pin. |
| xm11 saw 3.45 V from gate to drain during the power-up ramp. | biasn was now held at vss while pbias floated to vdd. | pbias held at gp_off (xmh6). |
| xm19 saw 3.36 to 3.45 V from gate to well at the removal of ibias. | The two inverters sat in their switching region while idle rose and drew tens of uA from cas_n, and the holds charged their nodes from the divider, so cas_p dipped by about 0.2 V. | Long inverters (0.5/4 um NMOS), xrh between gp_off and the holds, the sense tripping at 5% instead of 20% of ibias, and cas_p raised from 0.10 to 0.12 of vdd for margin. |
| xm4 saw 3.43 to 3.51 V from gate to drain when ibias returned. | ready rose with a fast edge, which the long gates of the first holds coupled into biasp above gp_off while gn was still held at vss. | Short holds on biasp and pbias, and the floating source's NMOS released first. |
| With ibias absent out sat at 0.14 to 0.32 V at fast_hot, and the filter drew 115 uA. | The output PMOS leaked into the load, and in the fast range the closed C1 keeper held c1s at the input's level, forward-biasing the transmission gate's junction to out. | xmh3 on out, and the range block's slow-range configuration with open keepers while ready is low. |

## Results

Results on the extracted core come from `signoff sim signoff/aaf.toml powerup` and stand in the README and the datasheet.
