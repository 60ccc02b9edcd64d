# DRC of the first range and rails layout

## Failure

The first aaf_core with the range block and the rails failed MIM.g on the hold capacitors xctop and xcbot, M2.d on the contacts of the five 0.5 um wide logic devices and on both heads of xrdl, and V2.c1 where the out, c1s and c2s trunks meet the Metal2 straps of the switches (52 errors in all).

## Cause

A single MIM may hold at most 5625 um2, and xctop (87.56 um square) and xcbot (101.1 um square) are larger. A contact pad that fits inside a 0.5 um diffusion, or on a rotated 0.5 um resistor head, leaves less Metal2 than the minimum area of 0.144 um2. The trunks are wider than the straps of their own net, so the Via2 array filled over the whole trunk width and some cuts fell outside the strap.

## Fix

xctop and xcbot are drawn as two parallel halves, each of the full length and half the width, so the merged device has the width and length of the circuit. The pads of narrow devices hang 0.5 um down below the diffusion, and the resistor heads carry Metal2 and Metal3 0.1 um past the head on each side. Via2 is placed only over the overlap of a trunk and a strap. The rails and the range block, and the top cell, now report no DRC error.
