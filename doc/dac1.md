# DAC1

`dac1` is the whole 13-level feedback DAC: the capacitor array of "DAC1 capacitor array", one bottom-plate switch cell per unit in a row below it, the phase generator that delays the switches' turn-on, two switches from the common top plate VTOP to VX, the one-shot that times the wider of them, the switch from VTOP to VCMI and a p-tap guard ring around everything. Every transistor is drawn by `mbale.devices.mos`, and the logic gates by `mbale.primitives.logic`. The schematic `schematic/dac1.spice` is written by hand.

During PH1 every bottom plate is held at VREFN and VTOP is reset to VCMI. During PH2 the bottom plate of unit k moves to VREFP when SEL[k] is asserted and stays at VREFN otherwise, while VTOP is connected to VX. Each bottom-plate switch turns on a short delay after its phase rises and turns off as soon as its phase falls, so a plate moves only while VTOP is held, and the two switches of one unit are never on together. VTOP reaches VX through a 40 µm switch for the first 20 ns to 56 ns of PH2 and through a 2.5 µm switch for all of PH2, so that only the narrow switch opens while the plates hold the code (see Code linearity).

You build it with `make gds`, which calls `mbale.blocks.dac1.dac1`. The cell is 210.05 µm by 190.18 µm, or 39946 µm² (the `dac1.area_um2` figure of `signoff run signoff/dac1.toml`), within the 0.04 mm² budget of the plan by 54 µm².

![Whole DAC1](figures/dac1.png)

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| VX | met2 | source bars of the two VX switches, top right | summing node of the first integrator |
| VCMI | met2 | source bar of the VCMI switch, top right | top-plate reset level, 0.4 V |
| VREFP | met3 | upper rail below the array | reference, 1.3 V |
| VREFN | met3 | lower rail below the array | reference, 0.3 V |
| SEL0 to SEL11 | met3 | below the driver row, one per unit in unit order | unit selection from the DWA pointer (see Element selection), steady from before PH2 rises until PH2 falls |
| PH1, PH2 | met3 | risers at the right edge | non-overlapping clocks, active high, 2.5 MHz or slower, PH2 high for at least 150 ns and low for at least 30 ns (see Limits of use) |
| VDD | met1 | upper rail of the driver row | 1.8 V supply of the drivers, the one-shot and the n-well |
| VSS | met1 | lower rail of the driver row, joined to the guard ring | ground, substrate and dummy plates |

## Results

Every figure below comes from `signoff run signoff/dac1.toml` on the layout described here, in the two-core CI run of Sign-off, except the lines with wire resistance, which come from `signoff sim signoff/dac1_rc.toml settle` (not run in CI). The run ended OPEN: the settling row is not met at ff_cold and ff_hot (see Settling), and the INL rows are not built yet. The rows are judged on the netlist that Magic extracts from `dac1` with capacitance only. The mismatch column is the worst of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | 30 samples, worst |
|---|---|---|---|---|---|---|---|
| `unit_ratio_error` (%) | ≤ 0.2 | 0.0143 | 0.0128 | 0.0128 | 0.0163 | 0.0161 | |
| `unit_ratio_error_mc` (%) | ≤ 0.2 | | | | | | 0.0516 (sample 11) |
| `code_linearity` (ppm) | ≤ 15 | 0.98 | 1.33 | 0.68 | 2.83 | 2.19 | |
| `code_linearity_mc` (ppm) | ≤ 15 | | | | | | 1.76 (sample 20) |
| `settling` (ns), capacitance only, as judged | ≤ 200 | 50.00 | 140.95 | 62.35 | 599.1 | 613.4 | |
| the same with wire resistance, not judged | | 614.05 | 615.1 | 98.00 | 613.15 | 614.95 | |
| `ph2_settle_ns`, band about the end of PH2, capacitance only (ns) | | 59.55 | 109.95 | 72.35 | 67.80 | 28.40 | |
| the same with wire resistance (ns) | | 86.00 | 110.95 | 109.35 | 84.15 | 64.25 | |
| `dwa_level_error` (unit charges) | ≤ 0.1 | 0.0432 | 0.0363 | 0.0342 | 0.0492 | 0.0576 | |
| `dwa_usage_spread` (selections) | ≤ 1 | 1 | 1 | 1 | 1 | 1 | |
| `vtop_min` (V) | ≥ −0.2 | 0.120 | 0.086 | 0.181 | 0.172 | 0.018 | |
| `unit_coupling` (fF) | ±1.0 | −0.297 | | | | | |

The 30 samples spread from 0.0190 % to 0.0516 % in unit ratio and from 0.74 ppm to 1.76 ppm in code linearity. The settling row is listed in `signoff/pending`. The coupling row is one figure for every corner, because extracted metal coupling does not move with the corner. `code_linearity` and `code_linearity_mc` are rows of the project's own. The DWA rows are judged on the pointer logic co-simulated with the extracted cell (see Element selection). The INL rows are listed in `signoff/pending`.

The `units` bench and its post script also print these figures, which no row judges.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `unit_mean_fc`, mean unit charge, code-0 charge included (fC) | 2086.32 | 2336.64 | 2337.08 | 1850.34 | 1848.94 |
| `plate_error_uv`, worst selected plate from VREFP at the end of PH2 (µV) | 0.007 | 0.912 | 0.109 | 0.007 | 0.019 |
| `offset_fc`, charge of code 0 (fC) | −8.20 | −7.69 | −7.27 | −8.30 | −9.70 |
| `model_error_pct`, worst unit against its model (%) | 0.0005 | −0.0008 | −0.0001 | 0.0011 | 0.0011 |
| `code_deviation_fc`, widest code from the sum of its units (fC) | −0.125 | 0.161 | −0.033 | −0.259 | −0.246 |
| `ph2_code_deviation_fc`, the same at the end of PH2 (fC) | −0.018 | 0.159 | −0.012 | −0.030 | 0.013 |
| `code_endpoint_ppm`, code charges against their own end-point line (ppm) | 22.1 | 20.1 | 19.6 | 22.6 | 23.1 |

