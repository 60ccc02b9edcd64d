# LVS of the range block after the timer

## Failure

The first layout of the range block with the timer did not match: the delay resistor of the C2 keeper (xrdl) was drawn to c2_gate, while the schematic has it on `closing`, and netgen could not pair closing, c2_gate and ready_n.

## Cause

layout/range.py took the resistor's left head to the channel track of c2_gate by name. The resistor now hangs on `closing`, the inverted c2a_low, because c2_gate rises only when the timer runs out.

## Fix

The column that carries the resistor's head to the channel is named after `closing`. `make pex` then matched, and DRC stayed at zero errors (`make drc`).
