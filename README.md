# aaf

aaf is a second-order anti-aliasing filter, delivered as a hard IP block on IHP SG13G2, for the switched-capacitor telemetry ADC of a multi-phase buck controller. It is a unity-gain Sallen-Key low-pass with equal resistors and a feedback capacitor twice the grounded one:

    H(s) = 1 / (2 R^2 C^2 s^2 + 2 R C s + 1),   fc = 1 / (2 pi sqrt(2) R C),   Q = 1/sqrt(2)

Q is set by a capacitor ratio alone. The pin `fast` selects a corner of 1 MHz (high) or 100 kHz (low) by switching a capacitor bank of nine times the base capacitance onto both capacitors. The resistors are never switched. Every transistor is sg13_hv, resistors are rppd and capacitors are cap_cmim.

The IP holds no logic. The receiver of `fast` and the switch drivers are transistors on the rails of the range block, so no logic bench, flow or logic fault is built. The datasheet, with pins, ratings, every figure over the corners and the main curves, is [doc/datasheet.md](doc/datasheet.md).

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
   aaf_core = aaf_ota + aaf_range (switches, keepers, drivers, receiver of fast)
              + aaf_rails (vsw, vlo from one divider on vdd)
```

## Results

The figures come from `signoff run signoff/aaf.toml` and `signoff run signoff/aaf_core.toml` on this commit's cells on this machine, with aaf_core drawn and extracted (C only, parallel fingers merged by `make pex`) and the rest of the filter as schematic with its estimated wiring, plate and shield capacitance. Model figures come from the Verilog-A model of the model bench in the same run. Mismatch figures are 30 fixed-seed samples at typ. The crossings are in `doc/notes/crossings.md`. "open" means that the item stands in `signoff/pending`, with its reason. The datasheet gives the same figures with their corners, generated from these runs.

| Row | Limit | typ | Range over the five corners | Netlist | Status |
|---|---|---|---|---|---|
| alias rejection, whole filter (function) | at least 35 dB | 46.21 dB | 43.04 (fast_hot) to 48.93 dB | extracted | met |
| -3 dB corner, fast range | 0.55 to 1.45 MHz | 993.2 kHz | 812.9 kHz (slow_hot) to 1.2224 MHz (fast_cold) | extracted | met |
| -3 dB corner, slow range | 55 to 145 kHz | 100.08 kHz | 81.29 kHz (slow_hot) to 124.26 kHz (fast_cold) | extracted | met |
| peaking, fast range | at most 0.5 dB | 0.045 dB | 0.061 dB (fast_hot) | extracted | met |
| peaking, slow range | at most 0.5 dB | 0.0001 dB | 0.0001 dB (fast_hot) | extracted | met |
| peaking under mismatch, fast and slow | at most 0.5 dB | 0.047 dB, 0.0001 dB | | extracted | met |
| attenuation at 30 MHz, fast range | at least 35 dB | 46.20 dB | 42.98 dB (fast_hot) | extracted | met |
| attenuation at 3 MHz, slow range | at least 35 dB | 57.82 dB | 54.52 dB (fast_hot) | extracted | met |
| range ratio | 9.7 to 10.3 | 9.924 | 9.837 (fast_cold) to 10.001 (slow_hot) | extracted | met |
| range ratio under mismatch | 9.7 to 10.3 | 9.921 to 9.928 | | extracted | met |
| THD, fast range, 1 Vpp at 100 kHz | at most -60 dBc | | -79.0 dBc (slow_hot), -82.5 dBc (slow_cold) | extracted | met |
| THD, slow range, 1 Vpp at 10 kHz | at most -60 dBc | | -88.0 dBc (slow_hot), -105.4 dBc (slow_cold) | extracted | met |
| phase margin, follower into the load | at least 55 deg | 75.4 deg | 66.2 deg (fast_hot) | extracted | met |
| phase margin of aaf_core alone (`signoff/aaf_core.toml`) | at least 55 deg | 75.3 deg | 66.0 (fast_hot) to 82.6 deg | extracted (Magic's netlist) | met |
| supply current, load included | at most 1.6 mA | 0.806 mA | | extracted | met |
| model corner against the transistors, fast range | at most 5% | 0.176% | 0.265% (fast_cold) | model against extracted | met |
| model corner against the transistors, slow range | at most 5% | 0.010% | 0.013% (fast_cold) | model against extracted | met |
| output noise, 1 kHz to 1 MHz (stretch, from .noise) | at most 60 uV | 38.6 uV | 47.7 uV (slow_hot) | extracted | met |
| output offset, mean and 3 sigma (stretch, untrimmed) | within 10 mV | -4.2 to +4.1 mV | | extracted | met |
| plate_min_v (project row) | at least -0.3 V, and -0.1 V with the input step | -0.025 V | -0.039 V (slow_hot) | extracted | met |
| gate_max_v, function (project row) | at most 3.3 V | 2.981 V | 3.258 V (fast_hot), 3.261 V (slow_hot at 3.6 V) | extracted | met |
| gate_max_v, power-up, removal and return of ibias (project row) | at most 3.3 V | 3.015 V | 3.293 V (fast_hot), 3.294 V (slow_hot at 3.6 V) | extracted | met |
| supply current without ibias, load included (project row) | at most 0.1 mA | 0.0626 mA | 0.0965 mA (fast_hot), 0.0640 mA (slow_hot at 3.6 V) | extracted | met |
| highest out without ibias (project row) | at most 0.1 V | 0.0013 V | 0.0136 V (fast_hot) | extracted | met |
| lowest bank plate through the power-down (project row) | at least -0.3 V | -0.011 V | -0.025 V (fast_hot) | extracted | met |
| out back within 5 mV of the input after ibias returns (project row) | at most 20 us | 1.38 us | 1.75 us (slow_cold) | extracted | met |
| operating point against power-up (project row) | within 1 mV | 0.3 uV | 0.4 uV, 6.8 uV at typ under mismatch | extracted | met; mismatch sample 2 at typ reaches it only through the transient fallback, open |
| overload at 3.6 V, lowest bank plate (project row) | at least -0.3 V | | -0.284 V (slow_cold) to -0.115 V (fast_hot) | extracted | met |
| overload at 3.6 V, largest gate-oxide voltage (project row) | at most 3.6 V | | 3.319 V (fast_cold) to 3.564 V (fast_hot) | extracted | met |
| supply rejection at 1 MHz, fast range (project row) | at least 40 dB | 34.2 dB | 33.5 dB (fast_hot) to 35.2 dB (slow_cold) | extracted | missed, open |
| supply rejection at 1 MHz, slow range (project row) | at least 40 dB | 54.3 dB | 52.8 dB (fast_hot) | extracted | met |
| lowest supply rejection up to 100 MHz, fast and slow (project rows) | at least 20 dB | 33.1 dB, 33.0 dB | 30.6 dB, 30.1 dB (slow_cold) | extracted | met |
| range change, largest \|out - in\| (project row) | at most 0.25 V | 1.435 V | 1.451 V (slow_cold) | extracted | missed, open |
| range change, settling to 5 mV (project row) | at most 40 us | 11.5 us | 14.2 us (slow_hot) | extracted | met |

The run ended in SIGNOFF OPEN for `signoff/aaf.toml`, with the two missed rows in `signoff/pending`, and in SIGNOFF PASS for `signoff/aaf_core.toml`. The other items of `signoff/pending` are not rows of signoff run, and they stay open: the operating point under mismatch, the CPU time of the function bench, a layout fault that LVS lets through, the input at the edges of its rating (`doc/notes/input-rating.md`), the whole filter's layout and the corner trim.

With ibias absent the filter is powered down: a sense in aaf_bias holds both output devices, the floating source and the tail off, pulls out to vss and puts the range block in its slow-range configuration with both keepers open, so the filter draws only its two dividers and the output PMOS's leakage (`doc/notes/bias-absent-state.md`). The held gates sit within 7 mV of the 3.3 V oxide rows at 3.6 V, and the current within 3.5 uA of its 0.1 mA at fast_hot, because the output PMOS's leakage at fast_hot leaves a window of about 30 mV for its gate.

The range change is not quiet yet. A timer that charged the C2 bank with a constant current met both change rows at every corner but broke the DC operating point at the cold corners, so the range block keeps its first switch timing and a change to slow still pulls out about 1.4 V below a DC input (`doc/notes/range-change.md`).

The DC operating point of the whole filter converges without ngspice's transient fallback at the five corners and at 29 of the 30 samples at typ. Sample 2 at typ falls back in the ac, offset and op benches, and its op rows still agree with the power-up within 1 mV. The count under mismatch at the cold corners (`make op-count`) was not run again with the bias-absent sense (`doc/notes/rails-operating-point.md`).

aaf_core measures 100,150 um2 (signoff's figure, `signoff run signoff/aaf_core.toml`), which passes DRC with zero errors and matches LVS. The bias-absent block right of the cascode divider widened the amplifier, so the core grew from 86,938 um2. With the capacitors and resistors of aaf counted by their drawn w and l, the whole filter is about 166,500 um2, an estimate that leaves out spacing and wiring.

Supply rejection is held by project rows on the psrr bench. The output PMOS's gate is held to vdd above a few MHz, which brings the worst rejection up to 100 MHz from 6.9 to 8.2 dB in the first cut to 30.1 to 34.8 dB over the corners and both ranges. At 1 MHz in the fast range the ripple of the rails, which reaches X, c1s, c2s and Y through the gates of the range block, limits the rejection to 33.5 to 35.2 dB against 40 dB (`doc/notes/supply-rejection.md`).

## CPU time

`.ci/run` on a clean clone of commit 8003f70 took 6.2 minutes of wall time and 38 minutes of CPU on 8 cores (user and system time of the whole script, with an empty HOME), with `signoff/aaf.toml` at SIGNOFF OPEN (the two missed rows of `signoff/pending`) and `signoff/aaf_core.toml` at SIGNOFF PASS. The spec check of `signoff/aaf.toml` took 274 s of wall time and its two circuit faults 12 s, and `signoff/aaf_core.toml` with its layout fault about 40 s. Most of the CPU goes into the seven function runs, up to 171 s each at fast_cold on the extracted core in the last measurement, against a budget of 120 s, which stays open in `signoff/pending` (`doc/notes/function-bench-time.md`); the per-bench times were not measured again. The powerup bench now runs two power-ups of 84 us, about 9 to 11 s of CPU each on the schematic. The function bench's time-out is 25 minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| in | input | 0.6 to 1.6 V in normal use, 1.1 V centre |
| out | output | drives 10 kOhm in parallel with 20 pF |
| ibias | input | 10 uA pushed into the pin from outside; the pin is a diode-connected NMOS; without it the filter is powered down (out low, at most 0.1 mA), and it may arrive before or after vdd |
| fast | input | CMOS level on vdd; high selects 1 MHz, low selects 100 kHz |

## Blocks

One block is one SPICE subcircuit in one file under `cells/`, with the reason for each size beside the device.

| Cell | Contents |
|---|---|
| aaf | R1 and R2 (eight 3.51 kOhm rppd segments each), C1 and C2 base capacitors with their trim capacitors, both banks (1 pF cap_cmim units, one instance each), estimated wiring, plate and shield capacitance, one aaf_core |
| aaf_core | aaf_ota, aaf_range and aaf_rails; ports vdd vss ibias inp inn out x c1s c2s fast; drawn |
| aaf_ota | the amplifier: aaf_input, aaf_output, aaf_comp, aaf_bias |
| aaf_input | PMOS pair (80 uA tail, wells on the tail) with an NMOS mirror load |
| aaf_output | push-pull class-AB output stage, about 520 uA at typ, with a floating current source between the output gates |
| aaf_comp | Miller capacitor to gn with an rppd nulling resistor, and a capacitor from gp to vdd |
| aaf_bias | mirrors from the ibias diode (w 10 um, l 2 um) to the tail and the floating-source branches, cascoded from a divider of its own, and the bias-absent sense with its holds, which also drives `off` to the range block |
| aaf_range | range switches, keepers, their drivers and the receiver of `fast`, all on the rails vsw and vlo; `off` opens the receiver's series device and pulls its input low |
| aaf_rails | vsw (26/30 of vdd) and vlo (3/30 of vdd) from one divider of 30 matched 2 kOhm rppd segments, held by MIM capacitors in the inverse ratio |

aaf_core has the port `x` in addition to the ports of the plan, because the C1 keeper sits across its own bank from X to c1s. The inverting input `inn` is tied to `out` in aaf, so the stability bench can break the loop there without touching the core.

The range switches sit on the low-impedance side of each bank. In the slow range a transmission gate ties c1s to out and a stacked NMOS pair ties c2s to vss. In the fast range both switches are open and a keeper shorts each bank across its own plates, so the floating plate follows its top plate and no junction is forward-biased after a change of range. Every gate that the range logic drives swings between the rails vlo and vsw, and `fast` enters through a series NMOS with its gate on vsw. The rails need no bias current, so they exist whenever vdd does, and every stage on them is complementary. The one device that another overdrives is the level restorer of the receiver, and only while `fast` falls.

aaf_range has one port beyond the plan's, `off`, from the bias-absent sense of aaf_bias. While ibias is absent `off` takes the gate of the receiver's series NMOS from vsw to vlo and pulls its input rx to vss, so the block sits in its slow-range configuration: the transmission gate ties c1s to out, the C2 switch ties c2s to vss and both keepers are open. The gating stays off the logic chain itself, because a gated chain cost the operating point its convergence at the cold corners.

With ibias absent the NMOS legs of aaf_bias carry no current and the PMOS diodes above them float up to vdd. Each leg therefore has a cascode whose gate sits at 0.9 of vdd, and the sink leg has a PMOS cascode at 0.12 of vdd, so no gate oxide in aaf_core sees more than 3.3 V while ibias is late (`doc/notes/bias-without-ibias.md`).

The bank bottom plates sit over a Metal1 shield tied to out, so their capacitance to substrate lands between the floating plate and out. The top cell carries this and the other estimates of its own nets as plain capacitors, outside aaf_core. The fractional trim capacitors in C1 base and C2 base compensate the capacitance that hangs on X and Y in the fast range only, and are set on the extracted core (see `doc/notes/ratio-trim.md`).

Device sizes come from gm/ID tables that `scripts/gmid.py` extracts from ngspice DC sweeps of sg13_hv nmos and pmos (`make gmid` for typ, committed under `gmid/`, and `make gmid-corners` for the other corners). The lookup is the project's own code (`aafmeas/gmid.py`), not a library. `scripts/size_ota.py` and `scripts/size_range.py` print the sizes that the cells use.

## Benches

Each bench is a plain ngspice deck in `benches/` that instantiates the filter as it is used: input through 50 Ohm, `fast` through 1 kOhm with 10 ns edges, 10 kOhm in parallel with 20 pF on out, 10 uA into ibias from a source outside the IP with 2 pF on the pin, every supply from `{vdd}`. Every deck includes `benches/models.inc`, the kit's typical model lines, so it also runs alone under ngspice (`make bench-NAME`, in `build/bench-NAME`); signoff replaces those lines with each corner's own.

| Bench | What it runs | Figures |
|---|---|---|
| function | power-up from zero with the input at 1.1 V, then fast, slow and fast again, with tones at fc/10 and 30 fc in each range; the input steps from 1.6 V to 0.6 V at the change back to fast | alias_rejection_db (worst window), passband_db, settle_us, plate_min_v, gate_max_v |
| ac | AC response in both ranges | fc_fast_hz, fc_slow_hz, ratio, peaking_fast_db, peaking_slow_db, atten_fast_db, atten_slow_db |
| thd | 1 Vpp at fc/10 centred at 1.1 V, each range | fast_dbc, slow_dbc |
| stability | aaf_core as a follower into the load and the shield, loop broken at inn | phase_margin_deg, unity_hz, gain_db, zout_30m_ohm |
| supply | idle current from a transient, both ranges | idd_ma |
| noise | .noise of the fast range, 1 kHz to 1 MHz | fast_uv |
| offset | output minus input at 1.1 V | out_mv |
| powerup | vdd ramped from zero with the input present and `fast` high, ibias arriving 10 us after vdd, removed at 45 us and back at 60 us, input at 0.6 V and at 1.6 V | idd_absent_ma, out_absent_v, bias_settle_us (from `aafmeas.powerup`), gate_max_v (every device of aaf_core, both runs), plate_min_v, vsw_ratio |
| op | DC operating point in each range, against the end of a power-up transient of the same range | agree_fast_mv, agree_slow_mv |
| range | aaf_range on aaf_rails alone, 1 uA into each floating plate while the signal sweeps 0.5 to 1.7 V, in each range | tg_max_ohm, c2_switch_max_ohm, c1_keeper_max_ohm, c2_keeper_max_ohm |
| rails | aaf_rails alone: operating point at the corner supply, vdd swept from 0 to 3.6 V, temperature swept from -40 to 125 C | vsw_v, vlo_v, vsw_ratio, vlo_ratio, vsw_deviation_ppm, vlo_deviation_ppm, idd_ua, vsw_vdd_spread_ppm, vlo_vdd_spread_ppm, vsw_temp_spread_ppm, vlo_temp_spread_ppm, vsw_3v6_v, idd_3v6_ua, idd_cold_ua, idd_hot_ua |
| ota | aaf_ota alone into the load and the shield: follower at DC, open loop through a DC servo, follower with a test current into out | offset_mv, idd_ua, dc_gain_db, pole_hz, unity_hz, unity_deg, phase_margin_deg, zout_100k_ohm, zout_1m_ohm, zout_10m_ohm, zout_30m_ohm |
| change | power-up, then a change to slow and back with the input at 1.1, 0.6 and 1.6 V, no tones | change_excursion_v (largest \|out - in\|), change_settle_us (longest to 5 mV), and both per direction |
| overload | at 3.6 V, the input held at each rail and stepping rail to rail across both range changes, then back into the normal range | plate_min_v, gate_max_v (every device of aaf_core), recovery_us (longest to 5 mV) |
| psrr | AC on vdd with the input held at 1.1 V, both ranges | psrr_fast_10k_db, psrr_fast_100k_db, psrr_fast_1m_db, psrr_fast_10m_db, psrr_fast_worst_db and the same for slow |
| rating | the input at vdd + 0.3 V through a power-up with ibias late, a power-down and vdd off, then at vss - 0.3 V through a second power-up, at 3.6 V (`make rating`, no row) | gate_max_v, plate_min_v |
| model | command bench (`python3 -m aafmeas.model`): aaf_core in the stability configuration, the passives of `cells/aaf.spice` at the corner, the node capacitance at X and Y and the switch resistance from runs of aaf_core, then the Verilog-A model and the transistor filter's AC response | fc_error_fast_pct, fc_error_slow_pct, the corners of both, the fitted parameters |

The block benches range, rails and ota drive one block alone, and since signoff/aaf.toml lists only aaf_core as a cell, they run on the schematics of those blocks. Their figures have no rows and are recorded for the model in `doc/notes/block-figures.md`. Each takes under 0.5 s of CPU per corner (rails 0.16 to 0.17 s, ota 0.31 to 0.45 s, range 0.23 to 0.41 s, at the five corners and both crossings).

The tone amplitudes, THD, settling, recovery and the largest gate-oxide voltage are measured by the Python package `aafmeas`, which the function, thd, powerup, overload and rating benches call after ngspice, and the model bench's fits are in it too. Its pytest tests check each measurement against signals with known answers. The ac bench also writes the curves of both ranges (ac_fast.dat, ac_slow.dat) for the datasheet's plot.

The project rows in `signoff/aaf.toml` hold plate_min_v at or above -0.3 V and, with the input step at the change to fast, at or above -0.1 V, gate_max_v of the function and powerup benches at or below 3.3 V at every corner and at 3.6 V with slow transistors and high-resistance passives, the operating point within 1 mV of the power-up transient at every corner and at 30 mismatch samples at typ, and, in the overload bench at 3.6 V with slow and fast transistors, the bank plates at or above -0.3 V and the gate oxide at or below the supply's 3.6 V.

`make op-count` runs every bench that starts from a DC operating point at every corner and sample, and counts the runs in which ngspice reached it only through its transient fallback.

## Model

`model/aaf.va` is one Verilog-A module of the whole filter, compiled by OpenVAF (`make model`, into `build/model/aaf.osdi`, never committed). It holds R1 and R2, C1 and C2 with their trims, both banks with the switch resistance in series in the slow range and the keepers across them in the fast range, the node capacitance at X and Y of each range, and the amplifier as its DC gain, a dominant pole, the zero of the nulling resistors and a second pole, with an output resistance that falls from its DC value to its high-frequency value. The model bench fits these at each corner to runs of aaf_core and of the kit's devices, and compares the model's -3 dB corners with those of the transistor filter (`doc/notes/model.md`). Without the node capacitance and the switch resistance the model misses the fast corner by 6.8 to 8.6% (`make model-dr5`, `doc/notes/model-dr5.md`). The long sweeps run on the model (`make sweeps`, `doc/notes/model-sweeps.md`, CSV files in `doc/sweeps/`).

## Layout

`make layout` draws aaf_core with `layout/aaf_core.py`, which places the amplifier (`layout/ota.py`) and the range block with the rails (`layout/range.py`), each device a kit PCell made one at a time through KLayout (`layout/kit.py`). `make lvs-schematic` writes the schematic that LVS compares, every subcircuit under aaf_core, from the cell files. `signoff/aaf_core.toml` runs DRC, LVS, extraction and the stability bench on the extracted core, and `signoff/aaf.toml` runs every bench of the filter with aaf_core extracted. For the filter, `make pex` takes Magic's netlist from `signoff extract` and merges the parallel fingers of each device (`layout/merge_fingers.py`, the parallel fingers of each transistor merged, with every wiring capacitor kept), which signoff matches against the schematic before it simulates. The GDS is written under `build/` and never committed.

The planted layout fault of `signoff/aaf_core.toml` (`tests/faults/nulling_resistor_width.patch`) draws the nulling resistor of aaf_comp 10 um wide instead of 1 um, a typed zero too many, and core_phase_margin catches it. LVS reports the width as well, but the fault run judges only the stability row. The earlier slip, the resistor drawn half as wide, no longer fails a row since the Miller branch to gp went. No slip of realistic size was found that LVS lets through and a short bench catches, and that item stays open (`doc/notes/layout-fault.md`).

The bias-absent sense and its holds sit in four tap rings right of the cascode divider of the amplifier, each line of single-finger devices with a channel of Metal4 tracks above it and a column of Metal3 risers on its left, which carry the nets to the amplifier and `off` up to the range block.

`signoff/aaf.toml` carries two planted circuit faults, each a patch of `cells/aaf.spice` applied to a copy: a C2 bank short of four units (`tests/faults/c2_bank_short.patch`), which the model reads as well, so its slow corner moves with the transistors', and the trim capacitor of C2 wired to X (`tests/faults/c2_trim_on_x.patch`). Both take the range ratio out of its window, to 8.98 and 10.83 at the worst of typ and slow_cold (`signoff sim signoff/aaf.toml ac --corner typ,slow_cold --samples 0` on a patched copy), and `signoff run` catches both on the ratio row.

![aaf_core](doc/aaf_core_layout.png)

The input pair is common-centroid with dummies, the mirror load interleaved, the output stage with its replica fingers and the bias mirrors in matched arrays, and the divider of the rails one array of 30 unit segments with a dummy at each end. Every NMOS and PMOS group sits in its own tap ring on one substrate ground.

## Use

    make             # every bench at the typical corner, printing its figures
    make test        # the CI check: pytest, signoff run on signoff/aaf.toml and signoff/aaf_core.toml, and make rating
    make layout      # build/layout/aaf_core.gds
    make pex         # the extracted core with its parallel fingers merged, build/pex/aaf_core.spice
    make bench-NAME  # one bench alone under plain ngspice at typ
    make op-count    # operating points reached only through the transient fallback
    make model       # build/model/aaf.osdi from model/aaf.va with OpenVAF
    make psrr        # supply rejection alone at the five corners, build/signoff/psrr (signoff run holds its rows)
    make rating      # the input at the edges of its rating at 3.6 V, build/signoff/rating (part of make test)
    make model-dr5   # the model without node capacitance and switch resistance, outside CI
    make sweeps      # long sweeps on the model at every corner, doc/sweeps and doc/model_sweeps.png, outside CI
    make datasheet   # doc/datasheet.md and its plots from the runs of make test

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, OpenVAF and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` runs every bench at the five corners and the mismatch samples, and holds each figure to the limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what the checks need, runs `make test` and prints the pending list.
