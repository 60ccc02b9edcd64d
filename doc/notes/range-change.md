# Quiet range change

## Status

Open. The range block keeps the switch timing of the first layout, so a change from fast to slow still pulls out down by 1.40 to 1.45 V for a DC input (`change_excursion`, against at most 0.25 V), while out settles within 9.3 to 14.2 us (`change_settle`, against at most 40 us). Both figures come from `signoff run signoff/aaf.toml` on the extracted core. The design below met both rows at the five corners but broke the DC operating point at the cold corners, and it is not in the cells. The excursion row stands in `signoff/pending`.

## Bench

`benches/change.sp` powers up in the fast range with the input at 1.1 V, then changes to slow and back at 1.1, 0.6 and 1.6 V. The input level steps in the fast range between the pairs. Each change to slow has a 50 us window and each change to fast a 15 us window. `aafmeas.change` takes the largest |out - in| in each window and the time after which out stays within 5 mV of its mean over the last 5% of the window. A window fails if out is still outside that band at its end, or if the slope of its tail would carry out more than 5 mV over the window. The deck takes the function deck's trtol=1.

## Design that was built and set aside

A change from fast to slow must charge the C2 bank (36 pF) from Y's level to the full input level, and that charge can only come from the input through R1 and R2, so the integral of (in - Y) over the change is (R1 + R2) C_bank V_in whatever the switch does. The design spread that charge over a fixed time with a constant current:

1. xmc2a closed at once, the C2 keeper opened about 12 ns later, and a current sink of 2.5 uA mirrored from the ibias diode pulled c2_mid and c2s down. Y and out then sat below the input by the sink current times R1 + R2, about 0.14 V at typ and 0.18 V at slow_hot.
2. A timer started at the same edge: a mirror of 1/160 of ibias (about 60 nA) discharged a 0.85 pF MIM capacitor from vsw. Both the timer and the bank are MIM capacitors discharged by mirrors of ibias, so their times tracked over the capacitor corners.
3. When the timer crossed the trip point of a weak inverter, `done` snapped high through a weak feedback PMOS, and xmc2b and the transmission gate closed together. The transmission gate waited too, because with the C1 bank connected during the charge C1 would be 80 pF against 4 pF of C2, a Q of about 2.2.

A gate ramp on a single switch was not taken, because its current depends on the threshold and the body effect of xmc2a. A series resistor bypassed once the bank has charged gives an exponential current, which for the same excursion takes about twice as long and leaves no room in 40 us at slow_hot.

On the extracted core, with ready tied to vsw, the change rows were met at every corner (`signoff sim signoff/aaf.toml change --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`):

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| change_excursion_v (V) | 0.1520 | 0.1689 | 0.1676 | 0.1386 | 0.1376 |
| change_settle_us (us) | 32.35 | 35.81 | 35.15 | 33.71 | 28.91 |

Before any change, the same bench on the schematic at typ gave an excursion of 0.975 V at 1.1 V and 1.425 V at 1.6 V (`make bench-change`, then `python3 -m aafmeas.change --dir build/bench-change`).

## Failures on the way

| What was seen | Cause | Fix tried |
|---|---|---|
| With a 2.6 pF timer and plain inverters after it, out settled 40.2 us after the change at typ with the input at 1.6 V, and vsw fell from 2.86 V to 2.34 V while the timer ramped through the first inverter. | The timer ran long after the bank had charged, and a ramp of about 0.05 V/us left the inverters between the rails for microseconds. | 1.7 pF, and a weak feedback PMOS that turns the trip into a snap. |
| xmc2h saw 3.318 V from gate to drain 77 ns after the change back to fast at typ and 3.6 V. | The timer's reset drew about 5 pC from vsw within 30 ns, and vsw fell by 0.3 V while the weakly driven c2a_low stayed high. | Half the current and half the capacitance, and a reset PMOS that spreads the charge over about 100 ns. |
| xmn14 saw 3.49 V and xmc2h 3.47 V at 3.6 V on the extracted core. | Long tracks of `done` and `busy` in the range block's channel coupled 13 to 15 fF onto weakly driven nets. | The trip devices moved to the ends of the NMOS and PMOS lines, so `done` and `busy` stay short. |
| LVS of the range block did not match. | The delay resistor of the C2 keeper was drawn to c2_gate while the circuit put it on `closing`. | The layout's column named after `closing`. |
| aaf_core alone in the stability bench of `signoff/aaf_core.toml` fell back to the transient operating point at slow_cold and fast_cold and landed on out = 3.0 V with both output gates near 0 V, so core_phase_margin gave no value. With the bias-absent sense driving ready, the whole filter's op bench fell back at slow_cold and fast_cold as well, and in the slow range it landed 37 mV from its power-up. | The operating-point search of the rails and their logic, which already failed in a few mismatch samples (`doc/notes/rails-operating-point.md`), failed whenever the logic chain grew. Removing any single device of the timer or the sink did not mend it, and neither did removing the four timer devices once ready came from the bias block. | None found. The cells keep the first layout's switch timing. |
