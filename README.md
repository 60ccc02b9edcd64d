# aaf

aaf is a second-order anti-aliasing filter, delivered as a hard IP block on IHP SG13G2, for the switched-capacitor telemetry ADC of a multi-phase buck controller. It is a unity-gain Sallen-Key low-pass with equal resistors and a feedback capacitor twice the grounded one:

    H(s) = 1 / (2 R^2 C^2 s^2 + 2 R C s + 1),   fc = 1 / (2 pi sqrt(2) R C),   Q = 1/sqrt(2)

Q is set by a capacitor ratio alone. The pin `fast` selects a corner of 1 MHz (high) or 100 kHz (low) by switching a capacitor bank of nine times the base capacitance onto both capacitors. The resistors are never switched. Every transistor is sg13_hv, resistors are rppd and capacitors are cap_cmim.

## Block diagram

```
                 R1 (rppd)            R2 (rppd)
   in  o-------/\/\/\------+-------/\/\/\------+---------------------+
                           | X                   | Y                   |
             C1 base + trim|         C2 base+trim|               +-----|---------------+
                    to out |             to vss  |               |     +               |
                           |                     |               |  aaf_ota            |--+--o out
               C1 bank ----+         C2 bank ----+               |  (input, output,    |  |
               (72 pF)  c1s          (36 pF)  c2s                |   comp, bias)       |  |
                 |   keeper X-c1s      |   keeper Y-c2s          |     -               |  |
                 +-- [TG to out]       +-- [NMOS to vss]         +-----|---------------+  |
                                                                  inn o------------------+
   aaf_core = aaf_ota + aaf_range (switches, keepers, vsw clamp, receiver of fast)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| in | input | 0.6 to 1.6 V in normal use, 1.1 V centre |
| out | output | drives 10 kOhm in parallel with 20 pF |
| ibias | input | 10 uA pushed into the pin from outside; the pin is a diode-connected NMOS |
| fast | input | CMOS level on vdd; high selects 1 MHz, low selects 100 kHz |

## Blocks

One block is one SPICE subcircuit in one file under `cells/`, with the reason for each size beside the device.

| Cell | Contents |
|---|---|
| aaf | R1 and R2 (eight 3.51 kOhm rppd segments each), C1 and C2 base capacitors with their trim capacitors, both banks (1 pF cap_cmim units, one instance each), estimated wiring, plate and shield capacitance, one aaf_core |
| aaf_core | aaf_ota and aaf_range; ports vdd vss ibias inp inn out x c1s c2s fast |
| aaf_ota | the amplifier: aaf_input, aaf_output, aaf_comp, aaf_bias |
| aaf_input | PMOS pair (80 uA tail, wells on the tail) with an NMOS mirror load |
| aaf_output | push-pull class-AB output stage, about 520 uA at typ, with a floating current source between the output gates |
| aaf_comp | Miller capacitors to both output gates with rppd nulling resistors, and a capacitor across the floating source |
| aaf_bias | mirrors from the ibias diode (w 10 um, l 2 um) to the tail and the floating-source branches |
| aaf_range | range switches, keepers, the clamped rails vsw and vlo, the receiver of `fast` |

aaf_core has the port `x` in addition to the ports of the plan, because the C1 keeper sits across its own bank from X to c1s. The inverting input `inn` is tied to `out` in aaf, so the stability bench can break the loop there without touching the core.

The range switches sit on the low-impedance side of each bank. In the slow range a transmission gate ties c1s to out and a stacked NMOS pair ties c2s to vss. In the fast range both switches are open and a keeper shorts each bank across its own plates, so the floating plate follows its top plate and no junction is forward-biased after a change of range. Every gate that the range logic drives swings between the clamped rails vlo and vsw, and `fast` enters through a series NMOS with its gate on vsw. In hand-run decks of the range block at the five corners and the crossings, the C2 keeper was at most 4.74 kOhm and vsw at most 3.197 V.

The bank bottom plates sit over a Metal1 shield tied to out, so their capacitance to substrate lands between the floating plate and out. The top cell carries this and the other estimates as plain capacitors, outside aaf_core, so that LVS of the core will later see only devices. The fractional trim capacitors in C1 base and C2 base compensate the capacitance that hangs on X and Y in the fast range only (see `doc/notes/ratio-trim.md`).

Device sizes come from gm/ID tables that `scripts/gmid.py` extracts from ngspice DC sweeps of sg13_hv nmos and pmos (`make gmid` for typ, committed under `gmid/`, and `make gmid-corners` for the other corners). The lookup is the project's own code (`aafmeas/gmid.py`), not a library. `scripts/size_ota.py` and `scripts/size_range.py` print the sizes that the cells use.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates the filter as it is used: input through 50 Ohm, `fast` through 1 kOhm with 10 ns edges, 10 kOhm in parallel with 20 pF on out, 10 uA into ibias from a source outside the IP, every supply from `{vdd}`.

| Bench | What it runs | Figures |
|---|---|---|
| function | power-up from zero with the input at 1.1 V, then fast, slow and fast again, with tones at fc/10 and 30 fc in each range; the input steps from 1.6 V to 0.6 V at the change back to fast | alias_rejection_db (worst window), passband_db, settle_us, plate_min_v, gate_max_v |
| ac | AC response in both ranges | fc_fast_hz, fc_slow_hz, ratio, peaking_fast_db, peaking_slow_db, atten_fast_db, atten_slow_db |
| thd | 1 Vpp at fc/10 centred at 1.1 V, each range | fast_dbc, slow_dbc |
| stability | aaf_core as a follower into the load and the shield, loop broken at inn | phase_margin_deg, unity_hz, gain_db, zout_30m_ohm |
| supply | idle current from a transient, both ranges | idd_ma |
| noise | .noise of the fast range, 1 kHz to 1 MHz | fast_uv |
| offset | output minus input at 1.1 V | out_mv |

The tone amplitudes, THD and the largest gate-oxide voltage are measured by the Python package `aafmeas`, which the function and thd benches call after ngspice. Its pytest tests check each measurement against signals with known answers.

The project rows in `signoff/aaf.toml` hold plate_min_v at or above -0.3 V and, with the input step at the change to fast, at or above -0.1 V, and gate_max_v at or below 3.3 V at every corner and at 3.6 V with slow transistors and high-resistance passives.

## Results

The figures below come from `signoff run signoff/aaf.toml` on the committed cells, on this machine, on the schematic with estimated wiring, plate and shield capacitance. Nothing is drawn or extracted yet. Mismatch figures are 30 fixed-seed samples at typ. "open" means that the row stands in `signoff/pending`, with its reason.

| Row | Limit | typ | Worst of the other corners | Status |
|---|---|---|---|---|
| alias rejection, whole filter (function) | at least 35 dB | 48.9 dB | 45.7 dB (fast_hot) | met at every corner |
| -3 dB corner, fast range | 0.55 to 1.45 MHz | 1.0004 MHz | 816.5 kHz (slow_hot), 1.2005 MHz (fast_hot) | open at slow_cold and fast_cold |
| -3 dB corner, slow range | 55 to 145 kHz | 99.96 kHz | 81.25 kHz (slow_hot), 124.1 kHz (fast_cold) | open at slow_cold and fast_cold |
| peaking, fast range | at most 0.5 dB | 0.078 dB | 0.103 dB (fast_hot) | open at slow_cold and fast_cold |
| peaking, slow range | at most 0.5 dB | 0.0002 dB | 0.0003 dB (fast_hot) | open at slow_cold and fast_cold |
| peaking under mismatch, fast and slow | at most 0.5 dB | 0.079 dB, 0.0002 dB | | met |
| attenuation at 30 MHz, fast range | at least 35 dB | 48.98 dB | 45.67 dB (fast_hot) | open at slow_cold and fast_cold |
| attenuation at 3 MHz, slow range | at least 35 dB | 58.77 dB | 55.47 dB (fast_hot) | open at slow_cold and fast_cold |
| range ratio | 9.7 to 10.3 | 10.008 | 9.944 (fast_hot), 10.050 (slow_hot) | open at slow_cold and fast_cold |
| range ratio under mismatch | 9.7 to 10.3 | 10.004 to 10.014 | | met |
| THD, fast range, 1 Vpp at 100 kHz | at most -60 dBc | | -78.8 dBc (slow_hot), -84.8 dBc (slow_cold) | met |
| THD, slow range, 1 Vpp at 10 kHz | at most -60 dBc | | -87.6 dBc (slow_hot), -106.0 dBc (slow_cold) | met |
| phase margin, follower into the load | at least 55 deg | 84.3 deg | 76.9 deg (fast_hot) | open at slow_cold and fast_cold |
| supply current, load included | at most 1.6 mA | 0.718 mA | | met |
| output noise, 1 kHz to 1 MHz (stretch) | at most 60 uV | 39.3 uV | 48.3 uV (slow_hot) | not measured at slow_cold and fast_cold |
| output offset, mean and 3 sigma (stretch) | within 10 mV | -6.0 to +5.6 mV | | met |
| model corner against transistors | within 5% | | | open, no model yet |
| plate_min_v (project row) | at least -0.3 V, and -0.1 V with the input step | -0.016 V | -0.021 V (fast_hot) | met at every corner |
| gate_max_v (project row) | at most 3.3 V | 3.058 V | 3.152 V (fast_cold), 3.225 V (slow_hot at 3.6 V) | met at every corner and at 3.6 V with slow transistors |

At typ the function bench also gives a passband gain of +0.011 dB at fc/10 and a longest settling of 11.2 us (to 5 mV, after the change from fast to slow, whose bank kick pulls Y down by about 1 V). The stability bench gives 76.3 dB of loop gain, a unity-gain frequency of 22.2 MHz and 104 Ohm of closed-loop output impedance at 30 MHz (142 Ohm at fast_hot).

The DC operating point of the whole filter does not converge at slow_cold and fast_cold, so the ac, stability and noise benches give no valid figure there. Every transient bench works at all five corners. The cause lies in the current-comparator knees of the vsw clamp in aaf_range (`doc/notes/operating-point-convergence.md`). A related weakness is that vsw settles at a level that depends on whether ibias arrives before vdd (`doc/notes/vsw-power-up-state.md`). signoff also notes that some ac and offset runs reached their operating point only through ngspice's transient fallback.

### CPU time

User CPU seconds of one ngspice run on one thread, measured with `/usr/bin/time` on the decks that the same `signoff run` wrote (offset on its first mismatch sample). The budget per corner is 120 s for function, 60 s for thd and 10 s for the others.

| Bench | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| function | 75.4 | 74.7 | 68.0 | 87.5 | 81.5 |
| thd | | 14.9 | 12.9 | | |
| supply | 5.0 | | | | |
| stability | 1.5 | 15.3 | 0.9 | 4.9 | 2.7 |
| noise | 2.0 | 15.7 | 1.8 | 18.1 | 1.9 |
| ac | 2.5 | 15.4 | 2.2 | 17.3 | 1.8 |
| offset | 1.7 | | | | |

The runs over 10 s at slow_cold and fast_cold are those in which the operating point fails, and ngspice spends the time in gmin stepping, source stepping and its transient fallback.

## Use

    make          # every bench at the typical corner, printing its figures
    make test     # the CI check: pytest, then signoff run signoff/aaf.toml

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` runs every bench at the five corners and the mismatch samples, and holds each figure to the limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what the checks need, runs `make test` and prints the pending list.
