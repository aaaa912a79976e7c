# DAC1

`dac1` is the whole 13-level feedback DAC: the capacitor array of "DAC1 capacitor array", one bottom-plate switch cell per unit in a row below it, the phase generator that delays the switches' turn-on, the two top-plate switches and a p-tap guard ring around everything. Every transistor is drawn by `mbale.devices.mos`, and the logic gates by `mbale.primitives.logic`. The schematic `schematic/dac1.spice` is written by hand.

During PH1 every bottom plate is held at VREFN and the common top plate VTOP is reset to VCMI. During PH2 the bottom plate of unit k moves to VREFP when SEL[k] is asserted and stays at VREFN otherwise, while VTOP is connected to VX. Each bottom-plate switch turns on a short delay after its phase rises and turns off as soon as its phase falls, so a plate moves only while VTOP is held, and the two switches of one unit are never on together.

You build it with `make gds`, which calls `mbale.blocks.dac1.dac1`. The cell is 210.05 µm by 190.18 µm, or 39946 µm² (the `dac1.area_um2` figure of `signoff run signoff/dac1.toml`), within the 0.04 mm² budget of the plan by 54 µm².

![Whole DAC1](figures/dac1.png)

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| VX | met2 | source bar of the left top-plate switch, top right | summing node of the first integrator |
| VCMI | met2 | source bar of the right top-plate switch, top right | top-plate reset level, 0.4 V |
| VREFP | met3 | upper rail below the array | reference, 1.3 V |
| VREFN | met3 | lower rail below the array | reference, 0.3 V |
| SEL0 to SEL11 | met3 | below the driver row, one per unit in unit order | unit selection, valid before PH2 rises |
| PH1, PH2 | met3 | risers at the right edge | non-overlapping clocks, active high |
| VDD | met1 | upper rail of the driver row | 1.8 V supply of the drivers and the n-well |
| VSS | met1 | lower rail of the driver row, joined to the guard ring | ground, substrate and dummy plates |

## Results

Every figure below comes from one `signoff run signoff/dac1.toml` on the layout described here, which ended OPEN because the DWA and INL rows are not built yet. The rows are judged on the netlist that Magic extracts from `dac1` with capacitance only (see Sign-off). The mismatch column is the worst of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | 30 samples, worst |
|---|---|---|---|---|---|---|---|
| `unit_ratio_error` (%) | ≤ 0.2 | 0.0147 | 0.0131 | 0.0129 | 0.0166 | 0.0171 | |
| `unit_ratio_error_mc` (%) | ≤ 0.2 | | | | | | 0.0556 (sample 13) |
| `settling` (ns) | ≤ 200 | 36.60 | 42.20 | 48.75 | 32.30 | 30.15 | |
| `vtop_min` (V) | ≥ −0.2 | 0.327 | 0.332 | 0.345 | 0.308 | 0.308 | |
| `unit_coupling` (fF) | ±1.0 | −0.297 | | | | | |

The 30 samples spread from 0.0191 % to 0.0556 %. The coupling row is one figure for every corner, because extracted metal coupling does not move with the corner. The DWA rows and the INL rows are listed in `signoff/pending`.

The `units` bench also prints these figures, which no row judges.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `unit_mean_fc`, mean unit charge (fC) | 2095.83 | 2345.52 | 2345.10 | 1859.91 | 1860.65 |
| `plate_error_uv`, worst selected plate from VREFP at the end of PH2 (µV) | 0.064 | 0.134 | 0.389 | 0.037 | 0.054 |
| `offset_fc`, charge of code 0 (fC) | 0.153 | 0.125 | 0.158 | 0.144 | 0.100 |
| `model_error_pct`, worst unit against its model (%) | 0.056 | 0.045 | 0.026 | 0.062 | 0.104 |
| `code_deviation_fc`, widest code from the sum of its units (fC) | −13.1 | −11.5 | −6.5 | −13.2 | −21.9 |
| `ph2_code_deviation_fc`, the same at the end of PH2 (fC) | −0.007 | −0.017 | −0.007 | −0.006 | −0.011 |

## Unit and code charges