Over the 30 samples `code_deviation_fc` spreads from −0.170 fC to 0.212 fC and `code_endpoint_ppm` from 15.4 ppm to 79.8 ppm.

## Code linearity

The charge of a code must be the sum of the charges of its units, whatever the code, because no selection shapes a charge that depends on the code alone. Both the code charges and the unit charges are judged with VREFP and VREFN each driven through 100 Ω from ideal sources, the references of the settling row.

`code_linearity` is the figure of that. With Q(n) the charge of code n, Q_k the charge of unit k alone and D(n) = Q(n) − Q(0) − Σ_{k<n} (Q_k − Q(0)) the deviation of code n from the sum of its units, the figure is the greatest |D(n) − n·D(12)/12| over codes 0 to 12, in ppm of Q(12) − Q(0). The line through D(0) and D(12) is taken out because a deviation that grows in proportion to the code is a gain error of every unit alike. 15 ppm of full scale is about half an LSB at 16 bits in the loop. The post script also prints `code_endpoint_ppm`, the greatest |Q(n) − Q(0) − n·(Q(12) − Q(0))/12| in ppm of Q(12) − Q(0), which no row judges. It holds the mismatch of the units in the bench's fixed order as well, which a selection does shape. The kit's MIM mismatch of 0.015 % per unit alone gives it a standard deviation of about 22 ppm at code 6 (0.015 % · √3 / 12), and the 30 samples read 15.4 ppm to 79.8 ppm, so it could not be held at 15 ppm by any drawing of the array.

`tests/test_unit_model.py` checks both figures against hand values. From the code table of the first drawing at tt (below), code 6 is 12569.54 fC − 12573.76 fC = −4.22 fC short of its units and code 12 is −13.10 fC short, so code 6 lies −4.22 + 6/12 · 13.10 = 2.33 fC off the line, or 92.70 ppm of the 25135.03 fC full scale. The post script reads 92.70 ppm from the same table. The end-point figure is 84.78 ppm at code 5, both by hand and from the post script.

### What the first drawing did

The first drawing of `dac1` had one VX switch, MDUMP, of 16 fingers of 5 µm (80 µm) with PH2 on its gate. These runs are `signoff sim signoff/dac1.toml units --corner tt --samples 0` on that layout (commit 7ca777a), with the deck's two reference resistors changed in copies of `benches/units.sp`.

| References in the deck | `code_deviation_fc` | `ph2_code_deviation_fc` | `code_linearity` (ppm) | `plate_error_uv` |
|---|---|---|---|---|
| 100 Ω from ideal sources (as committed) | −13.106 | −0.007 | 92.75 | 0.064 |
| 1 mΩ from ideal sources | −0.041 | −0.008 | 0.31 | 0.0006 |
| 100 Ω with 200 pF at each DAC pin | +1.060 | +1.778 | 22.22 | 79.8 |

`code_linearity` in this table was worked from the `units.txt` and `codes.txt` that each run wrote, with the formula above. The code charges of the first row are these.

| Code | Charge (fC) | Sum of its units (fC) | Deviation (fC) |
|---|---|---|---|
| 0 | 0.15 | 0.15 | 0.00 |
| 1 | 2095.52 | 2095.52 | 0.00 |
| 2 | 4190.70 | 4191.22 | −0.53 |
| 3 | 6285.66 | 6286.95 | −1.29 |
| 4 | 8380.50 | 8382.69 | −2.19 |
| 5 | 10475.21 | 10478.39 | −3.17 |
| 6 | 12569.54 | 12573.76 | −4.22 |
| 7 | 14663.98 | 14669.31 | −5.34 |
| 8 | 16758.62 | 16765.14 | −6.52 |
| 9 | 18853.23 | 18861.03 | −7.79 |
| 10 | 20947.71 | 20956.91 | −9.20 |
| 11 | 23041.88 | 23052.74 | −10.85 |
| 12 | 25135.18 | 25148.28 | −13.11 |

### Trace

The deviation appears while PH2 falls. At the end of PH2 every code is its units' sum within 0.01 fC, and it vanishes with 1 mΩ references. The trace below went on from there with the hand-written schematic of the first drawing, on which one run takes about 3 s. Each run is a copy of the run folder of `signoff sim signoff/dac1.toml units --corner tt --samples 0 --schematic` at commit 7ca777a, with a deck of 7 periods that reads codes 0, 1, 3, 6, 9, 11 and 12 from the end of one PH1 to the end of the next, split at 390 ns and 408 ns of each period, the clocks and solver settings of the current `units` deck, and the one change that the row names. On the schematic every unit is the same, so the bow of the code charges against their own end-point line is the code linearity. The script that wrote these copies is not part of the repository.

