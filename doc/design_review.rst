Design review of the plan
=========================

The plan of the filter was reviewed before any circuit was designed, and fixed.
The table keeps each finding with its failing case, its severity, the fix that
the design carries and the test or run of this project that covers it. Rows
DR-1 to DR-8 come from the first review. Rows SR-1 and SR-2 come from a second
reading of the plan and the specification, in which nothing was simulated.
Rows FC-1 to FC-6 come from the review of the first cut, which ran probe
decks on the whole filter. Rows DF-1 to DF-3 come from the review of the drawn
filter, and BP-2 to BP-4 from the review of the plan's sections on supply,
bias and range change.

Severity is *serious* where a binding row of the specification would fail, and
*minor* where a budget was wrong but no row would fail.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Fast range at typ. The bank plates' capacitance to substrate, switch
       junctions and wiring hang about 0.45 pF on X and 0.22 pF on Y in the
       fast range only, which puts the range ratio near 9.0.
     - serious
     - The bank bottom plates sit over a Metal1 shield tied to out, so their
       capacitance lands between the floating plate and out. What remains is
       compensated by a fractional trim capacitor in each base capacitor. All
       estimates are in ``cells/aaf.spice``.
     - ``ratio`` and ``ratio_mismatch`` rows of the ac bench, with the
       estimates in.
   * - DR-2
     - Fast range. A keeper from c1s to out puts its resistance from X to out
       in parallel with C1 above the keeper pole, and lowers Q and the fast
       corner by 1.4%.
     - serious
     - Each keeper sits across its own bank (X to c1s, Y to c2s) and is closed
       only in the fast range, so the bank and keeper are a dead end that
       carries no signal current. aaf_core takes X as a port for this reason.
     - ``ratio`` rows, and the one-off ac run with the keepers held open in
       ``doc/notes/keepers-held-open.md``. With the closed keepers' channel
       capacitance added as plain capacitors, the open keepers move fc_fast
       by +0.03%, so their resistance stays under 0.1%.
   * - DR-3
     - Change from slow to fast, or power-up, with the input present. The C2
       bank still holds the input level, so c2s swings below vss and the
       switch junction conducts.
     - serious
     - Keepers across the banks discharge them locally, with a time constant
       of 5 us or less.
     - ``plate_min`` row (-0.3 V) and ``settle_us`` of the function bench at
       every corner.
   * - DR-4
     - fast_cold and fast_hot at 3.6 V. Rail-to-rail gate drive puts 3.6 V
       across the thick gate oxide, 9% above its 3.3 V rating.
     - serious
     - The receiver, inverters, switch and keeper gates run from the clamped
       rail vsw. The pin fast enters through a series NMOS with its gate on
       vsw, and the PMOS wells of the range logic sit on vsw.
     - ``gate_max`` row of the function bench at every corner.
   * - DR-5
     - Fast range at typ. A model built from the drawn R and C alone misses
       the fast corner by 10 to 17%.
     - serious
     - The model takes the fast-range node capacitance at X and Y and the
       switch resistance from runs of aaf_core at each corner, beside the
       amplifier's gain, poles and output impedance.
     - ``model_fc_fast`` and ``model_fc_slow`` rows at every corner (0.20%
       and 0.011% worst). With those terms set to zero the model misses the
       fast corner by 6.8 to 8.6% (``make model-dr5``,
       ``doc/notes/model-dr5.md``).
   * - DR-6
     - fast_cold. 300 Ohm of output impedance at 30 MHz gives a feedthrough
       floor of -42 dB and costs 5 degrees of phase margin.
     - minor
     - The output stage is sized for at most 150 Ohm at 30 MHz.
     - ``zout_30m_ohm`` of the stability bench and the ``attenuation_fast``
       row at every corner.
   * - DR-7
     - slow_hot. 300 Ohm of switch resistance lowers the slow corner by 1.3%,
       four times its share of the ratio budget.
     - minor
     - Range switches of at most 100 Ohm at slow_hot.
     - ``fc_slow`` and ``ratio`` rows at slow_hot and fast_cold.
   * - DR-8
     - A 1 MOhm keeper needs a wait of about 360 us in the function bench,
       which breaks its CPU budget.
     - minor
     - The keepers of DR-3 remove the wait.
     - CPU time of the function bench, recorded in the README.
   * - SR-1
     - ss transistors, high-resistance rppd, -40 C and 3.6 V, all inside the
       specified ranges. A clamp set for 3.1 V at typ rises to 3.4 or 3.5 V
       and overstresses every gate that the range logic drives. No corner
       pairs slow transistors with 3.6 V.
     - serious
     - The clamp is sized against its spread at that crossing.
     - ``gate_max_slow_3v6`` row: the function bench at slow_cold and
       slow_hot with vdd at 3.6 V.
   * - SR-2
     - Slow range with the input at 1.6 V, then a change to fast with the
       input stepping to 0.6 V. A keeper of 50 to 100 kOhm leaves the C2 bank
       charged while Y falls, so c2s reaches -0.6 to -0.8 V.
     - serious
     - The C2 keeper is a few kOhm: 3.8 kOhm at typ and at most 6.5 kOhm
       (slow_hot) in the range bench.
     - The function bench steps the input from 1.6 V to 0.6 V at the change
       from slow to fast, and the ``plate_min_falling_input`` row holds
       plate_min_v at or above -0.1 V.
   * - FC-1
     - slow_cold and fast_cold, fast range. The rails of the range block came
       from two current-comparator knees loaded by ratioed stages, and the
       filter's operating point fell back to a transient, at slow_cold
       under mismatch on a false state with out - in near +40 mV.
     - serious
     - aaf_rails takes vsw and vlo from one rppd divider held by MIM
       capacitors in the inverse ratio, with no bias current. The range
       stages are complementary, the switches are 1.5 times wider, and the
       amplifier's cascodes have a divider of their own.
       The C1 keeper has a PMOS beside it, so it stays under 34 kOhm at the
       top of the signal range.
     - ``op`` bench rows at every corner and 30 samples at typ, and
       ``make op-count`` at slow_cold and fast_cold. On the extracted core 6
       op runs of 190 (both ranges, 30 samples at typ, slow_cold and
       fast_cold, and the five corners) still fall back, so the item stays
       open (``doc/notes/rails-operating-point.md``).
   * - FC-2
     - fast_cold, ibias arriving after vdd. vsw was fed from ibias and the
       receiver of fast saw 3.6 V.
     - serious
     - The rails need no bias. With ibias absent the nmos legs of aaf_bias
       put up to 3.5 V on their gates, so they are cascoded
       (``doc/notes/bias-without-ibias.md``).
     - ``gate_max_late_bias`` rows of the ``powerup`` bench, at every corner
       and at 3.6 V with slow transistors.
   * - FC-3
     - Input overload across the range changes at 3.6 V. gate_max_v covered
       aaf_range only.
     - serious
     - gate_max_v now covers every device of aaf_core, and an overload
       bench drives the input to each rail and rail to rail across both
       range changes at 3.6 V.
     - ``gate_max`` rows of the function bench, and the
       ``overload_plate_min`` and ``overload_gate_max`` rows at slow and
       fast corners at 3.6 V: -0.285 V (slow_cold) and 3.396 V (fast_hot,
       the C1 keeper), against -0.3 V and the supply's 3.6 V. The longest
       recovery is 28 us (slow_hot), printed as recovery_us.
   * - FC-4
     - Input at a rail before vdd rises.
     - minor
     - The datasheet rates the input from vss - 0.3 V to vdd + 0.3 V, also
       while vdd is off or ramping.
     - ``make rating``: at the edges of that rating the C1 keeper's PMOS sees
       3.621 V at slow_hot and c1s reaches -0.535 V at typ, which miss the
       criteria of the overload rows and stand open in ``signoff/pending``
       (``doc/notes/input-rating.md``).
   * - FC-5
     - Supply rejection of -14.5 dB at 10 MHz.
     - minor
     - A psrr bench with its curve in the datasheet. The rejection itself
       is not improved.
     - ``make psrr`` at the five corners: 11.3 to 16.2 dB at 10 MHz in the
       fast range and 6.9 to 8.2 dB at worst up to 100 MHz
       (``doc/notes/supply-rejection.md``, the datasheet's supply rejection).
   * - FC-6
     - Two levels of vsw after power-up.
     - minor
     - Closed with FC-1 and FC-2. vsw is 0.8667 of vdd 5 us after the ramp
       at every corner, with ibias absent.
     - ``vsw_ratio`` of the ``powerup`` bench.
   * - DF-1
     - ibias absent after vdd, or removed. Nothing held the output gates,
       which sat near mid-supply, and the filter drew 23 mA at typ with out
       at 1.5 V.
     - serious
     - A sense in aaf_bias holds gp, biasp, pbias and pquiet at 0.91 of vdd
       and gn, biasn and out at vss while ibias is absent, and puts the range
       block in its slow-range configuration
       (``doc/notes/bias-absent-state.md``).
     - ``absent_supply``, ``absent_supply_slow_3v6``, ``absent_out``,
       ``absent_plate_min``, ``bias_return_settle`` and the
       ``gate_max_late_bias`` rows of the ``powerup`` bench: at most
       0.0965 mA (fast_hot), 0.0136 V, -0.025 V, 1.75 us and 3.294 V.
   * - DF-2
     - A supply tone near 30 fc reached out with 7 to 8 dB of rejection.
     - serious
     - xc3 holds gp to vdd instead of gn and the Miller branch to gp is gone
       (``doc/notes/supply-rejection.md``).
     - ``psrr_fast_worst`` and ``psrr_slow_worst`` (at least 30.6 dB) and
       ``psrr_slow_1m`` (at least 52.8 dB) are met. ``psrr_fast_1m`` is
       33.5 dB at fast_hot against 40 dB and stands open in
       ``signoff/pending`` after three recorded attempts.
   * - DF-3
     - A change from fast to slow pulled out about 1 V below a DC input.
     - serious
     - A timer with a constant-current charge of the C2 bank met both rows
       but broke the DC operating point at the cold corners, so it is not in
       the cells (``doc/notes/range-change.md``).
     - ``change_excursion`` (1.45 V against 0.25 V, open in
       ``signoff/pending``) and ``change_settle`` (14.2 us against 40 us)
       of the ``change`` bench.
   * - BP-2
     - slow_hot, input at 1.6 V. An excursion of 0.2 V and a settling of
       20 us cannot both hold, because the bank's charge comes through R1
       and R2.
     - serious
     - The rows take 0.25 V and 40 us. A precharge from c2s to vss is ruled
       out by DR-3.
     - ``change`` bench rows at every corner, as DF-3.
   * - BP-3
     - ibias absent at 3.6 V. gp clamped to vdd put 3.6 V from gate to
       drain on the output PMOS, and the closed C1 keeper forward-biased the
       transmission gate's junction to out.
     - serious
     - gp is held at 0.91 of vdd, which leaves the output PMOS leaking about
       15 uA at fast_hot, taken by a switch from out to vss. The keepers
       open in the state.
     - ``gate_max_late_bias_slow_3v6`` (3.294 V) and ``absent_supply``
       rows.
   * - BP-4
     - slow_hot, fast range, 1 MHz. The high-frequency cures leave the
       supply rejection at 1 MHz near 28 dB.
     - serious
     - The low-frequency path was found node by node: the Miller branch to
       gp put about 3 uA/V into gn, and what remains comes from vsw and vlo
       through the range block.
     - ``psrr_fast_1m``, open as in DF-2.
