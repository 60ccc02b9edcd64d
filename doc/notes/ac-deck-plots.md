# Figures lost between analyses in one deck

The first ac and stability decks ran both analyses and then printed every figure at the end. ngspice keeps `let` vectors and measures in the plot of the analysis that made them, and each new `ac` opens a new plot, so the fast-range figures and the phase margin were no longer found, and the ratio line failed.

Each deck now prints a range's figures straight after its own analysis, and carries fc_fast_hz into the slow-range plot through a shell variable (`set fc_fast = $&fc_fast_hz`).