| Change to the first drawing's schematic | Bow (ppm) | Where the bow arises |
|---|---|---|
| none | 125.0 | 124.7 ppm of it from 390 ns to 408 ns, while PH2 falls |
| references of 1 mΩ | 0.4 | |
| bottom-plate switches held on until 3 ns after PH2 has fallen (P2D from an ideal source) | 125.0 | unchanged, so the bottom switches open after the VX switch already |
| bottom-plate switches opened 2 ns before PH2 falls | −250.2 | worse: their own charge then reaches VX through the shared 100 Ω |
| VX switch replaced by an ideal switch of 10 Ω | 0.0 | |
| VX switch gate falling in 1 ns, 3 ns, 6 ns and 9 ns from an ideal source, bottom switches held until 6 ns to 9 ns after PH2 | 125.0, 123.1, 100.8, 85.7 | |
| VX switch of 40, 20, 12, 8, 6, 5 and 4 µm | 72.5, 36.2, 19.2, 10.8, 7.3, 5.2, 3.6 | |
| a capacitor of 2 pF, 10 pF or 30 pF from VTOP to VSS | 72.4, 18.8, 3.8 | |
| 12 pF from each reference pin to VSS inside the cell | 61.6 | |
| half-size dummy switch on VTOP, gate from an inverter of PH2 | 123.5 | |
| dummy switch on VTOP of half and of full size, gate from an ideal complement of PH2 | 79.0, 35.1 | |

The mechanism follows from these rows. When the VX switch opens at the end of PH2, part of its channel charge and of the charge that its falling gate couples through its overlap capacitance goes to VX, which is held, and part to VTOP. The part that goes to VTOP is set by the impedance from VTOP through the unit capacitors and the bottom-plate switches to the references. For code n that path is n plates through the VREFP switches and one shared 100 Ω in parallel with 12 − n plates through the VREFN switches and the other 100 Ω, so its conductance is n/(R_p + 100 Ω·n) + (12 − n)/(R_n + 100 Ω·(12 − n)). Without the shared resistance that conductance is linear in n and so is the charge, which is why 1 mΩ references remove the bow. With it the conductance is greatest near the middle code, less of the switch's charge reaches VX there, and the code charges bow. The charge is proportional to the width of the switch, which is why the narrower switches bow less, and a fixed capacitance on VTOP makes the load of VTOP the same for every code, at the price of its kT/C noise. Slowing the gate helps little, because VTOP's own time constant through that path is a few ns. Runs of the same kind at the other corners showed the bow worst at the fast corners: 209 ppm at ff_hot and 150 ppm at ff_cold for the 80 µm switch, and 11.0 ppm at ff_cold for a 5 µm one.

### Remedies tried on the extracted cell

Each remedy below was drawn, passed drc and lvs, and was run with `signoff sim signoff/dac1.toml units` and `signoff sim signoff/dac1.toml settle` (and `signoff/dac1_rc.toml settle`) at the corners named. The settle bench then still took its band about the end of PH2, the figure it now prints as `ph2_settle_ns`. The `units` deck of these runs already had the stepped falls and maximum step of Charge measurement.

| Remedy | `code_linearity` (ppm) | Settling about the end of PH2, capacitance only | The same with wire resistance | Outcome |
|---|---|---|---|---|
| VX switch of one 5 µm finger with PH2 on its gate | 1.6 to 8.3 at the corners, 3.0 to 7.6 in 30 samples | 59.8 ns to 159.7 ns (ss_hot) | 212.4 ns at ss_hot | linear, but 12 ns over the 200 ns limit at ss_hot with wire resistance, even about the end of PH2 |
| VX switch of two 5 µm fingers | 3.4 (ss_hot), 9.7 (tt), 20.2 (ff_cold) | 96.7 ns at ss_hot | 118.8 ns at ss_hot | fails the 15 ppm row at ff_cold |
| VX switch of two 2.5 µm or four 1.25 µm fingers | 18.6 and 44.0 at ss_hot | 172.0 ns and 186.1 ns at ss_hot | 190.1 ns and 207.2 ns at ss_hot | fails both |
| a 40 µm switch for the first 20 ns to 56 ns of PH2 beside a 2.5 µm switch for all of PH2, with the VCMI switch of 16 fingers | 0.98 to 4.89 at the corners, 0.71 to 6.64 in 30 samples | 28.5 ns to 111.5 ns | 63.4 ns to 112.7 ns | meets the 15 ppm row, but with −38 fC to −45 fC of code-0 charge (see The fix) |
| the same with the VCMI switch of 3 fingers (drawn) | 0.68 to 2.83 at the corners, 0.74 to 1.76 in 30 samples | 28.4 ns to 110.0 ns | 64.3 ns to 111.0 ns | meets the 15 ppm row; the settling row as worded is open (see Settling) |

A capacitor on VTOP was not drawn. The 10 pF that the trace needed for 19 ppm would take 1200 µm² as a MOS capacitor, against 54 µm² left in the area budget, and would add 1.4 kT/Cs of noise to the 5 kT/Cs of the sizing budget.

### The fix

VX is held by two switches in parallel. MBOOST, 8 fingers of 5 µm, carries the large current while the plates move. A one-shot turns it on with PH2 and off when its delay node has charged, 20 ns to 56 ns later (on the extracted cell GF crossed 0.9 V falling 32.8 ns after the PH2 edge at tt, 55.9 ns at ss_hot, 48.9 ns at ss_cold, 19.7 ns at ff_cold and 27.5 ns at ff_hot, read on copies of the settle runs). The charge it leaves as it opens while the plates hold the code goes to VX and VTOP like any other, but MDUMP is still on, so the part on VTOP returns to VX over the next 130 ns or more and none of it depends on the code at the end of PH2. MDUMP, one finger of 2.5 µm with PH2 on its gate, stays on for all of PH2 and is the only switch that opens while the plates hold the code. Its charge is 1/32 of the first drawing's 80 µm switch.

The VCMI switch MRESET opens at the end of PH1, when every plate is at VREFN, so its charge does not depend on the code. The part of it that stays on VTOP reaches VX in the next PH2, and with the first drawing's 16 fingers it gave a code-0 charge of −38 fC to −45 fC a period. The first drawing's 80 µm VX switch had left about as much of the opposite sign, and the two nearly cancelled (+0.10 fC to +0.16 fC). That charge is an offset in the loop. But against a unit charge measured alone, which holds it too, it reads as a level error of 11 · 44.67 / 1813.97 = 0.27 unit at code 12 at ff_hot, above the 0.1 unit of the DWA level error row. MRESET is therefore drawn with 3 fingers of 5 µm, which leaves −7.3 fC to −9.7 fC (0.058 unit at code 12 at ff_hot read the same way). It still holds VTOP above 0.018 V while the 12 plates return at ff_hot, against the −0.2 V of the `vtop_min` row.

