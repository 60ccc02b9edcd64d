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

The range switches sit on the low-impedance side of each bank. In the slow range a transmission gate ties c1s to out and a stacked NMOS pair ties c2s to vss. In the fast range both switches are open and a keeper shorts each bank across its own plates, so the floating plate follows its top plate and no junction is forward-biased after a change of range. The C2 keeper is at most 4.8 kOhm at every corner and at the crossings that were run. Every gate that the range logic drives swings between the clamped rails vlo and vsw (vsw at most 3.2 V at 3.6 V supply), and `fast` enters through a series NMOS with its gate on vsw.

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

RESULTS

## Use

    make          # every bench at the typical corner, printing its figures
    make test     # the CI check: pytest, then signoff run signoff/aaf.toml

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` runs every bench at the five corners and the mismatch samples, and holds each figure to the limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what the checks need, runs `make test` and prints the pending list.