The `units` bench runs one transient of the extracted `dac1` at 2.5 MHz. It selects one unit in each of 12 periods, then codes 0 to 12 in 13 more, with units 0 to n − 1 making code n. A period is PH2 followed by PH1, and SEL changes in the middle of the PH1 before its PH2. VX is held at VCMI by an ideal source, and an F element copies that source's current into a linear 10 pF meter capacitor. The charge of a period is the rise of the meter's voltage from the end of one PH1 to the end of the next, each read as the mean over 2 ns with vector masks. Charge that leaves VX while the plates of a code return is therefore counted against that code. The bench writes the 12 unit charges and the 13 code charges to `units.txt` and `codes.txt` in its run folder, for the behavioural loop.

`ratio_error_pct` is the worst |Q_k / mean(Q) − 1| of the 12 unit charges as read, each including the small charge that the top-plate switches leave in every period (the code-0 charge). The post script `mbale.checks.unit_model` takes the code-0 charge out of each unit, compares it with 2·Ca·(w + dw)(l + dw) of its two MIMs at the run's capacitor corner plus its extracted capacitance to VTOP and to VX, and prints the worst distance. At tt the model of unit 0 is 2007.04 fF of MIM plus 87.18 fF of wiring, and the bench reads 2095.37 fC, 0.055 % more. Every unit sits between 0.054 % and 0.056 % above its own model at tt, so the model follows each unit's wiring to within about 10 ppm, and the common excess is charge that the switches add in every period.

The code charges at tt are these. The sum of a code's units is the code-0 charge plus each unit's charge less the code-0 charge.

| Code | Charge (fC) | Sum of its units (fC) | Deviation (fC) | Deviation (ppm of the code) |
|---|---|---|---|---|
| 0 | 0.15 | 0.15 | 0.00 | |
| 1 | 2095.52 | 2095.52 | 0.00 | 0 |
| 2 | 4190.70 | 4191.22 | −0.53 | −125 |
| 3 | 6285.66 | 6286.95 | −1.29 | −205 |
| 4 | 8380.50 | 8382.69 | −2.19 | −261 |
| 5 | 10475.21 | 10478.39 | −3.17 | −303 |
| 6 | 12569.54 | 12573.76 | −4.22 | −336 |
| 7 | 14663.98 | 14669.31 | −5.34 | −364 |
| 8 | 16758.62 | 16765.14 | −6.52 | −389 |
| 9 | 18853.23 | 18861.03 | −7.79 | −413 |
| 10 | 20947.71 | 20956.91 | −9.20 | −439 |
| 11 | 23041.88 | 23052.74 | −10.85 | −471 |
| 12 | 25135.18 | 25148.28 | −13.11 | −521 |

The deviation grows about with the square of the code at every corner and reaches −21.9 fC at code 12 at ff_hot. It is not there at the end of PH2. The bench also reads every period's charge at the end of its PH2, and there each code is the sum of its units within 0.02 fC at every corner (`ph2_code_deviation_fc`), so the whole deviation appears while PH2 falls and the VX switch turns off. Its cause in the turn-off has not been traced. Because it depends on the code and not on which units are selected, no selection shapes it, and the behavioural loop must add it to DAC1's output before the INL rows can be judged.

## Settling

The `settle` bench selects all 12 units, steps them from VREFN to VREFP in one PH2 after a reset PH1, and returns them in the following PH1. Its PH2 lasts 600 ns, three times the PH2 of a 2.5 MHz clock, so that a step slower than the 200 ns of the settling row reads as such. VREFP and VREFN are each driven through 100 Ω from ideal sources, and VX is held at VCMI by the same ideal source and meter as in the `units` bench, read from the end of the reset PH1. `settle_ns` is the time from the start of the PH2 edge until the charge stays within 0.01 % of its value at the end of PH2. The band is taken about the end of PH2 and not about the end of the period, because the charge into VX drops by 93 fC at tt (0.37 % of the step, 66 fC to 118 fC over the corners) when PH2 falls and the VX switch turns off. That step is the same in every period, and the `units` bench counts it. `vtop_min_v` is the lowest VTOP over the whole period, PH1 included, where the 12 plates return while MRESET holds VTOP.