With 1 mΩ references the drawn cell reads 4.81 ppm at tt (`signoff sim signoff/dac1.toml units --corner tt --samples 0 --at rref=1m`), against 0.98 ppm with the specified 100 Ω. All of the excess sits at code 12, whose charge up to the end of PH2 is within 0.10 ppm of its units' sum, so it arises after PH2, while the 12 plates return faster than they do through 100 Ω. It was not traced further, and it is within the row's limit.

The code charges at tt are these, from the sign-off run.

| Code | Charge (fC) | Deviation from its units (fC) | `code_linearity` (ppm) | `code_endpoint_ppm` (ppm) |
|---|---|---|---|---|
| 0 | −8.202 | 0.0000 | 0.00 | 0.00 |
| 1 | 2086.023 | −0.0010 | 0.37 | −11.44 |
| 2 | 4180.566 | −0.0057 | 0.60 | −10.26 |
| 3 | 6275.137 | −0.0122 | 0.75 | −7.92 |
| 4 | 8369.707 | −0.0200 | 0.86 | −5.64 |
| 5 | 10464.245 | −0.0286 | 0.93 | −4.62 |
| 6 | 12558.461 | −0.0380 | 0.97 | −16.41 |
| 7 | 14652.832 | −0.0630 | 0.39 | −22.05 |
| 8 | 16747.501 | −0.0584 | 0.98 | −15.81 |
| 9 | 18842.217 | −0.0697 | 0.95 | −7.73 |
| 10 | 20936.931 | −0.0827 | 0.84 | 0.29 |
| 11 | 23031.579 | −0.0988 | 0.62 | 5.69 |
| 12 | 25125.949 | −0.1247 | 0.00 | 0.00 |

The end-point column follows the systematic differences of the 12 units, which span 2094.23 fC to 2094.73 fC at tt, and not the code.

### Limits of use

The linearity rests on conditions that the specification does not name. These were found by an independent review of the change, on copies of the sign-off decks at the corners named, and were not run in CI.

| Condition | What was seen |
|---|---|
| PH2 high for at least 150 ns | with PH2 shortened at 2.5 MHz, `code_linearity` at ss_hot read 1.46, 4.54, 9.92 and 28.8 ppm for 188, 148, 128 and 108 ns of PH2, and 26.3 ppm at ss_cold for 108 ns |
| PH2 low for at least 30 ns | the one-shot's pulse was unchanged down to 30 ns of PH2 low, narrowed at ss_hot below that, and did not fire at 10 ns |
| no more than about 50 pF from each reference pin to ground behind its 100 Ω | at ss_hot `code_linearity` read 2.3, 6.3, 34.5 and 167 ppm with 20, 50, 100 and 200 pF, and settling about the end of PH2 117.7, 182.0 and 238.2 ns with 50, 100 and 200 pF |

These runs were made on the drawing with the 16-finger VCMI switch, which changes neither the PH2 path nor the one-shot.

## Unit and code charges

The `units` bench runs one transient of the extracted `dac1` at 2.5 MHz. It selects one unit in each of 12 periods, then codes 0 to 12 in 13 more, with units 0 to n − 1 making code n. A period is PH2 followed by PH1, and SEL changes in the middle of the PH1 before its PH2. VX is held at VCMI by an ideal source, and an F element copies that source's current into a linear 10 pF meter capacitor. The charge of a period is the rise of the meter's voltage from the end of one PH1 to the end of the next, each read as the mean over 2 ns with vector masks. Charge that leaves VX while the plates of a code return is therefore counted against that code. The bench writes the 12 unit charges and the 13 code charges to `units.txt` and `codes.txt` in its run folder, for the behavioural loop, and the same charges up to the end of PH2 to `ph2_units.txt` and `ph2_codes.txt`. The deck's reference resistance is the parameter `rref`, 100 Ω unless `--at rref=...` gives another.

`ratio_error_pct` is the worst |Q_k / mean(Q) − 1| of the 12 unit charges as read, each including the charge that the top-plate switches leave in every period (the code-0 charge, about −8 fC). The post script `mbale.checks.unit_model` takes the code-0 charge out of each unit, compares it with 2·Ca·(w + dw)(l + dw) of its two MIMs at the run's capacitor corner plus its extracted capacitance to VTOP and to VX, and prints the worst distance. At tt the model of unit 0 is 2094.216 fF and the bench reads 2094.226 fC, 4.8 ppm more, and every unit lies 4.5 ppm to 4.8 ppm above its model. The first drawing's units lay 0.055 % above theirs, a charge that its 80 µm VX switch added in every period.

## Element selection

The units are selected by the data-weighted-averaging pointer of `rtl/dwa_pointer.v`, the same Verilog for DAC1 (12 elements) and DAC2 (4 elements). On each rising edge of STROBE it asserts SEL for `CODE` elements from the pointer on, wrapping after the last element, and advances the pointer by `CODE`. The quantizer latches at the rise of PH1, so STROBE must rise later in PH1, once the quantizer has settled, and before PH2 rises. SEL then holds through PH2, and the switch cells ignore it during PH1.

