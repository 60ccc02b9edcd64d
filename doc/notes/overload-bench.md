# Overload bench

The overload bench (`benches/overload.sp`) runs the whole filter at 3.6 V with the input driven to the rails. It powers up in the fast range with the input at 1.1 V and then runs the sequence below. Every input step and every edge of `fast` takes 10 ns, and the steps that cross a range change coincide with the edge of `fast`.

| Time (us) | Range | Input | Recovery window |
|---|---|---|---|
| 20 | fast | 1.1 V to vdd | |
| 25 | to slow | held at vdd | to_slow_held_high, 60 us |
| 85 | to fast | vdd to 0 V | to_fast_falling, 10 us |
| 95 | fast | 0 V to 1.1 V | return_low_fast, 10 us |
| 105 | fast | 1.1 V to 0 V | |
| 110 | to slow | 0 V to vdd | to_slow_rising, 60 us |
| 170 | slow | vdd to 1.1 V | return_high_slow, 30 us |
| 200 | slow | 1.1 V to 0 V | |
| 220 | to fast | 0 V to vdd | to_fast_rising, 50 us |
| 270 | fast | vdd to 1.1 V | return_high_fast, 10 us |
| 280 | fast | 1.1 V to vdd | |
| 285 | to slow | vdd to 0 V | to_slow_falling, 30 us |
| 315 | slow | 0 V to 1.1 V | return_low_slow, 30 us |

The input is thus held at each rail in each range, and both range changes are crossed by a step in each direction. The change to slow with the input held at vdd is the case in which the C2 switch pulls c2s from vdd to vss and kicks Y down by nine tenths of that.

plate_min_v is the lowest c1s or c2s, and gate_max_v the largest gate-oxide voltage over every device of aaf_core (`aafmeas.gates`). recovery_us is the longest time, over the windows of the table, for out to come within 5 mV of its final value (`aafmeas.overload`). The final value is the mean of the last 5% of the window, and a window fails unless out lies within the tolerance there and its slope there would move it by no more than the tolerance over the whole window.

## Results

Command: `signoff sim signoff/aaf.toml overload --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2`, on the extracted core with its fingers merged (`make pex`), at vdd = 3.6 V, which the rows set. signoff run judges slow_cold, slow_hot, fast_cold and fast_hot only.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| plate_min_v (V) | -0.220 | -0.285 | -0.188 | -0.216 | -0.114 |
| lowest c2s (V) | -0.055 | -0.057 | -0.066 | -0.045 | -0.048 |
| gate_max_v (V) | 3.328 | 3.385 | 3.361 | 3.320 | 3.396 |
| device of gate_max_v | xmk1, gate to source | xmtp, gate to drain | xmk1, gate to source | xmk1, gate to source | xmk1, gate to source |
| recovery_us | 15.9 | 14.9 | 28.4 | 9.9 | 15.0 |
| window of recovery_us | to_slow_rising | return_high_slow | to_slow_rising | return_high_slow | to_slow_held_high |
| highest X (V) | 3.689 | 3.628 | 3.722 | 3.681 | 3.757 |
| CPU of the ngspice run (s) | 17.3 | 33 to 38 | 15.5 | 30.5 | 16.2 |

The lowest plate voltage is always c1s at the change to fast with the input falling from vdd to 0 V (85.4 to 85.6 us). In the slow range c1s sits at out, which clips 0.1 to 0.5 V below the input, so the C1 bank holds that difference. When the transmission gate opens, X falls with the input faster than the C1 keeper (at most 34 kOhm across 72 pF) can discharge the bank, and c1s goes below vss by up to about half of the held difference. At slow_cold, where out clips lowest (3.07 V), this leaves 15 mV to the -0.3 V of the row.

The largest gate-oxide voltage is in the C1 keeper xmk1 after the change to slow with the input rising to vdd. X then overshoots vdd by 0.03 to 0.16 V while the keeper's gate sits at vlo (0.36 V). At slow_cold it is the PMOS of the transmission gate, whose gate goes to vsw while c1s falls below vss. Every corner stays under the supply, which is the absolute maximum that the row holds, but above the 3.3 V that the thick-oxide devices are rated for in normal use.

The fast-range recoveries after a return from a rail take 1.2 to 2.1 us and the slow-range ones 9 to 15 us. The long ones end with the input at vdd, where out creeps towards its clipping level (below).

A bench run takes 15 to 38 s of CPU, against the 10 s that the plan gives benches other than function and thd. No transient of the whole filter over the nine windows fits in 10 s.

## Out creeps at its upper clipping level

A first sequence used windows of 10 us in the fast range and 35 us in the slow range. With the input at vdd at slow_hot, out was still rising at about 2 mV/us at the end of a 10 us window and 0.4 mV/us at the end of a 35 us window, while the last 5% of each window stayed within 5 mV of its own mean. The settling measurement of the function bench takes that mean as the final value, so it reported 8.5 us where out was in fact about 24 mV from where it ended in a longer run. The creep has a time constant of 7 to 9 us at slow_hot and is smaller at typ and at the cold corners. The time constants of the filter network in the fast range are below 0.3 us, so the creep is taken to be the amplifier's, with its input pair at the top of its common-mode range and its output clipped.

The windows that end with the input at vdd are now 50 us (fast range) and 60 us (slow range) long, and `aafmeas.overload` fails a window whose tail slope would carry out more than the tolerance over the window's length. The largest such drift in the runs above is 1.7 mV (slow_hot).

## Ringing of keep2_mid when the deck runs alone

`make bench-overload` first gave gate_max_v 5.36 V at typ, on xmkb from gate to source. keep2_mid, between the C2 keeper devices xmka and xmkb, floats in the slow range once inp rises above vsw, and with ngspice's default trapezoidal method it rang to 5.35 V for one time point, while the neighbouring keeper nets alternated by 5 mV from point to point. The deck now sets `method=gear reltol=1e-4` itself, as `signoff/aaf.toml` does for every run, and the run alone then gives gate_max_v 3.327 V on xmk1 (extracted core: 3.328 V) and plate_min_v -0.221 V (extracted: -0.220 V). Its gate data is read with `python3 -m aafmeas.gates --bench benches/overload.sp --cells cells --block xcore --data build/bench-overload/gates.dat`.
