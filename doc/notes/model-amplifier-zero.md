# Phase margin of a two-pole amplifier model

## Failure

The first model of the amplifier had a dc gain, two poles and an output resistance in series, with the poles to be solved from the unity-gain frequency and phase margin of the loaded loop at typ (24.2 MHz, 82.4 deg). No pair of poles met both. The best one left the margin at 69 deg, with the second pole at infinity.

## Cause

The open-loop output resistance of aaf_core above the dominant pole is about 115 to 125 Ohm up to 30 MHz. Into the 23.2 pF of the load and shield it makes a pole near 55 MHz, which alone costs 24 deg at the unity-gain frequency. The measured margin is larger than 90 deg less this, so the amplifier's own gain has less than 90 deg of lag there. With the load taken out, its phase is -81.6 deg at 10 MHz and -70.8 deg near 30 MHz. That lead is the left-half-plane zero that the nulling resistors of aaf_comp place.

## Fix

The gain of the model carries a zero beside its second pole, A(s) = a0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)), and the output resistance falls from rout_dc to rout_hf at the dominant pole. fp1, fz, fp2 and rout_hf are fitted together to the unity-gain frequency and phase margin, held within 1% and 0.5 deg, and to the output impedance at 1, 10, 30 and 100 MHz. The fitted zero lies at 23 to 37 MHz and the second pole at 48 to 69 MHz over the corners (`doc/notes/model.md`).
