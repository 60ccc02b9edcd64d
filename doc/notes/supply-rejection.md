# Supply rejection

The psrr bench (`benches/psrr.sp`) puts an AC source of 1 V on vdd, holds the input at 1.1 V DC through its 50 Ohm and reads the rejection as 20 log10 |v(vdd)/v(out)| from 1 kHz to 100 MHz at 20 points a decade, in the fast range and then in the slow range. `fast` is driven from a quiet source of its own, as in the other benches. Driving it from vdd instead moved every figure at typ by at most 0.15 dB. A sweep of 200 points a decade at typ gave a worst rejection 0.01 dB below that of the 20-point sweep.

Each run writes its curves to `psrr_fast.dat` and `psrr_slow.dat` (frequency in Hz, rejection in dB) in its run folder, for the datasheet. The project rows in `signoff/aaf.toml` hold the rejection at 1 MHz to at least 40 dB and the lowest rejection from 1 kHz to 100 MHz to at least 20 dB, in both ranges at every corner, so `signoff run` runs the bench. `make psrr` runs it alone at the five corners into `build/signoff/psrr`.

## Design

The output PMOS must see no supply ripple between gate and source. At low frequency the floating source does this, because gp sits a source-follower drop above biasp, which hangs from vdd on the replica stack. Above a few MHz the 6 pF bypass capacitor (xc3 in aaf_comp) holds gp to vdd. The compensation is one Miller branch to gn (3.4 pF with 1.5 kOhm). There is no Miller branch to gp.

The first cut tied the bypass capacitor from gp to gn and had a second Miller branch (0.4 pF with 330 Ohm) from out to gp. Both made the supply ripple appear across the PMOS gate. Tied to gn, a vss-referenced node, the capacitor held gp to gn above the loop's unity-gain frequency. The Miller branch held gp to out, which the loop keeps quiet. The price of the change is that the PMOS half leaves the output at tens of MHz, so the output impedance at 30 MHz rises (see the trade below).

## Paths

`scripts/psrr_split.py` puts every amplifier device that draws from vdd on a supply of its own and drives the AC source on one group at a time, in the psrr bench's circuit on the schematic at typ. A device whose gate is referenced to vdd goes with its reference, because the two halves of one mirror alone each give about -20 dB and cancel. "rails" is what remains on vdd, which is aaf_rails and, through vsw and vlo, the gates of aaf_range. Figures are out/vdd in dB, fast range.

Command: `python3 scripts/psrr_split.py --cells DIR`, with DIR the cells of the first cut and then `cells/`.

| Path, first cut | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 30 MHz | 50 MHz |
|---|---|---|---|---|---|---|
| whole supply | -73.8 | -54.3 | -31.8 | -15.0 | -10.0 | -9.2 |
| output stage (xm2, xm4, xm7, xm8 of aaf_output) | -74.5 | -61.0 | -32.2 | -14.9 | -9.8 | -8.9 |
| tail family (xm8, xm9, xm11 of aaf_bias) | -118.9 | -104.2 | -65.4 | -47.9 | -40.8 | -36.7 |
| quiet family (xm10, xm12, xm15, xm19) | -81.8 | -81.5 | -77.0 | -76.8 | -62.4 | -55.0 |
| cascode divider | -93.7 | -94.4 | -75.8 | -61.8 | -66.0 | -61.1 |
| rails | -79.5 | -59.5 | -42.0 | -55.6 | -45.7 | -37.7 |

| Path, this design | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 30 MHz | 50 MHz |
|---|---|---|---|---|---|---|
| whole supply | -76.8 | -57.8 | -39.4 | -41.6 | -38.4 | -35.9 |
| output stage, with xc3 | -75.4 | -71.4 | -47.5 | -40.0 | -38.1 | -36.7 |
| tail family | -119.2 | -117.7 | -64.0 | -44.6 | -40.9 | -39.2 |
| quiet family | -81.8 | -81.5 | -72.7 | -61.6 | -57.9 | -57.4 |
| cascode divider | -93.7 | -94.1 | -76.0 | -53.9 | -48.7 | -50.1 |
| rails | -79.5 | -59.5 | -42.0 | -58.1 | -42.0 | -37.1 |

The open-loop rejection was read in scratch runs of aaf_core in the stability bench's circuit (loop broken at inn by 1 GH and 1 F) with the AC source on vdd, node by node. The input-referred figure is out/vdd less the open-loop gain.

| Node, first cut (dB of vdd) | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 30 MHz |
|---|---|---|---|---|---|
| open-loop gain out/inn | 66.2 | 46.5 | 26.5 | 6.7 | -1.8 |
| out | -13.3 | -15.0 | -12.7 | -8.0 | -8.6 |
| gn | -46.2 | -33.4 | -14.3 | -6.8 | -8.3 |
| vdd - gp | -43.9 | -33.5 | -14.5 | -6.6 | -5.4 |
| vdd - biasp | -44.0 | -44.0 | -43.5 | -20.8 | -13.0 |
| biasn | -46.7 | -46.1 | -34.6 | -18.4 | -13.5 |
| tail | -53.2 | -52.6 | -41.6 | -32.3 | -30.4 |
| input-referred | -79.5 | -61.5 | -39.2 | -14.6 | -6.8 |
| input-referred, this design | -83.3 | -74.0 | -55.1 | -44.1 | -35.0 |

