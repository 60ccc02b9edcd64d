# Charge of the stacked C2 switch pushed c2s below vss

## What failed

After the change to a stacked C2 switch (two NMOS of 68 um), opening it pulled c2s to -0.11 V and Y down by 0.12 V, against 0.1 V allowed below vss. Closing the keeper before the switch opened, to hold c2s, made it worse at fast_hot: for the length of a slow gate edge Y was shorted to vss through the keeper and the switch and fell by 0.34 V. Delaying the keeper instead left c2s floating while Y fell with the signal, and c2s reached -0.13 V in a change at 100 kHz.

## Cause

Once the switch is open, the bank and c2s hang on the 4 pF of the base capacitor at Y, so about 0.5 pC of channel charge moves them together by more than 0.1 V. With a slow input change of 1 Vpp at 100 kHz, Y falls at up to 3 V/us as soon as the bank is released, and c2s falls with it until the keeper conducts.

## Fix

The device on the c2s side opens first with a slow edge of about 40 ns (xmn8, L = 4 um), while the device on the vss side still holds c2_mid, so its channel charge leaves through vss. The vss-side device opens only after the c2s-side gate has fallen to about one threshold (xmn3, xmp3, xmn10, xmp10), and the keeper closes at the same moment (xmn11). The opening kick on Y is now 10 to 17 mV at the five corners, and c2s stays above -32 mV in the worst change at 100 kHz.