| Port | Direction | Function |
|---|---|---|
| RESET_N | input | active low and asynchronous, clears the pointer and SEL |
| STROBE | input | takes CODE on its rising edge |
| CODE[3:0] (DAC2: CODE[2:0]) | input | number of elements to select, 0 to 12 (0 to 4); a larger code selects every element |
| SEL[11:0] (DAC2: SEL[3:0]) | output | one per element, to SEL0 to SEL11 of `dac1` |

You run its testbench with `make check-dwa`, which is part of `make test`. `rtl/tb_dwa_pointer.v` starts both sizes from reset and applies every code from every pointer position, reaching each position with a code that moves the pointer there. Then come full scale after zero and back, every code past full scale, a pass over all codes in which CODE moves again 20 ns after STROBE rises and in the middle of PH2, a STROBE while RESET_N is low, and a second reset during PH2. Each period has PH1 from 10 ns to 200 ns and PH2 from 210 ns to 398 ns. The code changes 5 ns after PH1 rises and STROBE rises at 100 ns.

| Check | When |
|---|---|
| SEL holds the next `CODE` elements from the pointer of the testbench's own model | 20 ns after STROBE rises, and 1 ns after PH2 rises |
| the number of SEL bits equals the code, or 12 (4) for a larger code | 1 ns after PH2 rises |
| SEL has not changed since PH2 rose | at the end of PH2 |
| no two elements' selection counts differ by more than one | after every period |
| SEL is all zero | while RESET_N is low |

The testbench prints a line for each pointer position and ends with `check-dwa: 1986 passed, 0 failed`, or exits with an error after `check-dwa failed`. `tests/test_dwa_rtl.py` plants six faults in copies of the pointer (`tests/faults/dwa_*.patch`: the wrap at 16, the falling edge of STROBE, STROBE obeyed during reset, only the all-ones code taken as full scale, a latch open while STROBE is high, and a pointer that advances one short) and checks that the testbench fails on each.

### Co-simulation with the extracted cell

The `dwa` bench of `signoff/dac1.toml` runs the pointer inside ngspice. `make rtl` compiles `rtl/dwa_pointer.v` with Icarus for 12 elements into `build/rtl/dwa_pointer_12.vvp`, and the deck loads it with the XSPICE model `d_cosim` (`simulation="ivlng"`). RESET_N, STROBE and the four code bits are voltage sources that reach it through an `adc_bridge` with a 0.6 V threshold, and its 12 SEL outputs drive SEL0 to SEL11 of the extracted `dac1` through a `dac_bridge` from 0 V to VDD with 1 ns edges. Icarus receives no level at time zero, so RESET_N starts high and falls at 5 ns, and the pointer is cleared by that edge. Clocks, references, meter and solver settings are those of the `units` bench. ngspice lowers the time-step tolerance `trtol` from 7 to 1 wherever an XSPICE device is present, so the deck sets `xtrtol=7` to keep the default. With `trtol` at 1 a run took 62 s instead of 39 s of processor time, and the level error moved by at most 0.0001 unit at any corner.

The sequence has 25 periods: code 0, then code 1 twelve times, which selects each unit alone once, then 0, 12, 0, 5, 12, 9, 0, 10, 6, 8, 3 and 11. It steps from 0 to full scale and back, and the pointer passes the last unit seven times, four of them in the middle of a code. The post script refuses a table whose pointer turns fewer than twice or that lacks either step. The charge of each period is read at the end of its PH1, so charge that leaves VX while the plates return is counted, and the code and SEL are read late in PH2. The deck writes one row a period to `dwa.txt`, and the post script `mbale.checks.dwa` prints:

| Figure | Meaning |
|---|---|
| `mean_unit_fc` | mean of the 12 charges of units selected alone, the code-0 charge included |
| `level_error_units` | worst \|charge of a period / mean unit charge − code\| over the 25 periods |
| `usage_spread` | greatest difference between the selection counts of any two units, after every period |

These are the figures of `signoff run signoff/dac1.toml` (see Sign-off).

| Corner | `level_error_units` (≤ 0.1) | worst period | `usage_spread` (≤ 1) | `mean_unit_fc` |
|---|---|---|---|---|
| tt | 0.0432 | code 12 | 1 | 2086.3 |
| ss_hot | 0.0363 | code 12 | 1 | 2336.6 |
| ss_cold | 0.0342 | code 12 | 1 | 2337.1 |
| ff_cold | 0.0492 | code 12 | 1 | 1850.3 |
| ff_hot | 0.0576 | code 12 | 1 | 1848.9 |

The level error is almost all the code-0 charge. Every period moves it once, while the mean unit charge carries it once per unit, so a code n period reads (1 − n) times the code-0 charge against n units: at tt, 11 × 8.20 fC / 2086.3 fC = 0.0432 for code 12. With 1 mΩ references (`signoff sim signoff/dac1.toml dwa --corner tt --at rref=1m`) the code-0 charge grows to −9.75 fC and the level error to 0.0514, so the 100 Ω references lower it rather than cause it.

The level figure was compared once with a count by hand from the `units` bench at tt: each period's charge taken as the code-0 charge of that bench plus its selected units' charges alone, each less the code-0 charge. `python3 doc/figures/dwa_hand_count.py UNITS_RUN DWA_RUN` prints both for each period. The count gives 0.04324 and the bench 0.04319. The single units agree to 0.001 fC, and the widest difference, 0.12 fC at code 12, is the deviation of code 12 from the sum of its units that the `units` bench prints as `code_deviation_fc` (−0.125 fC).

You redraw the picture below with `make dwa`, which runs the bench at tt.

![Codes, selected units with the pointer at the start of each period, and the level error, periods 13 to 24 at tt](figures/dac1_dwa.png)