At ss_cold the bench reads 48.75 ns. The `switch_resistance` bench on the same netlist gives MP 264.87 Ω and MDUMP 18.07 Ω, and the `units` bench gives 2345.1 fC per unit, so τ = (100 Ω + 264.87 Ω / 12 + 18.07 Ω) · 12 · 2.3451 pF = 3.944 ns and 9.2 τ = 36.3 ns. With the 2.55 ns from the PH2 edge to the turn-on of MP (`switch_check` on the same netlist), the estimate is 38.9 ns, 20 % short of the bench. The estimate is a small-signal one. When the 12 plates start to move, their current through the shared 100 Ω pulls VREFP down until MP, whose gate drive at ss_cold is only 0.28 V above its threshold, carries little current, so the first part of the step is a slew. A copy of that run with VREFP written out shows VREFP at 1.11 V 4 ns after the PH2 edge and still below 1.16 V 15 ns after it, while the plates climb from 0.3 V to 1.0 V. With wire resistance (`signoff sim signoff/dac1_rc.toml settle --corner tt`) the bench reads 40.15 ns at tt, against 36.60 ns on the signed-off netlist.

## Charge measurement

The meter deck is proven on ideal parts. `tests/test_benches.py` runs the `units` deck on `tests/cases/units/ideal_dac1.spice`, a stand-in with linear capacitors and ideal switches, with one unit of exactly 1.02 times the others. It reads 1.0200 within 10 ppm under the deck's own solver settings and under `reltol=1e-5 maxord=1`, and reads each code as the sum of its capacitors within 10 ppm. The same file checks `ratio_error_pct` with the worst unit first, last, large and small, `plate_error_uv` against a single RC by hand, and `settle_ns` and `vtop_min_v` against the time constant and the divider of an ideal path, among them a path that settles in 205 ns and one whose VTOP dips to −0.21 V, each just past its row's limit.

On the extracted cell the charge is sensitive to how the solver steps through the fall of PH2. With 1 ns ramps drawn as plain PULSE sources, the solver crossed the turn-off of the VX switch in steps of up to 0.3 ns, and single unit charges moved by up to 5 fC (0.25 %) between solver settings. In the first signoff run with such clocks, 8 of 30 samples read 0.18 % to 0.23 %. In each of the four that were examined (samples 10, 25, 26 and 28) the high figure came from one or two units 4 fC to 5 fC below the rest. Copies of the decks of samples 10, 26 and 28, run under the tool's ngspice start-up file, moved those units back with other solver settings or with the stepped falls below. The deck therefore draws both falls as ten 100 ps steps. With them, copies of the deck of sample 10 read every unit within 0.01 fC of each other with gear at 20 ns and at 5 ns maximum steps and with the trapezoidal rule at 2 ns, and within 0.11 fC of a run with plain clocks at reltol = 1e-5, which needs about three times the iterations. Sample 10 read 0.231 % in that first run and reads 0.032 % now.

## Switch cell

Each unit's slot is 15.5 µm wide. Its driver gates sit in the shared driver row, and its two switches sit above them, mirrored so that their gate pads face the row. The drains of both switches are joined on met2 and rise on met4 to the unit's joining bar, and the sources rise on met2 to their rails.

| Device | Size | On when | Gate driven by |
|---|---|---|---|
| MP, VREFP switch | pfet_01v8, 12 fingers of 3 µm, L = 0.15 µm | delayed PH2 AND SEL[k] | GP = NAND(P2D, SEL[k]) |
| MN, VREFN switch | nfet_01v8, 2 fingers of 3 µm, L = 0.15 µm | delayed PH1 OR (delayed PH2 AND NOT SEL[k]) | GN = NAND(HOLDB, P1DB), HOLDB = NAND(P2D, NOT SEL[k]) |
| MRESET | nfet_01v8, 16 fingers of 5 µm, L = 0.15 µm | PH1 | PH1 |
| MDUMP | nfet_01v8, 16 fingers of 5 µm, L = 0.15 µm | PH2 | PH2 |

The phase generator at the right end of the row makes P1DB and P2D from PH1 and PH2. Each phase passes a slow inverter (L = 2 µm, W = 0.42 µm on both sides) and an inverter, and a NAND of the phase with its delayed copy gives the delayed phase. It turns on late and off at once. The delayed phases run the length of the row on two met2 tracks.

