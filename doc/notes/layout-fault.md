# Planted layout fault

The planted layout fault draws both nulling resistors of aaf_comp 0.5 um wide instead of 1 um (`tests/faults/nulling_resistor_width.patch`), so each has twice its value. On the extracted core core_phase_margin falls from 82.3, 86.8, 84.3, 78.4 and 74.8 deg (typ, slow_cold, slow_hot, fast_cold, fast_hot) to 58.0, 47.2, 69.3, 51.4 and 72.8 deg, and the row fails at slow_cold and fast_cold (`signoff run signoff/aaf_core.toml`, which runs the fault). LVS reports the two widths as well, so the fault is not one that only a bench can catch.

## A slip that LVS lets through

Signoff's LVS compares the width and length of every rppd and every transistor, and the well or substrate tie of every transistor. Drawn changes that it does not see are parasitic capacitance and junction areas. Each slip below was built with `make layout lvs-schematic` and checked with `signoff run signoff/aaf_core.toml --only drc,lvs` on a scratch copy.

| Slip | LVS | Effect on the closest row |
|---|---|---|
| input pair's n-well on vdd instead of the tail | fails (pair body on vdd) | not simulated |
| n-well of xmk1p on vsw instead of x | fails (body of xmk1p) | not simulated |
| end dummies of the input pair tied to the tail | fails (27 PMOS against 26) | not simulated |
| nulling resistor xr1 drawn 11 um long | fails (L of xr1) | not simulated |
| C1 transmission gate with c1s on the outer stripes | passes | ratio 9.878 to 9.859 at fast_hot, against at least 9.7 |

The most sensitive short row is `ratio` at fast_hot, 1.8% above its limit. Added capacitance on a scratch copy of the filter (`signoff sim signoff/aaf.toml ac --corner fast_hot --samples 0`) shows that it fails with about 75 fF on c2s or Y, 110 fF on X or 150 fF from c1s to vss. The wiring of the drawn core puts 21 fF on X, 47 fF on c2s, 59 fF on inp and 65 fF on c1s. Magic's deck for this kit gives metal 7 to 35 aF/um2, so a slip of that size needs thousands of square micrometres of misplaced metal, and 1 pF between amplifier nodes costs the phase margin at most 18 deg, which still meets 55 deg. No slip of realistic size was found that LVS lets through and a short bench catches, and the item stays in `signoff/pending`.
