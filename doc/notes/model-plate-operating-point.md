# Operating point of aaf_core with floating plates

## Failure

The model bench measured the keepers on a copy of aaf_core whose plates c1s and c2s hung on their keepers alone, with a test current of zero at DC into each. At slow_cold in the fast range, dynamic and true gmin stepping and source stepping all failed on that deck, and ngspice reached the operating point only through its transient fallback. The bench treats such a run as failed, so the model rows had no value at slow_cold.

## Cause

With both plates on the keepers alone and x and inp held by sources, only the keepers' channels define c1s and c2s at DC. The solver reported singular matrices on nodes of the aaf_rails divider before each stepping method gave up. The ac bench of the filter converges at slow_cold, where the same plates also hang on the banks.

## Fix

In the fast range the plates are now driven by voltage sources at the DC level of x and inp (1.1 V), with 1 V of AC on each, and the keepers are read from the source currents at 10 Hz. The keeper then carries no DC current, as in the filter, and the operating point converged directly at all five corners. In the slow range the test current into each plate stays, because the switches define the plates there.
