# Quiet range change

## Design

A change from fast to slow must charge the C2 bank (36 pF) from Y's level to the full input level, and that charge can only come from the input through R1 and R2. The integral of (in - Y) over the change is therefore (R1 + R2) C_bank V_in whatever the switch does. aaf_range spreads that charge over a fixed time with a constant current, so that Y and out sag by a flat step instead of following c2s down:

1. xmc2a closes at once, the C2 keeper opens about 12 ns later, and a current sink (xmss, 2.5 uA, mirrored from the ibias diode of aaf_bias through the port `ibias`) pulls c2_mid and c2s down. Y and out then sit below the input by the sink current times R1 + R2, about 0.14 V at typ and 0.18 V at slow_hot.
2. A timer starts at the same edge. A mirror of 1/160 of ibias (xmts, w 0.5 um, l 16 um, about 60 nA) discharges a 0.85 pF MIM capacitor (xctm) from vsw. While xmc2a is open the timer is held at vsw by xmtr, and the drains of both mirrors are cut off by xmse and xmte, so nothing flows at rest. The mirrors' gates stay on the ibias diode, so a change injects no charge into ibias, and the snap of c2_mid when xmc2b closes reaches the mirror of the bank only through xmse.
3. When the timer crosses the trip point of a weak inverter (xmn14, xmp14), `done` snaps high through a weak feedback device (xmp17), and xmc2b and the transmission gate close together. By then the bank has charged, so neither moves Y by more than a few tens of millivolts.

The transmission gate waits for the timer as well. While the bank charges, c2s is driven by a current source, so Y sees only the 4 pF of C2 base. With the C1 bank already connected, C1 would be 80 pF against 4 pF, a Q of about 2.2, and the current step at Y would overshoot by about half. With C1 base alone the filter keeps the Q of the fast range during the charge.

Both the bank and the timer are MIM capacitors discharged by mirrors of ibias, so their times track over the capacitor corners. The timer swings from vsw to a trip point near the middle of the rail, so its time grows with vdd, and the corners that pair 3.0 V with high capacitance and 3.6 V with low capacitance leave it nearly constant. The timer is set a little shorter than the bank's charge at 1.6 V at slow_hot, because closing xmc2b while the sink is leaving saturation replaces its slow tail with the filter's own settling.

The change back to fast keeps its order: xmc2a opens first and slowly, then the timer is reset, and only then xmc2b opens and the transmission gate opens.

### Alternatives

A gate ramp on a single switch gives a current that depends on the threshold and the body effect of xmc2a, so its shape moves over the corners and with the input level. A series resistor bypassed once the bank has charged gives an exponential current, which is large at the start and small at the end. For the same excursion it takes about twice as long, which leaves no room in 40 us at slow_hot. A constant current is the shortest profile for a given excursion, and a mirror of ibias gives it without a new reference.

## Ready

The port `ready` comes from the amplifier's bias block and is high (about 0.9 of vdd) while ibias flows. The first stage of the receiver is a NAND of rx and ready, so with ready low the block sits in the slow-range configuration whatever `fast` says. The timer cannot run without ibias, so xmtd, driven by an inverter of ready, pulls it low. In that state the transmission gate is closed, c2s is tied to vss through both switches, both keepers are open, and every node of the block sits at a rail or at the signal. aaf_core ties ready to vsw until the bias block provides it.

## Results

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| change_excursion_v (V) | 0.1520 | 0.1689 | 0.1676 | 0.1386 | 0.1376 |
| change_settle_us (us) | 32.35 | 35.81 | 35.15 | 33.71 | 28.91 |
| to_fast_excursion_v (V) | 0.0872 | 0.0754 | 0.0604 | 0.1198 | 0.1088 |
| to_fast_settle_us (us) | 0.79 | 0.97 | 1.22 | 0.91 | 1.00 |

Command: `signoff sim signoff/aaf.toml change --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`, on the extracted core with its fingers merged (`make pex`). The rows hold change_excursion_v at or below 0.25 V and change_settle_us at or below 40 us at every corner. The worst excursion and the longest settling are both in the change to slow, with the input at 1.6 V for the settling. Before the change, the same bench on the schematic at typ gave an excursion of 0.975 V at 1.1 V and 1.425 V at 1.6 V (`make bench-change`, then `python3 -m aafmeas.change --dir build/bench-change`).

The change back to fast moves out by at most 0.12 V for about 1 us. That kick comes from the keeper discharging the bank across its own plates, which draws the charge of c2s's capacitance to substrate and out from Y.

## Bench

`benches/change.sp` powers up in the fast range with the input at 1.1 V, then changes to slow and back at 1.1, 0.6 and 1.6 V. The input level steps in the fast range between the pairs. Each change to slow has a 50 us window and each change to fast a 15 us window. `aafmeas.change` takes the largest |out - in| in each window and the time after which out stays within 5 mV of its mean over the last 5% of the window. A window fails if out is still outside that band at its end, or if the slope of its tail would carry out more than 5 mV over the window. The deck takes the function deck's trtol=1, because with the default the timestep collapsed at ibias when the timer ran out, at typ, slow_cold and fast_hot on the extracted core.

The function bench's window for the change to slow runs from 55 to 150 us, where the slow-range tones start at 180 us. With the old window of 45 us, out settled 39.9 us after the change at slow_cold and 3.6 V, too close to the end of the window for its tail to be judged.