Above the dominant pole (2.9 kHz) the Miller capacitor makes gn follow out, so a disturbance in the output stage gives an open-loop out/vdd that is flat with frequency (about -13 dB), while the gain falls by 20 dB a decade. The rejection of the closed loop is then the loop gain plus those 13 dB. The input-referred disturbance rises by 20 dB a decade from 100 kHz, which is a capacitive current into gn. Series sources on every device terminal at gn (scratch run of the psrr circuit, typ, with xc3 already on vdd and the gp branch still present) showed it: at 1 MHz the floating source put 3.0 uA/V into gn, xm6 0.3 uA/V, and the input pair and mirror answered with 3.2 uA/V. gp moves with vdd, and the capacitance from gp to quiet nodes (the gp Miller branch to out, the gate-drain capacitance of xm2, wiring) is charged through the floating source, whose other end is gn. Removing the gp Miller branch took the open-loop input-referred disturbance at 1 MHz from -44.0 to -55.1 dB. The bodies of xm4 and xm8 on their own sources instead of vdd changed nothing (34.4 against 34.5 dB at 1 MHz).

With the amplifier mended, the rails set the rejection at 1 MHz in the fast range. In the fast range the C1 keeper is closed, so c1s follows X, and the gates of the open transmission gate (tg_pgate at vsw), the keepers and the C2 switch, which swing between vlo and vsw, couple the ripple of the rails into c1s, X, c2s and Y through their overlap and wiring capacitance. A current into X reaches out through the filter itself, so the amplifier's loop does not reject it. On the schematic the rails give -41.1 to -43.7 dB at 1 MHz over the corners (typ, slow_hot, fast_cold and fast_hot) against -45.5 to -48.9 dB from the amplifier. On the extracted core at typ (scratch copy of the psrr run with the divider's top resistor and its two top capacitors on a quiet supply) the fast range gives 48.3 dB at 1 MHz and 72.1 dB at 100 kHz, against 35.6 and 54.1 dB with the rails on vdd. With the driver of tg_pgate alone on a quiet rail, the schematic gains 2.3 dB at 1 MHz (39.4 to 41.7 dB). The extracted wiring adds 18 fF from tg_pgate to c1s and 11 fF to c2s, and 21 fF from tg_ngate to c1s.

## Results

Command: `signoff sim signoff/aaf.toml psrr --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`, on the extracted core with its fingers merged (`make pex`), at each corner's own supply. Rejection in dB.

| Range, frequency | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fast, 10 kHz | 73.7 | 73.2 | 72.6 | 74.5 | 73.4 |
| fast, 100 kHz | 54.1 | 53.6 | 53.2 | 55.0 | 54.5 |
| fast, 1 MHz | 35.6 | 36.7 | 36.3 | 35.4 | 34.9 |
| fast, 10 MHz | 37.0 | 36.3 | 38.2 | 36.2 | 38.3 |
| fast, worst from 1 kHz to 100 MHz | 33.3 | 30.9 | 34.2 | 32.4 | 34.0 |
| slow, 10 kHz | 78.1 | 77.6 | 76.6 | 78.9 | 76.7 |
| slow, 100 kHz | 60.8 | 61.7 | 60.8 | 60.9 | 59.7 |
| slow, 1 MHz | 55.3 | 56.4 | 53.7 | 56.2 | 53.6 |
| slow, 10 MHz | 41.8 | 39.8 | 42.2 | 42.0 | 46.2 |
| slow, worst from 1 kHz to 100 MHz | 33.5 | 30.6 | 34.5 | 32.2 | 35.1 |
| frequency of the worst, fast and slow (MHz) | 100, 71 | 71, 63 | 100, 100 | 100, 71 | 100, 100 |

The rows at 20 dB up to 100 MHz and at 40 dB at 1 MHz in the slow range are met at every corner. The row at 40 dB at 1 MHz in the fast range is missed at every corner by 3.3 to 5.1 dB, and the rails set it (see Paths). On the schematic the same design gives 38.1 to 40.9 dB there (`signoff sim ... --schematic`, after `make lvs-schematic`).

## Attempts on the 1 MHz row, fast range

| Attempt | Fast range at 1 MHz | Worst up to 100 MHz | Why it fell short |
|---|---|---|---|
| xc3 from gp to vdd instead of gn, gp Miller branch kept | 34.5 dB, schematic, typ | 24.9 dB | the gp branch still held gp to out, and its current through the floating source reached gn |
| as above with the gp Miller branch removed (this design) | 38.1 to 40.9 dB schematic, 34.9 to 36.7 dB extracted | 30.6 dB extracted | the rails give -41 to -44 dB on the schematic and more with the range block's wiring |
| as above with 0.15 pF from vdd to gn, which cancels the current that the floating source draws from gn | 39.6 to 42.2 dB schematic (39.6 at fast_hot), 36.5 dB extracted at typ (+0.8 dB) | 24.7 dB schematic, 24.7 dB extracted at typ | the amplifier's share was already below the rails', and the capacitor couples vdd into gn above the loop's unity-gain frequency; not kept |

A local filter on the supply of the output stage was not tried: it would need about 420 pF for 11 dB at 1 MHz and would act on the amplifier's share only.

## Trade

Without the PMOS at tens of MHz the output impedance of the follower at 30 MHz (stability bench, extracted) is 110.7 to 202.4 Ohm over the corners, above the 150 Ohm of the amplifier budget at typ and the hot corners. The attenuation at 30 MHz in the fast range is 43.0 dB at fast_hot (45.7 dB before), the phase margin 66.3 deg at fast_hot and 73.9 to 82.8 deg elsewhere, and the unity-gain frequency 16.2 to 29.9 MHz.

A run of the psrr bench takes under 2 s of CPU per corner.
