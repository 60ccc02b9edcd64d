# Keeper capacitance at Y

## What failed

A C2 keeper made of two NMOS in series, 11 um each, was needed to stay under 5 kOhm at inp = 1.7 V at slow_hot, where the body effect leaves about 0.2 V of overdrive. It put 102 fF to AC ground at Y in the fast range, twice the 50 fF share of this block.

## Cause

An NMOS that is on carries its whole gate capacitance to its gate, which is an AC ground, and a series pair must be four times the area of one device for the same resistance.

## Fix

A PMOS (xmkp, 3 um) with its well on inp carries the upper part of the range without body effect, and the NMOS pair (xmka, xmkb) shrinks to 2 um each for the lower part. The keeper is at most 3.9 kOhm at slow_hot and at most 4.7 kOhm at every crossing, and Y sees 49.6 fF at typ. The well of xmkp adds an estimated 5 to 10 fF at Y that the device model does not contain.
