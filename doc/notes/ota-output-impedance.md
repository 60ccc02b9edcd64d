# Output impedance at 30 MHz

## Failure

With a single Miller branch (1.73 pF and 1.5 kOhm to gn) the follower had 62.6 degrees of phase margin at typ, but its output impedance at 30 MHz, measured by injecting current into out with the load attached, was 249 Ohm at typ and 306 Ohm at fast_hot, against 150 Ohm.

## Cause

The first stage drives gn only. gp reaches the output pmos through the floating source, whose small-signal conductance (about 0.13 mS) and the pmos gate capacitance put a pole near 15 to 30 MHz, so at 30 MHz the pmos half barely answered the output. Even with a second Miller branch to gp, a probe of gp/out at 30 MHz read only 0.36 with 39 degrees of lag, because that branch and the path through the floating source partly cancelled. In the first cut the effective output conductance was about 60 % of gm of the two output devices, and the inductive closed-loop impedance resonated with the 23 pF load.

## Fix

The compensation now has a Miller branch to each gate (3.4 pF with 1.5 kOhm to gn, 0.4 pF with 330 Ohm to gp) and a 6 pF capacitor across the floating source, which ties gp to gn above a few MHz. The output devices run at gm/ID 12 with 98 replica fingers (about 520 uA at typ), and the larger Miller capacitance is paid for by an 80 uA tail. The impedance at 30 MHz with the load attached is now 82 to 142 Ohm over the corners, and 68 to 114 Ohm with the load admittance removed.

Note that this figure has little margin at the hot corners. A hand run with 100 fF added to each of gn, gp and the tail, 50 fF to zn, zp, inp and inn, and 200 fF to out raised it to 152 Ohm at fast_hot, so the wire capacitance of these nets must be kept small in the layout.

## Supply rejection

The Miller branch to gp and the capacitor across the floating source were later replaced by the same capacitor from gp to vdd, with no Miller branch to gp, because both put the supply ripple across the gate of the output PMOS (`doc/notes/supply-rejection.md`). The PMOS then drops out of the output above a few MHz, and the impedance at 30 MHz is 110.7 to 202.4 Ohm over the corners on the extracted core with the load attached (stability bench), above the 150 Ohm budget at typ and the hot corners. That trade is accepted while the attenuation at 30 MHz keeps 38 dB (43.0 dB at fast_hot) and the phase margin 60 deg (66.3 deg at fast_hot).
