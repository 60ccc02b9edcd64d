# Planted layout fault

The planted layout fault draws the nulling resistor of aaf_comp (xr1) 0.5 um wide instead of 1 um (`tests/faults/nulling_resistor_width.patch`), so it has twice its value. With the first cut's compensation, which had a second nulling resistor on a Miller branch to gp, the same slip on both resistors took core_phase_margin from 82.3, 86.8, 84.3, 78.4 and 74.8 deg (typ, slow_cold, slow_hot, fast_cold, fast_hot) to 58.0, 47.2, 69.3, 51.4 and 72.8 deg, and the row failed at slow_cold and fast_cold.

Since the Miller branch to gp was removed for supply rejection (`doc/notes/supply-rejection.md`), the slip no longer hurts the amplifier. The extracted core reads 75.4, 82.7, 75.3, 73.7 and 66.2 deg, and with the fault 73.4, 63.9, 80.4, 66.9 and 75.0 deg, so core_phase_margin still passes and the fault run of `signoff run signoff/aaf_core.toml` fails. A doubled xr1 moves the zero of the Miller branch to about half its frequency, which costs 19 deg at slow_cold and adds phase at the hot corners. The slip of the other direction does fail the row: xr1 drawn 10 um wide (150 Ohm) gives 52.9, 56.3, 53.9, 51.3 and 48.8 deg on the extracted core (`signoff sim signoff/aaf_core.toml stability --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0` on a copy of layout/ota.py with w="10u"). LVS reports either width.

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
