# Run time of the function bench

The first function bench limited the transient step to 2 ns over the whole run, so that every 30 MHz period held enough points for the tone measurement. At typ it took 185 s on one thread, against a budget of 120 s, and most of the points fell in the slow range and the quiet stretches where no 30 MHz tone is present.

Looser step limits alone (5 ns and 10 ns) left gaps of 4 to 7 ns in the 30 MHz windows, which the tone measurement rejects. The bench now sets `trtol=0.1` with a 20 ns step limit. The truncation-error control then puts more than ten points in each 30 MHz period where that tone is present and takes long steps elsewhere. At typ the run takes 76 s, and the window gains agree with the 2 ns run within 0.01 dB in the fast range and 0.2 dB in the slow range.