The fault `tests/faults/dwa_wrap.patch` makes the pointer run over 16 positions and drops SEL for positions 12 to 15. The entry `dwa_wrap_level` of `signoff/dac1.toml` plants it and fails the `dwa_level_error` row, and `dwa_wrap_standalone` fails `make check-dwa`. On the ideal stand-in of `tests/test_benches.py` the patched pointer selects 8 units for the code 12 of period 14, a level error of 4 units, while the usage spread stays at 1.

## Settling

The `settle` bench selects all 12 units, steps them from VREFN to VREFP in one PH2 after a reset PH1, and returns them in the following PH1. Its PH2 lasts 600 ns, three times the PH2 of a 2.5 MHz clock, so that a step slower than the 200 ns of the settling row reads as such. VREFP and VREFN are each driven through 100 Ω from ideal sources, and VX is held at VCMI by the same ideal source and meter as in the `units` bench, read from the end of the reset PH1. `settle_ns` is the time from the start of the PH2 edge until the charge stays within 0.01 % of its value at the end of the period, over PH2 and the PH1 after it, as the row words it. `ph2_settle_ns` is the same within PH2 about the charge at the end of PH2, which leaves out the step `step_fc` when MDUMP opens and whatever moves VX in PH1. Until this drawing the bench printed only that second figure as `settle_ns`, and the row was judged on it. `vtop_min_v` is the lowest VTOP over the whole period, PH1 included, where the 12 plates return while MRESET holds VTOP.

The transfer settles in two parts. While GF is high, the plates charge through MBOOST and MDUMP in parallel, and after GF falls, MDUMP alone settles what is left. While MBOOST is on, the charge into VX stands 48 fC to 57 fC above its final value, about the charge of MBOOST's channel, and most of that returns when MBOOST opens. `ph2_settle_ns` is therefore about the GF fall time plus a few time constants of the narrow path, and the slowest corner is ss_hot, where both the one-shot and MDUMP are slowest. The guide "DAC1 charge path time constant" gives the on-resistances of both paths by hand and from the `switch_resistance` bench, and their time constants against `ph2_settle_ns`. With wire resistance `ph2_settle_ns` is longer at every corner, by 1.0 ns at ss_hot and by up to 37 ns at ss_cold, and reaches 110.95 ns at ss_hot.

As the row words it, the settling row is not met. At ff_cold and ff_hot the step when MDUMP opens, 2.81 fC and 2.84 fC, is larger than the band of 2.23 fC, so the charge never stays inside it before PH2 ends, and `settle_ns` reads 599.1 ns and 613.4 ns. At ff_hot VTOP also dips to 0.02 V while the plates return in PH1, which moves the charge in VX by 3.8 fC for a few ns through the capacitance of the VX switches, and this sets the 613.4 ns. With wire resistance the same happens in PH1 at tt, ss_hot, ff_cold and ff_hot. A drawing that meets the row as worded needs a step at the end of PH2 well under the band and a VCMI switch that holds VTOP up while the plates return, without the code-0 charge of a wide one (see The fix). A 1.5 µm MDUMP gives a step of 1.7 fC, but it reads 613.3 ns at ff_hot and 172.3 ns at ss_hot and raises the code linearity to 7.4 ppm at the slow corners, so it was not kept. The row stays listed in `signoff/pending` with these figures.

## Charge measurement

The meter deck is proven on ideal parts. `tests/test_benches.py` runs the `units` deck on `tests/cases/units/ideal_dac1.spice`, a stand-in with linear capacitors and ideal switches, with one unit of exactly 1.02 times the others. It reads 1.0200 within 10 ppm under the deck's own solver settings and under `reltol=1e-5 maxord=1`, and reads each code as the sum of its capacitors within 10 ppm. The same file checks `ratio_error_pct` with the worst unit first, last, large and small, `plate_error_uv` against a single RC by hand, and `settle_ns` and `vtop_min_v` against the time constant and the divider of an ideal path, among them a path that settles in 205 ns and one whose VTOP dips to −0.21 V, each just past its row's limit. The hand value of `plate_error_uv` is that of the worst period, code 12, where the other 11 plates pull VREFP down for 100 Ω · 11 pF at the PH2 edge and so start the slow plate that much later.

On the extracted cell the charge is sensitive to how the solver steps. With 1 ns ramps drawn as plain PULSE sources the solver crossed the turn-off of the first drawing's VX switch in steps of up to 0.3 ns, single unit charges moved by up to 5 fC between solver settings, and 8 of 30 samples read 0.18 % to 0.23 % in unit ratio. The deck therefore draws both falls of the clocks as five 200 ps steps. Ten steps of 100 ps, as in the first deck, gave a ratio error 0.0001 % higher and a code linearity 0.04 ppm higher on the drawn cell at tt. With the narrow VX switch the plates also settle over most of each phase at the slow corners, and with the solver's steps up to 20 ns the code charges kept that settling in them: on a 5 µm switch at ss_hot the code linearity read 69.6 ppm with 20 ns steps and 6.5 ppm with 2 ns or 1 ns steps. The deck therefore limits the step to 2 ns.

The code linearity of the drawn cell at tt under other solver settings, on copies of the sign-off run's deck, is this.

| Settings | `code_linearity` (ppm) | `ratio_error_pct` | Time |
|---|---|---|---|
| the deck's (gear, reltol 1e-3, steps up to 2 ns) | 0.98 | 0.01425 | 37 s |
| steps up to 1 ns | 0.99 | 0.01426 | 53 s |
| reltol 1e-6, steps up to 1 ns, tstep 0.5 ns | 1.02 | 0.01425 | 221 s |
| reltol 1e-5 | 1.36 | 0.01419 | 106 s |
| reltol 1e-4 | 1.29 | 0.01428 | 70 s |
| reltol 1e-4, steps up to 1 ns | 1.39 | 0.01442 | 75 s |