The plan's target is 0.01 % settling of the whole path in under 50 ns at the worst corner, with 100 Ω in each reference. The extracted netlist adds 1.4 to 3.5 times the schematic's on-resistance to every switch, so the switches are sized on the extracted readings of the `switch_resistance` bench. The guide "DAC1 charge path time constant" gives the on-resistances by hand from the kit's model parameters, from the schematic and from the extracted cell, and the time constant τ = (100 Ω + R_bottom/12 + R_top)·12·Cu of the whole path with Cu = 2.344 pF at the high-capacitance corner. Its worst cases are these.

| Corner | Phase | Resistances from | τ | 9.2 τ |
|---|---|---|---|---|
| ss_hot | PH1, plates to VREFN | extracted `dac1` | 5.262 ns | 48.41 ns |
| ss_cold | PH2, plates to VREFP | extracted `dac1` | 5.122 ns | 47.12 ns |
| ss_hot | PH1 | schematic | 4.201 ns | 38.65 ns |
| ss_hot | PH1 | hand | 4.095 ns | 37.67 ns |

The extracted estimate meets the target by 1.6 ns. The `settle` bench below measures 48.75 ns at ss_cold, longer than these estimates because the first part of the step is a slew (see Settling).

## Switch-level check

The `switch_check` bench runs three clock periods at 2.5 MHz on the extracted `dac1`, with 1 ns edges, 10 ns between the phases, VX held at VCMI and each reference driven through 100 Ω. The even units are selected in the first and third PH2 and the odd units in the second. The post script `mbale.checks.switching` reads every driver gate and prints the longest time that both switches of any unit are on, and the least delay from each phase's rise to the turn-on of the switches that it controls. No row of the specification judges these figures. You run it on the netlist with wire resistance with

    make switch-check

which calls `signoff sim signoff/dac1_rc.toml switch_check --corner ss_cold` and draws the picture below from the run's `switch_check.txt`. The same bench runs on the signed-off netlist, which has capacitance only, with `signoff sim signoff/dac1.toml switch_check --corner ss_cold`. The first column below took 1 min 52 s, extraction included, in a run made when `signoff/dac1.toml` itself still extracted wire resistance.

| Figure | ss_cold, with wire resistance | ss_cold, capacitance only | Meaning |
|---|---|---|---|
| `overlap_ns` | 0 | 0 | longest time that MP and MN of one unit are both on (GP below VDD − 0.4 V and GN above 0.4 V) |
| `p2_delay_ns` | 2.75 ns | 2.55 ns | least delay from PH2's rise to GP's fall in a selected unit |
| `hold_delay_ns` | 2.56 ns | 2.38 ns | least delay from PH2's rise to GN's rise in an unselected unit |
| `p1_delay_ns` | 1.56 ns | 1.46 ns | least delay from PH1's rise to GN's rise in a unit that was selected |
| `vtop_min_v` | 0.348 V | 0.344 V | lowest VTOP after the first PH1 |

Every unit's figures lie within 15 ps of these. The same bench on the schematic (`--schematic`, 8.8 s) gives no overlap, 1.46 ns, 1.33 ns and 0.90 ns for the three delays, and 0.183 V for VTOP. The extracted delays are longer because the drivers charge the switch gates through the extracted poly and wiring. The first stage of the delay was compared with a hand estimate on the schematic, in a run made before the switches were resized, which does not change that stage: the slow inverter's output falls 0.45 ns after PH1's rise, where its 23 µA of pull-down current at ss and −40 °C into about 3 fF gives 0.39 ns, or 0.45 ns with the Miller charge.

![Driver gates, bottom plates and VTOP around the first PH2 rise at ss_cold](figures/dac1_switch_check.png)

## Layout

The array keeps its own cell, with its joining bars below it. Below them, the VREFP and VREFN rails run on met3 over the whole row, then come the switches, a p-tap strip tied to the ring, and the driver row with its VSS and VDD rails. The driver row's n-well runs the length of the row and would cut the NMOS switches off from the row's VSS taps, so the p-tap strip above the switches keeps every n-diffusion within 15 µm of a tap. The top-plate switches sit right of the VTOP bar at the top, with VTOP brought to their drains on a met5 tongue of the bar and a via stack.

![Switches and drivers of units 0 and 1](figures/dac1_switches.png)

