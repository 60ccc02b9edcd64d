# Timestep too small at ibias during power-up

## What failed

Power-up transients stopped with "timestep too small, trouble with node ibias" when vdd passed about 1.2 V, in the op bench at 8 of 95 runs and in the supply bench at fast_cold at the change to slow.

## Cause

The failures moved from sample to sample with any small change of the circuit or bench (a series resistor on the ideal current source, a load on fast), and went away with reltol=1e-4 or with the trapezoidal method. This is the kit's known behaviour with gear integration, not a state of the circuit.

## Fix

Every configuration runs with reltol=1e-4, which the tool notes of this machine give for this failure. The ibias pin carries 2 pF in every bench, for the pin and the outside source. The op bench ramps vdd over 50 us. With these the count of `make op-count` has no failed run.