The times are wall times with seven runs at once on eight cores. The spread is 0.4 ppm. It was far larger with the 16-finger VCMI switch: under the same settings that drawing read 0.98, 0.99, 1.02, 3.23, 8.61 and −7.13 ppm, because single-unit periods scattered by up to 0.13 fC at reltol 1e-4 while the code periods did not, and an independent run at ss_cold read 4.89 ppm with the deck's settings and 0.83 ppm at reltol 1e-6. The cause of that scatter was not traced beyond its tie to the larger switch. The other corners and the samples of the drawn cell were run with the deck's settings only.

## Switch cell

Each unit's slot is 15.5 µm wide. Its driver gates sit in the shared driver row, and its two switches sit above them, mirrored so that their gate pads face the row. The drains of both switches are joined on met2 and rise on met4 to the unit's joining bar, and the sources rise on met2 to their rails.

| Device | Size | On when | Gate driven by |
|---|---|---|---|
| MP, VREFP switch | pfet_01v8, 6 fingers of 3 µm, L = 0.15 µm | delayed PH2 AND SEL[k] | GP = NAND(P2D, SEL[k]) |
| MN, VREFN switch | nfet_01v8, 2 fingers of 3 µm, L = 0.15 µm | delayed PH1 OR (delayed PH2 AND NOT SEL[k]) | GN = NAND(HOLDB, P1DB), HOLDB = NAND(P2D, NOT SEL[k]) |
| MRESET, VCMI switch | nfet_01v8, 3 fingers of 5 µm, L = 0.15 µm | PH1 | PH1 |
| MBOOST, wide VX switch | nfet_01v8, 8 fingers of 5 µm, L = 0.15 µm | the first 20 ns to 56 ns of PH2 | GF from the one-shot |
| MDUMP, narrow VX switch | nfet_01v8, 1 finger of 2.5 µm, L = 0.15 µm | PH2 | PH2 |

The phase generator at the right end of the row makes P1DB and P2D from PH1 and PH2. Each phase passes a slow inverter (L = 2 µm, W = 0.42 µm on both sides) and an inverter, and a NAND of the phase with its delayed copy gives the delayed phase. It turns on late and off at once. The delayed phases run the length of the row on two met2 tracks.

The one-shot makes GF = PH2 AND NOT (PH2 delayed). PH2 is inverted, and an inverter of L = 4 µm, W = 0.42 µm on both sides charges its output CD and a 4 µm by 4 µm nfet gate capacitor from VDD once PH2 rises. An inverter turns CD into DLYB, and a NAND of PH2 and DLYB with an inverter after it drives GF. When PH2 falls, the same delay inverter discharges CD during PH1, so GF follows the next PH2 up at once. LVS compares the capacitor and the delay inverter by width and length like any other device.

## Switch-level check

The `switch_check` bench runs three clock periods at 2.5 MHz on the extracted `dac1`, with 1 ns edges, 10 ns between the phases, VX held at VCMI and each reference driven through 100 Ω. The even units are selected in the first and third PH2 and the odd units in the second. The post script `mbale.checks.switching` reads every driver gate and prints the longest time that both switches of any unit are on, and the least delay from each phase's rise to the turn-on of the switches that it controls. No row of the specification judges these figures. You run it on the netlist with wire resistance with

    make switch-check

which calls `signoff sim signoff/dac1_rc.toml switch_check --corner ss_cold` and draws the picture below from the run's `switch_check.txt`. The same bench runs on the signed-off netlist, which has capacitance only, with `signoff sim signoff/dac1.toml switch_check --corner ss_cold`.

| Figure | ss_cold, with wire resistance | ss_cold, capacitance only | Meaning |
|---|---|---|---|
| `overlap_ns` | 0 | 0 | longest time that MP and MN of one unit are both on (GP below VDD − 0.4 V and GN above 0.4 V) |
| `p2_delay_ns` | 2.57 ns | 2.39 ns | least delay from PH2's rise to GP's fall in a selected unit |
| `hold_delay_ns` | 2.57 ns | 2.40 ns | least delay from PH2's rise to GN's rise in an unselected unit |
| `p1_delay_ns` | 1.56 ns | 1.46 ns | least delay from PH1's rise to GN's rise in a unit that was selected |
| `vtop_min_v` | 0.269 V | 0.260 V | lowest VTOP after the first PH1 |

The bottom-plate switches turn on 2.4 ns after PH2 rises, so MBOOST, which GF turns on within a gate delay or two of PH2, holds VTOP before any plate moves. The first stage of the delay was compared with a hand estimate on the schematic of an earlier drawing, whose phase generator is the same: the slow inverter's output falls 0.45 ns after PH1's rise, where its 23 µA of pull-down current at ss and −40 °C into about 3 fF gives 0.39 ns, or 0.45 ns with the Miller charge.

![Driver gates, bottom plates and VTOP around the first PH2 rise at ss_cold](figures/dac1_switch_check.png)

## Layout

The array keeps its own cell, with its joining bars below it. Below them, the VREFP and VREFN rails run on met3 over the whole row, then come the switches, a p-tap strip tied to the ring, and the driver row with its VSS and VDD rails. The driver row's n-well runs the length of the row and would cut the NMOS switches off from the row's VSS taps, so the p-tap strip above the switches keeps every n-diffusion within 15 µm of a tap.

The one-shot is a short row of its own right of the last switch cell, mirrored onto the driver row so that the two share its VDD rail, with its own VSS rail on top, tied to the ring. Its delay capacitor sits above it, with its body bar bridged down to that rail. GF rises on met4 up the right edge, 0.5 µm clear of the array, beside the met3 risers of PH1 and PH2.