## Sign-off

These runs were made on the layout described here.

| Command | Result | Duration |
|---|---|---|
| `signoff run signoff/dac1.toml` | OPEN: drc, lvs and pex pass for `dac1_array` and `dac1`, the area goal passes, the rows `unit_ratio_error`, `unit_ratio_error_mc`, `settling`, `vtop_min` and `unit_coupling` are met, the DWA and INL rows are open, and the nine planted faults of that run are caught (the tenth, `no_dummy_ring`, was added after it) | 12 min 29 s on 8 cores, 56 min of processor time |
| `signoff run signoff/primitives.toml` | OPEN: drc, lvs and pex pass for all 16 test cells; no row judges them yet | 11.6 s |
| `signoff sim signoff/dac1.toml switch_check --corner ss_cold`, run while that configuration still extracted wire resistance, as `signoff/dac1_rc.toml` does now | the first column of the switch-level check | 1 min 52 s |
| `signoff sim signoff/dac1.toml switch_check --corner ss_cold` | the second column | under 1 min |
| `signoff sim signoff/dac1.toml switch_resistance --corner tt,ss_cold,ss_hot`, run while that configuration still extracted wire resistance | the extracted on-resistances of "DAC1 charge path time constant" | 62 s |
| `signoff sim signoff/dac1.toml switch_resistance --corner ss_cold,ss_hot,tt` | the on-resistances of the signed-off netlist (Settling) | under 1 min |
| `signoff sim signoff/dac1_rc.toml settle --corner tt` | 40.15 ns with wire resistance | about 4 min |

In the sign-off run each `units` run took 59 s to 80 s and each `settle` run 25 s to 29 s, with eight runs at a time. The plan budgets 10 s for one `units` run and 15 min of one core for the whole `dac1` run, and both are missed by about six and four times. The 25 periods of the deck, the 434 transistors of the extracted cell and the stepped falls that the charge needs set the time of a run, and the 35 runs of the rows and the 10 of the two faults on the unit ratio row set the number.

The shrunk_switch fault draws the VREFP switch of unit 5 with fingers of half the width, in the layout only. LVS reports `XSW5/MP` with half the schematic's width. LVS compares width and length but never the finger count, so `tests/test_dac1.py` counts every switch's fingers against the schematic.

Sign-off extracts `dac1` with capacitance only (`parasitics = "c"`). With Magic's resistance networks, the meshes of the VSS and VDD nets alone hold about 8,500 of the netlist's 11,400 resistors, and in trial runs of an early version of the `units` deck one run at tt took 284 s with them, most of it in matrix factorisation, against 59 s with capacitance only. The 35 runs of the units rows would not fit the CI budget. The unit ratio rows depend only on the extracted capacitances, which both extractions share. The settling row loses the wire resistance, which lengthens the step by about 10 % at tt (Settling). `signoff/dac1_rc.toml` keeps the netlist with wire resistance for the timing benches, and CI does not run it.

The planted faults of the unit capacitors are these.

| Fault | Draws | Caught by | Figure in the faulty copy |
|---|---|---|---|
| `cap_2pct_large_lvs` | both halves of unit 3 2 % long in one side (`cap_2pct_large.patch`) | `lvs` | `XARRAY/XC3a` area 1009.9 µm² against 990.12 µm² |
| `cap_2pct_large_ratio` | the same patch | `spec:unit_ratio_error` | 1.812 % to 1.827 % over the five corners |
| `half_unit_1pct_large` | one half of unit 3 1 % larger in area (`half_unit_1pct_large.patch`), within the 1 % tolerance of LVS | `spec:unit_ratio_error` | 0.451 % to 0.456 % |
| `no_dummy_ring` | `dac1_array` without its ring of dummy half-units (`no_dummy_ring.patch`) | `tests/test_layout.py` | `test_dac1_ring_is_full` and `test_dac1_ports_labelled` fail |

The dummy ring is checked on the records that the drawing code returns. The check of the plan that reads the ring from the GDS, `mbale.checks.matching` behind `make check-layout`, is not built yet.

The DWA rows wait for the DWA pointer logic, and the INL rows for the behavioural loop that will run as the `units` bench's post script. They stay listed in `signoff/pending`.
