# Run time of the function bench

The first function bench limited the transient step to 2 ns over the whole run, so that every 30 MHz period held enough points for the tone measurement. At typ it took 185 s on one thread, against a budget of 120 s, and most of the points fell in the slow range and the quiet stretches where no 30 MHz tone is present.

Looser step limits alone (5 ns and 10 ns) left gaps of 4 to 7 ns in the 30 MHz windows, which the tone measurement rejects. The bench now sets `trtol=0.1` with a 20 ns step limit. The truncation-error control then puts more than ten points in each 30 MHz period where that tone is present and takes long steps elsewhere. At typ the run takes 76 s, and the window gains agree with the 2 ns run within 0.01 dB in the fast range and 0.2 dB in the slow range.

## On the extracted core

Magic extracts every finger and every dummy of the drawn core as a device of its own, 391 transistors and 54 other devices, and one function run on that netlist took over 10 minutes of CPU. `make pex` now merges the fingers that share all four terminals and their length into one device with the summed width, finger count and junction areas (`layout/merge_fingers.py`, 78 transistors), and `signoff/aaf.toml` simulates that netlist through its `extracted` key. signoff checks it against the schematic before each run. At typ the ac bench gives fc_fast 996.02 kHz on both netlists, and one function run now takes about 3.5 minutes of CPU (`signoff sim signoff/aaf.toml function --corner typ --samples 0`, 415 s of CPU for the runs at 3.3 and 3.6 V). The 816 wiring capacitors and the inner nodes of the resistor segments remain, and the run is still over its budget of 120 s, which stays open in `signoff/pending`.

## Truncation bound and tone onsets

With `trtol=0.1` the fast windows held about 58 points in each 30 MHz period, and the two 20 us stretches with that tone took 70,000 of the run's 117,000 points. The bench now sets `trtol=1`, which leaves about 26 points a period and a largest gap of 2.4 ns in the window from 40 to 50 us at typ (the tone measurement accepts up to 3.3 ns). The fast-range tones start 5 us before their window instead of 10 us, which is still 22 time constants of the 1 MHz section, and the slow-range tones start at 180 us instead of 100 us, 9 time constants of the 100 kHz section before their window. The run has 58,000 to 62,000 points.

The figures moved little. At typ alias_rejection_db went from 49.259 to 49.223 dB, and at fast_hot from 45.724 to 45.719 dB. The slow window reads 58.95 dB instead of 58.77 dB, against 58.71 dB at 3 MHz in the ac bench, and it is never the worst window. With every change in, one run takes 102 s of CPU at typ, 162 s at slow_cold and 171 s at fast_cold (`signoff sim signoff/aaf.toml function --corner CORNER --samples 0`, user time divided by the two runs that the command makes at each corner, at 3.3 or 3.0 V and at 3.6 V). fast_hot took 135 s with `trtol=1` and the slow-range onset alone. The cold corner needs about 1.8 times the CPU of typ for the same number of points, so the budget of 120 s is met at typ and still missed at the cold corners.