The top-plate switches sit right of the VTOP bar at the top: MBOOST, MDUMP, the VTOP via stack and MRESET from left to right. VTOP reaches their drains on a met5 tongue of the bar and the via stack, the two VX switches share their source bar, and their gates are reached by GF on met4, PH2 on met3 and, for MRESET, PH1 on met3.

![Switches and drivers of units 0 and 1](figures/dac1_switches.png)

## Sign-off

These runs were made on the layout described here.

| Command | Result | Duration |
|---|---|---|
| `.ci/run` on a clean clone, under `taskset -c 0,1` with an empty HOME | exit 0: `make check-dwa` 1986 checks passed, `make check-layout` 2 arrays passed, `make test` 596 passed and 3 expected failures, both sign-off runs OPEN with only the rows of `signoff/pending` open | 18 min 45 s, 32.9 min of processor time for the whole run |
| `signoff run signoff/dac1.toml`, within that run on two cores | OPEN: drc, lvs and pex pass for `dac1_array` and `dac1`, the area goal passes, the rows `unit_ratio_error`, `unit_ratio_error_mc`, `code_linearity`, `code_linearity_mc`, `dwa_level_error`, `dwa_usage_spread`, `vtop_min` and `unit_coupling` are met, the settling row is missed at ff_cold and ff_hot, the INL rows are open, all of them in `signoff/pending`, and the 14 planted faults are caught, the eight layout faults by `make check-layout` | 1079 s, of which spec 744 s and faults 334 s |
| `signoff run signoff/primitives.toml`, within that run | OPEN: drc, lvs and pex pass for all 16 test cells; no row judges them yet | 7 s |
| `signoff run signoff/dac1.toml` on eight cores, before the settle bench took its band as the row words it | the same figures but for the settling row | 5 min 31 s |
| `signoff sim signoff/dac1_rc.toml settle` | the settling figures with wire resistance | about 1.5 min |
| `signoff sim signoff/dac1.toml dwa --corner tt`, alone on one core | the tt column of the DWA rows | 43 s |
| `signoff sim signoff/dac1.toml dwa --corner tt --at rref=1m` | 0.0514 unit of level error with 1 mΩ references | not timed alone |
| `signoff sim signoff/dac1.toml units --corner tt --samples 0 --at rref=1m` | 4.81 ppm of code linearity with 1 mΩ references | 39 s |
| `make switch-check` | the first column of the switch-level check and its picture | 1 min 4 s |
| `signoff sim signoff/dac1.toml switch_check --corner ss_cold` | the second column | 7 s |

Within the two-core run each `units` run took about 30 s of one core, against 59 s to 80 s with eight runs at a time for the first drawing. The `dac1` run has 35 `units` runs for its rows and 10 for the two faults on the unit ratio row, 5 `settle` runs, 5 `dwa` runs for its rows and 5 for the wrap fault, and the coupling command. The whole of CI used 32.9 minutes of processor time, so the `dac1` run took less than that, within the 40 minutes that the review set for it. The plan's 10 s for one `units` run and 15 min of one core for the whole `dac1` run are still missed. The redrawn cell extracts 307 transistors against the first drawing's 386, and the deck draws each clock fall in 5 steps instead of 10, but it also limits the time step to 2 ns (Charge measurement).

The shrunk_switch fault draws the VREFP switch of unit 5 with fingers of half the width, in the layout only. LVS reports `XSW5/MP is pfet_01v8 W=18 L=0.15 in the schematic and W=9 L=0.15 in the layout`. LVS compares width and length but never the finger count, so `tests/test_dac1.py` counts every switch's fingers against the schematic, the two VX switches, MRESET and the delay capacitor among them.

Sign-off extracts `dac1` with capacitance only (`parasitics = "c"`). With Magic's resistance networks, the meshes of the VSS and VDD nets alone held about 8,500 of the first drawing's 11,400 resistors, and in trial runs of an early version of the `units` deck one run at tt took 284 s with them against 59 s with capacitance only. The unit ratio and code linearity rows depend on the extracted capacitances and on the switches, which both extractions share. The settling row loses the wire resistance (see Results and Settling). `signoff/dac1_rc.toml` keeps the netlist with wire resistance for the timing benches, and CI does not run it.

The planted faults of the unit capacitors are these.

| Fault | Draws | Caught by | Figure in the faulty copy |
|---|---|---|---|
| `cap_2pct_large_lvs` | both halves of unit 3 2 % long in one side (`cap_2pct_large.patch`) | `lvs` | `XARRAY/XC3a` area 1009.9 µm² against 990.12 µm² |
| `cap_2pct_large_ratio` | the same patch | `spec:unit_ratio_error` | 1.819 % to 1.838 % over the five corners |
| `half_unit_1pct_large` | one half of unit 3 1 % larger in area (`half_unit_1pct_large.patch`), within the 1 % tolerance of LVS | `spec:unit_ratio_error` | 0.453 % to 0.458 % |
| `no_dummy_ring` | `dac1_array` without its ring of dummy half-units (`no_dummy_ring.patch`) | `make check-layout` | every active half of the core's edge has no neighbour, `slot (0, 0) has no neighbour below, left` first |
| `dummy_capm_removed` | `dac1` with the capm of the dummy at slot (5, 3) left out (`dummy_capm_removed.patch`) | `make check-layout` | `grid: slot (5, 3) holds no capm` |
| `guard_ring_gap` | `dac1` with 10 µm of the left side of its guard ring cut out (`guard_ring_gap.patch`) | `make check-layout` | `the guard ring's tap is open` |

The last two are the layout edits that escaped DRC, LVS, the `units` bench and the layout tests in the review of the first drawing of `dac1`. `make check-layout` reads the array and the guard ring from the GDS (see the guide "Layout matching check").

The INL rows wait for the behavioural loop that will run as the `units` bench's post script, and stay listed in `signoff/pending`.
