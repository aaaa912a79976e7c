Design review
=============

Three design reviews worked concrete cases through the plan of the first
release: one before any layout was drawn, a second later from the plan and
the specification alone, and a third after the DAC1 array was drawn. This table keeps each fault that they showed, what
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
     - The switch cells of ``dac1`` implement the gating, and the
       ``switch_check`` run in the DAC1 datasheet shows no overlap and a
       turn-on delay after each phase rise on the extracted cell at ss_cold
       (a ``signoff sim`` run, not gated in CI). CI: the ``vtop_min`` row of
       ``signoff run signoff/dac1.toml``, the lowest VTOP of the ``settle``
       bench over a whole period at code 12, at every corner. The ``units``
       bench reads every charge over whole periods, and so does the ``dwa``
       bench, whose sequence has code 12 right after code 0 and back, at
       every corner (the ``dwa_level_error`` row).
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
     - CI: the ``units`` bench, one transient of 25 periods per corner and
       sample, and the duration that ``make signoff`` prints for every
       configuration. One run takes about a minute on the extracted cell,
       not the 10 s of the plan (DAC1 datasheet, Sign-off). Not built yet:
       the INL loop as its post script.
   * - 4
     - A budget that counts only the input capacitor gives 0.74 LSB rms of
       noise at 16 bits with the first 6.4 pF plan, because DAC1's units are
       reset and dumped into the same node and add 3kT/Cs.
     - medium
     - Both are counted, so Cs ≥ 14.17 pF at 125 °C and Cu ≥ 1.771 pF, drawn
       as two half-units of 22.25 µm square (finding 13). The unit size is
       computed from the noise budget in ``mbale.blocks.dac1``.
     - CI: ``tests/test_theory.py`` against hand values and
       ``tests/test_layout.py`` for the drawn side, both in ``make test``. By
       hand: ``python3 -m mbale.theory`` prints the table of the sizing study,
       and a test of ``make test`` checks that it prints every figure of that
       study.
   * - 5
     - Units whose coupling to VTOP differs by 1.6 fF are 0.09 % apart at the
       low-capacitance corner with the drawn 1.771 pF unit and no mismatch at
       all, almost half of the 0.2 % row. Lengthening the shorter of two
       routes inside the array makes rows 0 and 3 differ from rows 1 and 2 by
       about 1.9 fF.
     - medium
     - Each unit's extracted coupling to VTOP lies within ±1.0 fF of the
       mean. No bottom-plate route runs under VTOP metal in the array: routes
       run in met2 channels beside the columns, and VTOP is met4 over each
       capm and met5 over the middle of each capm, between the rows of a
       column and in the empty channels of the top row. Inside the array the
       two routes of a unit add up to the same length for every unit. The
       met2 down to the joining bars below the array grows by 2.8 µm per
       unit index, outside the array.
     - CI: the ``unit_coupling`` row of ``signoff run signoff/dac1.toml``
       (the ``coupling`` bench), and ``tests/test_layout.py`` in ``make
       test``, which checks that no met2 lies under met5 or a top plate. By
       hand: ``make charges``, the ``array_charge`` bench at every corner (the
       DAC1 array datasheet). CI: the ``unit_ratio_error`` row of the
       ``units`` bench at every corner, ff_cold and ff_hot among them.
   * - 6
     - DAC1's charge is one-sided, so a loop that models a DAC of n - 6 models
       a circuit that is not built. Equation (9) prints the step as Vref/8,
       half the true step.
     - medium
     - The first integrator's input branch removes 6·Cu·(VREFP - VREFN) in
       every cycle and the loop models that charge. Vref = 0.5 V and
       V_FS = 1.0 V, and a step is V_FS/8.
     - By hand: the sizing study states the step, and ``make test`` checks
       that ``python3 -m mbale.theory`` prints its figures. Not built yet: the
       hand check of equation (9) with one unit error in the behavioural
       loop's tests.
   * - 7
     - A pointer that wraps at 16 while positions 12 to 15 are masked still
       visits the 12 units in order. The usage spread stays at 1 while the
       level error reaches 4 units. A pointer with no reset starts at X.
     - medium
     - RESET_N clears the pointer. The wrap fault is caught by the level
       error row and by the stand-alone Icarus test.
     - CI: the faults ``dwa_wrap_level`` on ``spec:dwa_level_error`` and
       ``dwa_wrap_standalone`` on ``make check-dwa``, both from
       ``tests/faults/dwa_wrap.patch``, and ``make check-dwa`` in
       ``make test``, which starts from reset. ``tests/test_benches.py`` runs
       the ``dwa`` deck with the patch on an ideal stand-in and reads a level
       error of 4 units.
   * - 8
     - One half-unit drawn 2 % long makes the unit only 1 % large, which
       sits on the 1 % size tolerance of LVS once parallel capacitors are
       merged.
     - medium
     - Both half-units of the faulty unit are drawn 2 % long in one side, so
       the unit is 2 % large and its ratio error about 1.8 %.
     - CI: the faults ``cap_2pct_large_lvs`` and ``cap_2pct_large_ratio``
       of ``signoff/dac1.toml``, both from ``cap_2pct_large.patch``.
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
     - The guide "DAC1 charge path time constant" gives 9.2 time constants
       of the whole path from hand, schematic and extracted on-resistances.
       CI: the ``settling`` row of the ``settle`` bench, and
       ``tests/test_benches.py``, which checks the bench's figure against
       9.2 time constants of an ideal whole path in ``make test``. By hand:
       the comparison of one corner's ``settle`` figure with the extracted
       on-resistances in that guide.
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
     - ``make check-dwa`` and the ``dwa`` bench change the code 5 ns after
       PH1 rises and check the next PH2 (see finding 16). Not built yet: the
       loop, listed with the ``inl_16b`` row in ``signoff/pending``.

   * - 13
     - The unit was sized at typical capacitance. At ff_hot (125 °C, low
       capacitors, Ca = 1.78 fF/µm² and dw = 0.055 µm) a 20.895 µm half-unit
       gives a 1.562 pF unit and 0.53 LSB rms of kT/C noise at 16 bits
       against 0.5.
     - medium
     - The half-unit side is computed in code from the low corner's
       parameters: 22.25 µm, which gives 1.771 pF at ff_hot, 2.007 pF typical
       and 2.257 pF at high capacitors.
     - CI: ``tests/test_theory.py`` (the unit at three corners and the noise
       at ff_hot) and ``tests/test_layout.py`` (the drawn side holds the bound
       at the low corner and one grid step less does not), in ``make test``.
   * - 14
     - Integrating the top-plate current with ``meas ... integ`` moved one
       unit's charge by up to 0.8 % between solver settings, four times the
       0.2 % row, because Simpson's rule spans the step that holds each clock
       edge.
     - high
     - Charges are read as the voltage of a linear meter capacitor fed by an
       F copy of the holding source's current, averaged on plateaus with
       vector masks.
     - CI: ``tests/test_benches.py`` runs the ``units`` deck on ideal
       capacitors with one unit of exactly 1.02 times the others, under two
       solver settings, and reads 1.0200 within 10 ppm. The ``array_charge``
       bench of the array uses an AC run instead and gates nothing. The
       deck draws the falls of both phases in five 200 ps steps and limits
       the time step to 2 ns, because with plain 1 ns ramps single unit
       charges moved by several fC between solver settings, and with longer
       steps the code charges kept several ppm of their full scale
       unsettled at the slow corners (DAC1 datasheet, Charge measurement).
   * - 15
     - A method check that expects a unit drawn 2 % larger to read 1.0200
       fails for a correct meter, because the model's dw makes that unit only
       1.987 % larger. A hand check of Ca·w·l is 1.35 % low for the same
       reason.
     - medium
     - The meter is proven on ideal capacitors. Drawn units are compared with
       2·Ca·(w + dw)(l + dw) plus their extracted coupling.
     - By hand: the hand check of unit 0 at three corners in the DAC1 array
       datasheet, against ``make charges``. CI: the post script
       ``mbale.checks.unit_model`` of the ``units`` bench prints each run's
       worst distance of a unit from 2·Ca·(w + dw)(l + dw) plus its
       extracted wiring, and ``tests/test_unit_model.py`` checks it against
       hand values.
   * - 16
     - A DWA register that takes the code on the PH1 edge on which the
       quantizer latches registers the previous decision. DAC2's first-order
       loop then has poles on the unit circle, while every DAC bench that
       supplies codes before PH1 passes.
     - medium
     - The pointer registers on STROBE within PH1, after the quantizer
       settles. The Icarus testbench and the co-simulation change the code a
       few ns after PH1 rises and check that the next PH2 applies it.
     - CI: ``make check-dwa`` in ``make test``, which checks every code from
       every pointer position for 12 and 4 elements with the code changed
       5 ns after PH1 rises and STROBE at 100 ns, and the ``dwa`` bench in
       ``signoff run signoff/dac1.toml``, which applies its codes the same
       way to the extracted ``dac1`` at every corner.
   * - 17
     - Codes 0 to 12 read at the end of PH2 in rising order count the charge
       lost while the plates of code n return against code n + 1, and never
       read the return of code 12.
     - medium
     - A period is PH2 then PH1, read at the end of PH1, and the settling
       error of the transfer is printed at the end of PH2.
     - CI: the ``units`` bench reads codes 0 to 12 at the end of PH1 and
       prints the worst settling error of a selected plate at the end of
       PH2, and its post script prints the widest deviation of a code from
       the sum of its units.
   * - 18
     - A layout mutation that escaped one review could never be shown caught,
       because the next review draws a new seed. Five of seven escaped: a
       half-unit 1 % large, a half moved 1 µm, a missing dummy, two units'
       halves exchanged, and 20 µm of bottom-plate route under VTOP.
     - medium
     - Each escaped defect is kept as a patch under ``tests/faults/`` with a
       ``[[fault]]`` entry, which ``signoff run`` plants on every run.
     - CI: the five ``[[fault]]`` entries of ``signoff/dac1.toml``, each
       caught by ``make check-layout`` (``mbale.checks.matching``, which reads
       the array from the GDS) on the patched copy, with the line that names
       the defect. CI: the two edits that escaped the review of the first
       drawing of ``dac1``, a dummy's capm left out and a 10 µm gap in the
       guard ring, planted by ``dummy_capm_removed.patch`` and
       ``guard_ring_gap.patch`` and caught the same way. CI: the half-unit
       drawn 1 % large is also planted by ``half_unit_1pct_large.patch`` and
       caught by ``spec:unit_ratio_error``.
   * - 19
     - The coupling check passed a netlist with a unit missing, with a unit
       listed twice, with every coupling at zero or negative, and with
       capacitors after ``.ends``.
     - high
     - The check takes the unit count of the array and refuses a missing,
       repeated or extra unit, a coupling of zero or less, a negative
       capacitor and any element outside the cell.
     - CI: ``tests/test_coupling.py`` in ``make test``, with a case for
       each, and the ``coupling`` bench in ``signoff run``.

   * - 20
     - On the first drawing of ``dac1`` each code fell short of the sum of
       its units by up to 13.1 fC at tt and 21.9 fC at ff_hot, a bow of 93
       ppm of full scale at tt that no selection shapes. Copies of the
       ``units`` deck read 0.3 ppm with 1 mΩ references, and −22 ppm with a
       plate 80 µV short of VREFP when 200 pF sat at each reference pin. The
       charge that the 80 µm VX switch left as it opened split between VX and
       VTOP by the impedance of VTOP, which the shared 100 Ω of each
       reference makes nonlinear in the code.
     - high
     - VX is held by a 40 µm switch only for the first 20 ns to 56 ns of PH2,
       timed by a one-shot, and by a 2.5 µm switch to the end of PH2, so only
       the narrow switch opens while the plates hold the code. A row of the
       project's own, ``code_linearity``, holds the bow of each code's
       deviation from the sum of its units at 15 ppm at every corner and in
       every sample.
     - CI: the rows ``code_linearity`` and ``code_linearity_mc`` of the
       ``units`` bench in ``signoff run signoff/dac1.toml``, and
       ``tests/test_unit_model.py`` for the figure, with the first drawing's
       code table worked by hand. The trace and the remedies tried are in the
       DAC1 datasheet, Code linearity.
   * - 21
     - One ``units`` run took 59 s to 80 s, not the 10 s of the plan, so the
       ``dac1`` sign-off took 56 to 62 processor-minutes, about 31 minutes of
       CI on two cores before the DWA bench, DAC2 and the ladder are added.
     - medium
     - The ``dac1`` sign-off is held to 40 processor-minutes by the deck,
       the extraction view or the number of periods, never by a row's
       corners or samples. The redrawn cell extracts 307 transistors against
       386 (MP of 6 fingers, a one-finger VX switch beside an 8-finger one in
       place of 16 fingers, a VCMI switch of 3 fingers), the deck draws each
       fall in 5 steps instead of 10, and CI's time is measured on two
       cores. The ``dwa`` bench keeps the time-step tolerance that XSPICE
       would lower, which takes one run from 62 s to 39 s; with it and its
       fault the whole CI run took 29 processor-minutes, and 33 once the
       layout matching check and its eight faults were added. The charge
       tolerance of case 26 doubled the time of a ``units`` run, and the
       ``dac1`` run now takes about 37 minutes on two cores, about 75
       processor-minutes, so the 40 are missed again. That bound is listed
       in ``signoff/pending``. The ``dac2`` run, on the netlist with wire
       resistance, took 51 processor-minutes on eight cores, and with it
       ``.ci/run`` took 72 minutes on two cores of the development machine
       (DAC2 datasheet, Sign-off). That is listed in ``signoff/pending``.
     - The ``.ci/run`` time under ``taskset -c 0,1`` and the processor
       time of ``signoff run signoff/dac1.toml``, in the DAC1 datasheet,
       Sign-off.

   * - 22
     - The ``settle`` bench took the 0.01 % band about the charge at the end
       of PH2, while the settling row takes it about the charge at the end
       of the period. The step when the VX switch opens (2.8 fC at the ff
       corners, against a band of 2.23 fC) and the dip of VTOP while the
       plates return in PH1 (3.8 fC in VX at ff_hot) then keep the charge
       outside the band until PH2 ends, and the row reads 599 ns and 613 ns
       at ff_cold and ff_hot. Under the old reading the first drawing's
       steps of 66 fC to 118 fC failed at every corner.
     - medium
     - The bench now takes the band as the row words it and prints the
       reading about the end of PH2 beside it as ``ph2_settle_ns``. The
       top-plate switches were redrawn. The wide VX switch is a T-switch
       whose middle node is held at VCMI while it is off, and a dummy on
       VX, driven by the complement of the narrow switch's locally buffered
       gate, takes back the narrow switch's charge (DAC1 datasheet,
       Settling). The step is at most 0.10 fC and the PH1 excursion at
       most 0.87 fC on both netlists.
     - CI: the ``settling`` row of ``signoff/dac1.toml`` and the
       ``settling_rc`` row of ``signoff/dac1_rc.toml`` at every corner, met
       at worst with 115.35 ns and 135.95 ns, and the planted faults
       ``dummy_in_phase`` and ``hold_on_gf``. ``tests/test_benches.py`` runs
       the bench on a stand-in whose VX switch couples 0.99 fC and 1.35 fC
       into VX as it opens, against a band of 1.2 fC, and checks
       ``ph1_excursion_fc`` against a coupled dip in both signs.
       ``tests/test_switch_charge.py`` compares the step and the wiring part
       of the PH1 excursion with hand estimates.
   * - 23
     - With the first drawing's 16-finger VCMI switch, the charge that it
       leaves on VTOP at the end of PH1 gave every period −38 fC to −45 fC
       of code-0 charge, no longer cancelled by the narrow VX switch. Against
       a unit charge measured alone, code 12 then reads 0.27 unit of level
       error at ff_hot, above the 0.1 unit of the DWA level error row.
     - high
     - The VCMI switch has 3 fingers, which leaves −7.3 fC to −9.7 fC (0.058
       unit at code 12 read the same way), and still holds VTOP above
       0.018 V while the plates return.
     - CI: ``offset_fc`` of the ``units`` bench at every corner, and the
       ``vtop_min`` row. Since the settling redraw of case 22 the code-0
       charge reads −5.65 fC to 0.81 fC, and the ``dwa_level_error`` row
       reads 0.0042 to 0.0335 unit at the five corners, worst at ff_hot,
       with the mean unit charge taken from units selected alone, as the
       row defines it.
   * - 24
     - With the 16-finger VCMI switch, single-unit periods of the ``units``
       deck scattered by up to 0.13 fC between solver tolerances, so
       ``code_linearity`` read from −7.1 ppm to 8.6 ppm at tt and 4.89 ppm at
       ss_cold against 0.83 ppm at reltol 1e-6.
     - medium
     - With the 3-finger VCMI switch the same settings spread by 0.4 ppm at
       tt. The deck's settings stay as they are, because reltol 1e-6 takes
       six times as long.
     - By hand: the solver table of the DAC1 datasheet, Charge measurement,
       at tt only.
   * - 25
     - The linearity needs conditions that the specification does not name:
       at ss_hot ``code_linearity`` reads 28.8 ppm with 108 ns of PH2 and
       34.5 ppm with 100 pF from each reference pin to ground.
     - low
     - The DAC1 port table asks for PH2 high for at least 150 ns, and its
       Limits of use allow no capacitance on the reference pins (case 27).
     - By hand: runs on copies of the sign-off decks, in the DAC1 datasheet,
       Limits of use. Not in CI.

   * - 26
     - With the T-switch and the local gates of the settling redraw, the
       ``units`` deck under ngspice's default charge tolerance of 10 fC read
       units 0 and 11 and code 1 about 13 fC high at tt, so the unit ratio
       read 0.564 % and the code linearity 855 ppm, against 0.0139 % and
       0.87 ppm at reltol 1e-5.
     - high
     - The ``units`` and ``dwa`` decks set ``chgtol=1e-16``, which reads
       0.0146 % and 2.84 ppm at tt, and 8.91 ppm at ff_cold against 4.52 ppm
       at reltol 1e-5. Every tighter setting tried at tt took 124 s to
       176 s against its 88 s.
     - By hand: the solver table of the DAC1 datasheet, Charge measurement,
       at tt and ff_cold only. CI: the unit ratio and code linearity rows at
       every corner and in 30 samples, under the deck's settings.
   * - 27
     - The DACs fail with VCMI through 100 Ω, 20 ns of PH1, 50 pF on the
       references, or DAC2 clock edges of 0.15 ns.
     - medium
     - Both port tables and Limits of use bound these.
     - CI: the ``settle`` decks drive VCMI through 16 Ω.

Cases 11 and 12 come from the second review, cases 13 to 19 from the
review of the drawn array, cases 20 and 21 from the review of the DAC1
benches, cases 22 to 25 from an independent review of the change that
fixed case 20, case 26 from the redraw that fixed case 22, and case 27
from a review of the datasheets' conditions of use. Cases 11, 12 and 16
could not be simulated yet, because the parts they concern are not
built.
