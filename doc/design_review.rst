Design review
=============

Two design reviews worked concrete cases through the plan of the first
release: one before any layout was drawn, and a second later from the plan and
the specification alone. This table keeps each fault that they showed, what
was changed, and the test or signoff run that covers it. Where the covering part is not built yet, the entry names that
part, and its row stays in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A selected bottom plate that falls in the non-overlap gap pulls the
       floating VTOP about 0.57 V below ground at code 12. The VX switch then
       conducts with its gate at 0 V and, at ff and 125 °C, a 10 ns gap loses
       0.77 of a unit charge, against none at code 8. Benches that integrate
       only within PH2 miss it.
     - high
     - The VREFP switch of a unit is on in PH2 AND SEL, the VREFN switch in
       PH1 OR (PH2 AND NOT SEL), each turned on late, so a plate moves only
       while VTOP is held. The return edge is slowed until VTOP stays above
       -0.2 V at code 12 at ff_hot. Every charge bench integrates over whole
       clock periods.
     - Not built yet: the ``dwa`` bench at every corner, with code 12 right
       after code 0 and back, and the minimum of VTOP printed by the
       ``settle`` bench.
   * - 2
     - Segments of two 2.85 µm by 30 µm resistors give a mid-tap 3σ of
       1.87 mV. Thirty samples estimate σ with about 13 % scatter, so most
       seeds would fail some tap of the ±2 mV row.
     - high
     - Each segment is two 2.85 µm by 70 µm resistors, for a mid-tap 3σ of
       about 1.25 mV at about 1.3 µA.
     - Not built yet: rows ``tap1_error_mc`` to ``tap7_error_mc`` of the
       ladder, and the Pelgrom hand estimate beside them.
   * - 3
     - One transient per unit, per corner and per sample makes 70 minutes of
       simulation for two benches, against 15 minutes for a whole DAC1 run.
     - high
     - One transient selects each unit in its own PH2 and measures all 12
       charges, and the INL loop runs as that bench's post script. CI prints
       the duration of every signoff run.
     - The duration printed by ``make signoff`` in CI for every
       configuration. The ``units`` bench that uses it is not built yet.
   * - 4
     - A budget that counts only the input capacitor gives 0.74 LSB rms of
       noise at 16 bits with the first 6.4 pF plan, because DAC1's units are
       reset and dumped into the same node and add 3kT/Cs.
     - medium
     - Both are counted, so Cs ≥ 14.2 pF at 125 °C and Cu ≈ 1.77 pF, drawn as
       two half-units of 20.895 µm square. The unit size is computed from the
       noise budget in ``mbale.blocks.dac1``.
     - ``tests/test_theory.py`` against hand values, the table of the sizing
       study, and ``tests/test_layout.py`` for the drawn side.
   * - 5
     - Units whose coupling to VTOP differs by 1.6 fF are 0.21 % apart at the
       low-capacitance corner with no mismatch at all. Lengthening the shorter
       of two routes inside the array makes rows 0 and 3 differ from rows 1
       and 2 by about 1.9 fF.
     - medium
     - Each unit's extracted coupling to VTOP lies within ±1.0 fF of the
       mean. No bottom-plate route runs under VTOP metal in the array: routes
       run in met2 channels beside the columns, VTOP is met4 only over each
       capm and met5 only over the columns, and the routes of one unit's two
       halves add up to the same length for every unit.
     - ``make coupling``, run by CI on the netlist that signoff extracted,
       and the ``array_charge`` bench at every corner (the DAC1 array
       datasheet). The ``units`` bench at ff_cold and ff_hot is not built
       yet.
   * - 6
     - DAC1's charge is one-sided, so a loop that models a DAC of n - 6 models
       a circuit that is not built. Equation (9) prints the step as Vref/8,
       half the true step.
     - medium
     - The first integrator's input branch removes 6·Cu·(VREFP - VREFN) in
       every cycle and the loop models that charge. Vref = 0.5 V and
       V_FS = 1.0 V, and a step is V_FS/8.
     - The sizing study states the step. Not built yet: the hand check of
       equation (9) with one unit error in the behavioural loop's tests.
   * - 7
     - A pointer that wraps at 16 while positions 12 to 15 are masked still
       visits the 12 units in order. The usage spread stays at 1 while the
       level error reaches 4 units. A pointer with no reset starts at X.
     - medium
     - RESET_N clears the pointer. The wrap fault is caught by the level
       error row and by the stand-alone Icarus test.
     - Not built yet: fault ``dwa_wrap`` on ``spec:dwa_level_error`` and on
       ``make check-dwa``, and the Icarus test from reset.
   * - 8
     - One half-unit drawn 2 % long makes the unit only 1 % large, which
       sits on the 1 % size tolerance of LVS once parallel capacitors are
       merged.
     - medium
     - Both half-units of the faulty unit are drawn 2 % long in one side, so
       the unit is 2 % large and its ratio error about 1.8 %.
     - Not built yet: fault ``cap_2pct_large`` on ``lvs`` and on
       ``spec:unit_ratio_error``.
   * - 9
     - INL judged on constant inputs contains the loop's own quantization
       error, up to 0.46 LSB at 18 bits, even with ideal units.
     - low
     - INL is taken from transition levels with end-point correction, and the
       loop with ideal weights prints its floor beside each figure.
     - Not built yet: the tests of the ``units`` bench's post script.
   * - 10
     - A settling hand check with one switch and one unit leaves out the
       shared 100 Ω and the top-plate switch, and is off by more than 2.
     - low
     - The hand check uses 9.2 time constants of the whole path.
     - Not built yet: the hand check beside the ``settle`` bench.
   * - 11
     - The loop takes the charge of n units as n single-unit charges. If
       charge leaks through the VX switch only when many plates return at
       once, 20 fC at codes 9 to 11 at ff_hot passes the level error row
       (0.011 unit) and the INL row, yet shifts inputs near +Vref by about
       90 LSB at 16 bits.
     - high
     - The ``units`` bench also measures the charge of every code 0 to 12 at
       each corner, and the loop adds each code's deviation from the sum of
       its unit charges to DAC1's output before INL is computed.
     - Not built yet: the ``units`` bench and the loop. Listed with the
       ``inl_16b`` row in ``signoff/pending``.
   * - 12
     - The pointer registers the code at PH1 rise, so the quantizer has only
       the non-overlap gap to decide. A quantizer that latches at PH1 rise,
       as the port table allows, makes DAC1 feed back one cycle late, which
       can overload the second-order loop while every bench with ready-made
       codes passes.
     - high
     - The quantizer latches at PH1 rise and the pointer registers on a later
       strobe within PH1, where SEL has no effect yet. The DAC1 port table
       states this timing and the loop models it.
     - Not built yet: the DWA pointer logic, the ``dwa`` bench and the loop.
       Listed with the ``dwa_level_error`` row in ``signoff/pending``.

Cases 11 and 12 come from the second review. Neither could be simulated,
because the parts they concern are not built yet.
