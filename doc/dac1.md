# DAC1

`dac1` is the whole 13-level feedback DAC: the capacitor array of "DAC1 capacitor array", one bottom-plate switch cell per unit in a row below it, the phase generator that delays the switches' turn-on, the switches from the common top plate VTOP to VX and to VCMI with their local gates, the one-shot that times the wide VX switch and a p-tap guard ring around everything. Every transistor is drawn by `mbale.devices.mos`, and the logic gates by `mbale.primitives.logic`. The schematic `schematic/dac1.spice` is written by hand.

During PH1 every bottom plate is held at VREFN and VTOP is reset to VCMI. During PH2 the bottom plate of unit k moves to VREFP when SEL[k] is asserted and stays at VREFN otherwise, while VTOP is connected to VX. Each bottom-plate switch turns on a short delay after its phase rises and turns off as soon as its phase falls, so a plate moves only while VTOP is held, and the two switches of one unit are never on together. VTOP reaches VX through a T-switch of two 40 µm halves for the first 20 ns to 56 ns of PH2 and through a 2.5 µm switch, MDUMP, for all of PH2, so that only the narrow switch opens while the plates hold the code (see Code linearity). A dummy beside MDUMP takes back the charge that MDUMP leaves in VX as it opens, and the middle node of the T-switch is held at VCMI while the T-switch is off, so that VTOP's dip in PH1 does not reach VX (see Settling).

You build it with `make gds`, which calls `mbale.blocks.dac1.dac1`. That draws the cell with `mbale.primitives.dac_switches`, which draws DAC2 as well. The cell is 210.05 µm by 190.18 µm, or 39946 µm² (the `dac1.area_um2` figure of `signoff run signoff/dac1.toml`), within the 0.04 mm² budget of the plan by 54 µm².

![Whole DAC1](figures/dac1.png)

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| VX | met2 | upper terminal bar of the dummy, MDUMP and the T-switch's VX half, top right | summing node of the first integrator |
| VCMI | met2 | lower terminal bar of MRESET, top right | top-plate reset level, 0.4 V from a source of at most 16 Ω (see Limits of use) |
| VREFP | met3 | upper rail below the array | reference, 1.3 V |
| VREFN | met3 | lower rail below the array | reference, 0.3 V |
| SEL0 to SEL11 | met3 | below the driver row, one per unit in unit order | unit selection from the DWA pointer (see Element selection), steady from before PH2 rises until PH2 falls |
| PH1, PH2 | met3 | risers at the right edge | non-overlapping clocks, active high, 2.5 MHz or slower, PH1 high for at least 100 ns and PH2 high for at least 150 ns (see Limits of use) |
| VDD | met1 | upper rail of the driver row, carried up the right edge on met5 to the local gates at the top | 1.8 V supply of the drivers, the one-shot, the local gates and the n-wells |
| VSS | met1 | lower rail of the driver row, joined to the guard ring | ground, substrate and dummy plates |

## Results

Every figure below comes from the runs of Sign-off on the layout described here, with VCMI through 16 Ω in the `settle` deck: `signoff run signoff/dac1.toml` for every row but one, and `signoff run signoff/dac1_rc.toml` for the settling row on the netlist with wire resistance (`settling_rc`). The `dac1` run ended OPEN only because the INL rows are not built yet. Its rows are judged on the netlist that Magic extracts from `dac1` with capacitance only. The mismatch column is the worst of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | 30 samples, worst |
|---|---|---|---|---|---|---|---|
| `unit_ratio_error` (%) | ≤ 0.2 | 0.0146 | 0.0128 | 0.0125 | 0.0158 | 0.0155 | |
| `unit_ratio_error_mc` (%) | ≤ 0.2 | | | | | | 0.0475 (sample 28) |
| `code_linearity` (ppm) | ≤ 15 | 2.84 | 1.92 | 4.27 | 8.91 | 2.81 | |
| `code_linearity_mc` (ppm) | ≤ 15 | | | | | | 6.17 (sample 23) |
| `settling` (ns), capacitance only | ≤ 200 | 73.95 | 115.35 | 102.50 | 69.80 | 50.85 | |
| `settling_rc` (ns), wire resistance | ≤ 200 | 102.00 | 68.55 | 135.95 | 88.15 | 81.80 | |
| `dwa_level_error` (unit charges) | ≤ 0.1 | 0.0068 | 0.0044 | 0.0042 | 0.0112 | 0.0335 | |
| `dwa_usage_spread` (selections) | ≤ 1 | 1 | 1 | 1 | 1 | 1 | |
| `vtop_min` (V), VCMI through 16 Ω, no capacitance on the reference pins | ≥ −0.2 | 0.078 | 0.060 | 0.156 | 0.114 | −0.016 | |
| `unit_coupling` (fF) | ±1.0 | −0.297 | | | | | |

The 30 samples spread from 0.0155 % to 0.0475 % in unit ratio and from 1.50 ppm to 6.17 ppm in code linearity. The coupling row is one figure for every corner, because extracted metal coupling does not move with the corner. `code_linearity`, `code_linearity_mc` and `settling_rc` are rows of the project's own, the last a copy of the settling row that `tests/test_configs.py` holds to the locked one. The DWA rows are judged on the pointer logic co-simulated with the extracted cell (see Element selection). The INL rows are listed in `signoff/pending`. The figures of the `settle` bench that no row judges are given under Settling.

The `units` bench and its post script also print these figures, which no row judges.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `unit_mean_fc`, mean unit charge, code-0 charge included (fC) | 2093.22 | 2343.42 | 2345.22 | 1856.74 | 1852.97 |
| `plate_error_uv`, worst selected plate from VREFP at the end of PH2 (µV) | 0.007 | 1.113 | 0.253 | 0.007 | 0.019 |
| `offset_fc`, charge of code 0 (fC) | −1.29 | −0.93 | 0.81 | −1.85 | −5.65 |
| `model_error_pct`, worst unit against its model (%) | 0.0022 | 0.0010 | 0.0039 | −0.0046 | −0.0026 |
| `code_deviation_fc`, widest code from the sum of its units (fC) | 0.055 | −0.092 | −0.764 | 0.271 | 0.051 |
| `ph2_code_deviation_fc`, the same at the end of PH2 (fC) | 0.151 | −0.089 | −0.685 | 0.377 | 0.182 |
| `code_endpoint_ppm`, code charges against their own end-point line (ppm) | 21.7 | 19.9 | 20.0 | 19.5 | 23.2 |

Over the 30 samples `code_deviation_fc` spreads from −0.636 fC to 0.559 fC and `code_endpoint_ppm` from 13.0 ppm to 78.4 ppm.

## Limits of use

The rows of Results hold under the conditions of their benches. These further conditions were found in runs outside CI, each on copies of the sign-off decks or with `signoff sim --at`, with the one change named.

| Condition | What was seen |
|---|---|
| VCMI from a source of at most 16 Ω | `signoff sim` of the `settle` bench at every corner with `--at rcmi=` 1 mΩ to 100 Ω: DAC1's rows held up to 30 Ω on both netlists, and with 100 Ω its settling row failed at tt, ff_cold and ff_hot. DAC2 sets the limit (see the DAC2 datasheet). |
| PH1 high for at least 100 ns | with wire resistance at ss_hot and VCMI through 16 Ω, code 0 after code 12 read −1.56 fC with a PH1 of 100 ns, −6.71 fC with 80 ns and −4053 fC with 20 ns, against −0.90 fC after a PH1 of 180 ns and a band of 2.81 fC. The plates of the previous code return to VREFN only in PH1, so PH2 low for only 30 ns fails. |
| PH2 high for at least 150 ns | with PH2 shortened at 2.5 MHz, `code_linearity` at ss_hot read 1.46, 4.54, 9.92 and 28.8 ppm for 188, 148, 128 and 108 ns of PH2, and 26.3 ppm at ss_cold for 108 ns, on the drawing with the 16-finger VCMI switch, which changes neither the PH2 path nor the one-shot |
| VREFP and VREFN each through 100 Ω, with no capacitance added on the pins | capacitance on the pins fails. With 50 pF from each pin to ground and VCMI through 16 Ω, `vtop_min_v` read −0.344 V at tt and −0.393 V at ff_hot on the netlist with capacitance only, against the −0.2 V of its row, and `settle_ns` read 611.5 ns at ff_cold with wire resistance. |

The PH1 figures come from a copy of the `settle` deck, run by `signoff sim` from a configuration outside the repository, whose clocks give 200 ns of PH2 at code 12, the PH1 named, 200 ns of PH2 at code 0 and 180 ns of PH1. It reads the charge of the code-0 period under `chgtol=1e-16`, and at reltol 1e-6 with steps of at most 0.1 ns it read −1.5595 fC for 100 ns and −6.741 fC for 80 ns. Beyond the charge after 180 ns, the error falls by a factor of 8.8 every 20 ns from 60 ns to 100 ns (−51.19, −5.80 and −0.66 fC), a time constant of 9.19 ns. By hand, the PH1 path from the plates with wire resistance in the guide "DAC1 charge path time constant", 310.21 Ω at ss_hot, and the 16 Ω of VCMI give 326.2 Ω · 28.13 pF = 9.18 ns. The `units` and `dwa` benches hold VCMI with an ideal source.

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
| the same with the VCMI switch of 3 fingers (drawn until the settling redraw) | 0.68 to 2.83 at the corners, 0.74 to 1.76 in 30 samples | 28.4 ns to 110.0 ns | 64.3 ns to 111.0 ns | meets the 15 ppm row; the settling row as worded is open (see Settling) |

A capacitor on VTOP was not drawn. The 10 pF that the trace needed for 19 ppm would take 1200 µm² as a MOS capacitor, against 54 µm² left in the area budget, and would add 1.4 kT/Cs of noise to the 5 kT/Cs of the sizing budget.

### The fix

VX is held by two switches in parallel. MBOOST, 8 fingers of 5 µm, carries the large current while the plates move. A one-shot turns it on with PH2 and off when its delay node has charged, 20 ns to 56 ns later (on the extracted cell of edb79d9 GF crossed 0.9 V falling 32.8 ns after the PH2 edge at tt, 55.9 ns at ss_hot, 48.9 ns at ss_cold, 19.7 ns at ff_cold and 27.5 ns at ff_hot, read on copies of the settle runs). The charge it leaves as it opens while the plates hold the code goes to VX and VTOP like any other, but MDUMP is still on, so the part on VTOP returns to VX over the next 130 ns or more and none of it depends on the code at the end of PH2. MDUMP, one finger of 2.5 µm with PH2 on its gate, stays on for all of PH2 and is the only switch that opens while the plates hold the code. Its charge is 1/32 of the first drawing's 80 µm switch.

The VCMI switch MRESET opens at the end of PH1, when every plate is at VREFN, so its charge does not depend on the code. The part of it that stays on VTOP reaches VX in the next PH2, and with the first drawing's 16 fingers it gave a code-0 charge of −38 fC to −45 fC a period. The first drawing's 80 µm VX switch had left about as much of the opposite sign, and the two nearly cancelled (+0.10 fC to +0.16 fC). That charge is an offset in the loop. But against a unit charge measured alone, which holds it too, it reads as a level error of 11 · 44.67 / 1813.97 = 0.27 unit at code 12 at ff_hot, above the 0.1 unit of the DWA level error row. MRESET is therefore drawn with 3 fingers of 5 µm, which left −7.3 fC to −9.7 fC in the drawing before the settling redraw (0.058 unit at code 12 at ff_hot read the same way). It still holds VTOP above −0.016 V while the 12 plates return at ff_hot with VCMI through 16 Ω (0.018 V with VCMI ideal), against the −0.2 V of the `vtop_min` row.

The settling redraw (see Settling) keeps this scheme. MBOOST became a T-switch of two such 8-finger halves in series with a hold switch on their middle node, and MDUMP takes DG, a local buffered copy of PH2, with a 1.4 µm dummy on VX beside it. The dummy's charge is taken at PH2's rise and returned at its fall, so it cancels within every period and does not depend on the code. The code-0 charge fell from −7.3 fC to −9.7 fC to the figures of `offset_fc` under Results.

With 1 mΩ references the drawn cell reads 1.505 ppm at tt (`signoff sim signoff/dac1.toml units --corner tt --samples 0 --at rref=1m`), against 2.84 ppm with the specified 100 Ω under the same settings. The drawing before read 4.81 ppm with 1 mΩ, all of the excess at code 12, and that excess is gone.

The code charges at tt are these, from the sign-off run.

| Code | Charge (fC) | Deviation from its units (fC) | `code_linearity` (ppm) | `code_endpoint_ppm` (ppm) |
|---|---|---|---|---|
| 0 | −1.290 | 0.0000 | 0.00 | 0.00 |
| 1 | 2092.931 | 0.0165 | 0.72 | −11.42 |
| 2 | 4187.437 | −0.0045 | −0.05 | −11.48 |
| 3 | 6282.010 | −0.0108 | −0.23 | −8.89 |
| 4 | 8376.587 | 0.0134 | 0.80 | −6.15 |
| 5 | 10471.126 | 0.0096 | 0.71 | −4.92 |
| 6 | 12565.333 | −0.0221 | −0.49 | −16.91 |
| 7 | 14659.721 | −0.0285 | −0.67 | −21.68 |
| 8 | 16754.364 | −0.0114 | 0.07 | −16.32 |
| 9 | 18849.084 | 0.0235 | 1.52 | −7.89 |
| 10 | 20943.806 | 0.0548 | 2.84 | 0.62 |
| 11 | 23038.442 | 0.0477 | 2.62 | 5.72 |
| 12 | 25132.807 | −0.0198 | 0.00 | 0.00 |

The end-point column follows the systematic differences of the 12 units, which span 2094.21 fC to 2094.69 fC at tt without the code-0 charge, and not the code.

## Unit and code charges

The `units` bench runs one transient of the extracted `dac1` at 2.5 MHz. It selects one unit in each of 12 periods, then codes 0 to 12 in 13 more, with units 0 to n − 1 making code n. A period is PH2 followed by PH1, and SEL changes in the middle of the PH1 before its PH2. VX is held at VCMI by an ideal source, and an F element copies that source's current into a linear 10 pF meter capacitor. The charge of a period is the rise of the meter's voltage from the end of one PH1 to the end of the next, each read as the mean over 2 ns with vector masks. Charge that leaves VX while the plates of a code return is therefore counted against that code. The bench writes the 12 unit charges and the 13 code charges to `units.txt` and `codes.txt` in its run folder, for the behavioural loop, and the same charges up to the end of PH2 to `ph2_units.txt` and `ph2_codes.txt`. The deck's reference resistance is the parameter `rref`, 100 Ω unless `--at rref=...` gives another.

`ratio_error_pct` is the worst |Q_k / mean(Q) − 1| of the 12 unit charges as read, each including the charge that the top-plate switches leave in every period (the code-0 charge, −5.65 fC to 0.81 fC over the corners). The post script `mbale.checks.unit_model` takes the code-0 charge out of each unit, compares it with 2·Ca·(w + dw)(l + dw) of its two MIMs at the run's capacitor corner plus its extracted capacitance to VTOP and to VX, and prints the worst distance. At tt the model of unit 0 is 2094.216 fF and the bench reads 2094.205 fC, 5.5 ppm less, and the units lie −15.5 ppm to 21.9 ppm from their models. The drawing before (edb79d9) read 4.5 ppm to 4.8 ppm above them under the deck's earlier settings, and the wider scatter now is that of the charge tolerance (Charge measurement). The first drawing's units lay 0.055 % above theirs, a charge that its 80 µm VX switch added in every period.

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

The `settle` bench selects all 12 units, steps them from VREFN to VREFP in one PH2 after a reset PH1, and returns them in the following PH1. Its PH2 lasts 600 ns, three times the PH2 of a 2.5 MHz clock, so that a step slower than the 200 ns of the settling row reads as such. VREFP and VREFN are each driven through 100 Ω from ideal sources, VCMI through 16 Ω (see Limits of use), and VX is held at VCMI by the same ideal source and meter as in the `units` bench, read from the end of the reset PH1. `settle_ns` is the time from the start of the PH2 edge until the charge stays within 0.01 % of its value at the end of the period, over PH2 and the PH1 after it, as the row words it. The bench also prints these figures, which no row judges.

| Figure | Meaning |
|---|---|
| `ph2_settle_ns` | the same time within PH2 about the charge at the end of PH2, which leaves out everything after PH2 |
| `step_fc` | charge at the end of PH2 less charge at the end of the period, mostly the step when MDUMP opens |
| `ph1_excursion_fc` | widest distance of the charge from its value at the end of the period, from the end of PH2 to the end of the period, mostly while VTOP dips as the plates return in PH1 |
| `vtop_min_v` | lowest VTOP over the whole period |

The band is 0.01 % of the period charge, 2.23 fC at the ff corners and 2.51 fC to 2.81 fC elsewhere. The row therefore holds only if the transfer has settled by 200 ns and both `step_fc` and `ph1_excursion_fc` stay inside the band.

### Results

Both netlists come from the layout described here. The capacitance-only figures are those of `signoff run signoff/dac1.toml` in Sign-off, which judges the `settling` row, and the wire-resistance figures those of `signoff run signoff/dac1_rc.toml`, which judges the `settling_rc` row of the same wording.

| Corner | Band (fC) | `settle_ns`, capacitance only | `settle_ns`, wire resistance | `step_fc`, capacitance only / wire resistance (fC) | `ph1_excursion_fc`, capacitance only / wire resistance (fC) | `vtop_min_v`, capacitance only / wire resistance (V) |
|---|---|---|---|---|---|---|
| tt | 2.51 | 73.95 | 102.00 | −0.079 / −0.070 | 0.924 / 1.064 | 0.078 / 0.088 |
| ss_hot | 2.81 | 115.35 | 68.55 | −0.101 / −0.092 | 0.827 / 0.950 | 0.060 / 0.065 |
| ss_cold | 2.81 | 102.50 | 135.95 | −0.066 / −0.058 | 0.634 / 0.754 | 0.156 / 0.153 |
| ff_cold | 2.23 | 69.80 | 88.15 | −0.039 / −0.040 | 1.033 / 1.133 | 0.114 / 0.126 |
| ff_hot | 2.23 | 50.85 | 81.80 | −0.097 / −0.094 | 1.158 / 1.210 | −0.016 / 0.028 |

Both rows are met at every corner, at worst 115.35 ns at ss_hot with capacitance only and 135.95 ns at ss_cold with wire resistance. The largest step is 0.10 fC, 4 % of the band, and the largest PH1 excursion 1.210 fC at ff_hot with wire resistance, 54 % of the band. With VCMI ideal the same excursion read 0.865 fC, so VCMI's 16 Ω adds 0.35 fC, 15 % of the band there. Copies of the tt and ff_hot runs at reltol 1e-6 with steps of at most 0.1 ns read `settle_ns` 74.35 ns and 51.92 ns with capacitance only and 82.13 ns at ff_hot with wire resistance, with the PH1 excursion within 0.003 fC and VTOP within 0.3 mV of the figures above. At ss_hot the wire-resistance netlist settles sooner than the capacitance-only one (68.55 ns against 115.35 ns), which was not traced.

### How the transfer settles

While GF is high, the plates charge through the T-switch and MDUMP in parallel, and after GF falls, MDUMP alone settles what is left. The T-switch's two halves in series have twice the resistance of the single 40 µm switch of the drawing before (commit edb79d9), so more is left when GF falls and `ph2_settle_ns` is longer than that drawing's 28.4 ns to 110.0 ns, at worst 116.4 ns at ss_hot. The guide "DAC1 charge path time constant" gives the on-resistances and time constants of the drawing before.

### The step when MDUMP opens

When its gate falls, MDUMP leaves about half of its channel charge and the charge through its overlap on the VX side in VX. The dummy MDUMPD, whose source and drain are both on VX, takes all of its own channel charge and the charge through both its overlaps from VX as its gate rises at the same moment, so a dummy of about half MDUMP's width cancels the step. Both gates come from local inverters (DB = NOT PH2, DG = NOT DB), so that their edges are sharp and one inverter delay apart whatever the edge rate of PH2. With the dummy driven from an inverter of PH2 and MDUMP from PH2 itself, the dummy acted half an edge of PH2 late, and the charge dipped 1.1 fC to 2.1 fC below its final value within the edge (see Remedies tried). The dummy is drawn 1.4 µm wide, wider than half of 2.5 µm, because the step of the buffered pair read +0.18 fC to +0.30 fC with 1.25 µm.

By hand, from the kit's card of nfet_01v8 in the 1 µm to 3 µm bin (toxe 4.148 nm, cgdo = cgso = 0.2449 fF/µm, dlc 9.88 nm) and a threshold of 0.788 V at tt with the source at VCMI, MDUMP's channel holds 2.706 fF · 0.612 V = 1.66 fC, so the step is 0.83 fC of channel and 0.2449 fF/µm · 2.5 µm · 1.8 V = 1.10 fC of overlap, 1.93 fC in all. The dummy takes 0.93 fC of channel and 1.23 fC through its two overlaps, 2.16 fC, which leaves −0.23 fC. On the extracted cell at tt the step is 2.144 fC with the dummy's gate held low and −0.079 fC as drawn, so the dummy takes 2.223 fC. The hand values are 10 % and 3 % from these, and the drawn step has the hand's sign. The drawing before, with PH2 on MDUMP's gate, gave 2.283 fC at tt. `mbale/switch_charge.py` holds the hand estimate, and `tests/test_switch_charge.py` compares it with these figures within 25 %, which catches a factor of 2 or a wrong sign. The test holds the extracted figures as numbers and runs no simulation, so it checks the hand estimate, and the rows guard the drawing. The extracted figures come from `doc/figures/settle_variants.py`, which runs the deck of a `signoff sim signoff/dac1.toml settle` run folder again on copies of the extracted netlist, each with one edit.

| Variant of the extracted cell, from `doc/figures/settle_variants.py` | Period charge tt / ff_hot (fC) | `step_fc` tt / ff_hot (fC) | `ph1_excursion_fc` tt / ff_hot (fC) | `settle_ns` tt / ff_hot |
|---|---|---|---|---|
| as drawn | 25132.93 / 22297.76 | −0.079 / −0.097 | 0.483 / 0.716 | 73.95 / 50.85 |
| dummy's gate held low | 25132.96 / 22297.76 | 2.144 / 2.678 | 0.483 / 0.715 | 64.35 / 599.60 |
| dummy's gate on DG, in phase with MDUMP | 25132.94 / 22297.77 | 4.400 / 5.489 | 0.484 / 0.717 | 599.75 / 599.65 |
| hold switch's gate held low | 25130.40 / 22298.56 | −0.065 / 0.025 | 0.655 / 0.853 | 72.90 / 43.65 |
| hold switch's gate on GF | 24645.74 / 21755.41 | −0.065 / 0.033 | 0.655 / 0.845 | 72.80 / 42.35 |
| extracted VX to VTOP wiring capacitance (0.968 fF) left out | 25132.93 / 22297.77 | −0.079 / −0.097 | 0.266 / 0.396 | 73.95 / 50.85 |
| T-switch's VX half left out | 25122.24 / 22291.61 | −0.077 / −0.093 | 0.319 / 0.455 | 159.75 / 126.10 |

### The PH1 excursion

The figures of this section and of the variants above were taken while the deck held VCMI ideal, to study the coupling alone. With `--at rcmi=1m` the drawn cell reads them again within 0.0003 fC and 0.01 mV at tt and ff_hot. While the 12 plates return to VREFN in PH1, MRESET holds VTOP, which dips to 0.018 V at ff_hot. Whatever capacitance joins VTOP to VX carries that dip into VX. In the drawing before, the 40 µm VX switch put the S and D strips of its 8 fingers side by side, and Magic extracted 8.0 fF from VX to VTOP, so the dip moved the charge in VX by 3.2 fC at ff_hot. The T-switch puts MID between VTOP and VX, and MHOLD holds MID at VCMI while GF is low, so VX sees VTOP only through 0.968 fF of wiring and MDUMP. By hand that wiring carries 0.968 fF · (0.4 V − 0.018 V) = 0.37 fC at ff_hot, and leaving it out of the netlist lowers the excursion by 0.32 fC. The rest, 0.40 fC, passes through the two halves' gate GF, which bounces while VTOP falls fast. Leaving out either half takes 0.26 fC of it away. With MHOLD's gate held low the excursion grows only from 0.716 fC to 0.853 fC at ff_hot, but MID then floats once GF has fallen, and the code linearity reads up to 206 ppm (Planted faults), so the hold switch is needed for the code charges rather than for the settling row.

### Remedies tried

The drawing was found on copies of the extracted netlist of the drawing before (edb79d9), with devices added or changed in the netlist by a script that is not part of the repository, and then drawn. Each copy ran the `settle` deck at all five corners. Modelled T-switches added 0.2 fF per µm of width between each half's terminals, as Magic extracts for the kit's nfets of this project (2.0 fF over 10 µm in the test cell `nfet_w2p5_l0p15_f4`), and took away the 8.0 fF of the single switch. The columns give tt, ss_hot, ss_cold, ff_cold and ff_hot.

| Remedy | `settle_ns` (ns) | `step_fc` (fC) | Widest excursion in PH1, or within the fall of PH2 where stated (fC) | Outcome |
|---|---|---|---|---|
| none (edb79d9) | 50.0, 140.9, 62.35, 599.1, 613.4 | 2.28, 1.85, 1.74, 2.81, 2.84 | 2.34, 2.64, 1.82, 1.92, 3.23 | the row is missed at the ff corners |
| the 8.0 fF from VX to VTOP taken out of the netlist, to find the cause | 50.0, 140.9, 62.35, 599.1, 599.1 | unchanged | 0.23, 0.28, 0.17, 0.20, 0.36 | the excursion is the switch's terminal capacitance |
| dummy of 1.25 µm on an inverter of PH2, MDUMP on PH2, and the 8.0 fF taken out | 58.0, 111.8, 70.9, 66.2, 28.45 | 0.28, 0.18, 0.20, 0.43, 0.35 | within the PH2 edge, down to −1.30, −1.06, −1.12, −1.58, −1.44 | the dummy acts late against PH2's 1 ns fall |
| the same with a 1.5 µm dummy | 60.35, 108.3, 73.2, 68.0, 28.4 | −0.13, −0.17, −0.12, −0.05, −0.16 | within the edge down to −1.69, −1.40, −1.43, −2.05, −1.92 | the edge excursion nears the band |
| MDUMP on DG and a 1.25 µm dummy on DB from two local inverters, and the 8.0 fF taken out | 58.2, 111.8, 70.85, 66.65, 28.45 | 0.25, 0.18, 0.21, 0.30, 0.27 | within the edge at most 0.65 | the pair acts together |
| the same with 10 fF more on each local gate | 57.15, 112.9, 70.0, 65.6, 28.45 | 0.45, 0.28, 0.33, 0.62, 0.45 | within the edge at most 0.83 | slower gates leave more step |
| T-switch of two 40 µm halves, MHOLD of 1 µm on NOT GF, with the buffered pair | 72.5, 115.9, 100.3, 68.5, 51.0 | 0.25, 0.21, 0.21, 0.30, 0.30 | 0.44, 0.54, 0.34, 0.35, 0.65 | meets the row with margin; drawn |
| the same with a 1.4 µm dummy | 73.9, 113.7, 101.7, 69.55, 52.55 | −0.0004, −0.003, 0.015, 0.013, −0.010 | 0.44, 0.54, 0.34, 0.35, 0.65 | drawn |
| the same with MHOLD of 2 µm | 72.65, 114.8, 100.3, 68.45, 51.7 | 0.25, 0.20, 0.21, 0.30, 0.30 | 0.37, 0.44, 0.28, 0.30, 0.55 | little gain |
| the same with GF's inverter twice as wide | 72.8, 116.2, 100.4, 68.7, 51.6 | 0.24, 0.20, 0.20, 0.29, 0.29 | 0.38, 0.46, 0.28, 0.29, 0.58 | GF's edge does not set the figure |
| T-switch of two 20 µm halves | 95.45, 157.8, 136.2, 72.4, 74.15 | 0.24, 0.20, 0.20, 0.29, 0.29 | 0.23, 0.27, 0.18, 0.18, 0.34 | too slow at ss_hot with wire resistance to come |
| T-switch of two 24 µm halves, GF's inverter twice as wide | 90.45, 133.8, 127.5, 71.5, 68.6 | 0.23, 0.20, 0.19, 0.29, 0.28 | 0.23, 0.27, 0.17, 0.18, 0.33 | slower than 40 µm halves |
| MHOLD on PH1 instead of NOT GF, so that MID floats in PH2 once GF has fallen | 610.6, 610.1, 610.6, 610.5, 610.5 | −3.53, −3.01, −3.48, −3.80, −3.00 | 0.43, 0.53, 0.33, 0.34, 0.65 | MID's drift reaches VX as PH2 ends |

The wide-then-narrow VCMI switch and a slower return of the plates, which would lower VTOP's dip instead of its coupling, were not tried, because the T-switch met the row with margin in the same area. The drawn cell stays at 39946 µm², since the new switches sit under the VTOP bar left of the old ones, where the array's metal left room.

### Planted faults

| Fault | Draws | Caught by | Figure in the faulty copy |
|---|---|---|---|
| `dummy_in_phase` | the dummy's gate on DG instead of DB, in layout and schematic alike (`dummy_in_phase.patch`) | `spec:settling` | 599.65 ns to 599.85 ns over the five corners, from steps of 4.40 fC at tt and 5.49 fC at ff_hot (`settle_variants.py` on the same edit) |
| `hold_on_gf` | MHOLD's gate on GF instead of GFB, in layout and schematic alike (`hold_on_gf.patch`) | `spec:code_linearity` | 21.65 ppm to 340.04 ppm over the five corners, 168 ppm at tt, and 0.256 % of unit ratio at ff_hot in a run of the `units` bench on a patched copy |
| `hold_gate_on_ph2` | MHOLD's gate dropped from PH2's met3 run in the layout only (`hold_gate_on_ph2.patch`) | `lvs` | `in the layout, port PH2 also has 1 nfet_01v8 gate` |

With its gate on GF, MHOLD ties MID to VCMI while the T-switch conducts, so about 2 % of the transfer goes to VCMI instead of VX, more for some codes than for others. The settling row does not see this, because the charge still settles in time. A hold switch whose gate is held low meets the settling row with an excursion of 0.853 fC at ff_hot (table above). On copies of the CI run's `units` folders with only that edit to the netlist, the code linearity read 152.7 ppm at tt, 10.9 ppm at ss_cold, 156.8 ppm at ff_cold and 206.1 ppm at ff_hot, so the code linearity row would catch it. ss_hot was not run, and no planted fault covers this case.

## Charge measurement

The meter deck is proven on ideal parts. `tests/test_benches.py` runs the `units` deck on `tests/cases/units/ideal_dac1.spice`, a stand-in with linear capacitors and ideal switches, with one unit of exactly 1.02 times the others. It reads 1.0200 within 10 ppm under the deck's own solver settings and under `reltol=1e-5 maxord=1`, and reads each code as the sum of its capacitors within 10 ppm. The same file checks `ratio_error_pct` with the worst unit first, last, large and small, `plate_error_uv` against a single RC by hand, and `settle_ns` and `vtop_min_v` against the time constant and the divider of an ideal path, among them a path that settles in 205 ns and one whose VTOP dips to −0.21 V, each just past its row's limit. The divider holds the deck's 16 Ω of VCMI, and a second run with 300 Ω checks that the resistor sits in the reset path. The stand-in carries 10 fF from VTOP to ground, without which the solver put one point of VTOP far below ground where the ideal switches close at PH2. One case is a listed miss: with 3 pF units the dip decays in about 10 ns and the bench reads it 3.1 mV shallow. The hand value of `plate_error_uv` is that of the worst period, code 12, where the other 11 plates pull VREFP down for 100 Ω · 11 pF at the PH2 edge and so start the slow plate that much later.

On the extracted cell the charge is sensitive to how the solver steps. With 1 ns ramps drawn as plain PULSE sources the solver crossed the turn-off of the first drawing's VX switch in steps of up to 0.3 ns, single unit charges moved by up to 5 fC between solver settings, and 8 of 30 samples read 0.18 % to 0.23 % in unit ratio. The deck therefore draws both falls of the clocks as five 200 ps steps. Ten steps of 100 ps, as in the first deck, gave a ratio error 0.0001 % higher and a code linearity 0.04 ppm higher on the drawn cell at tt. With the narrow VX switch the plates also settle over most of each phase at the slow corners, and with the solver's steps up to 20 ns the code charges kept that settling in them: on a 5 µm switch at ss_hot the code linearity read 69.6 ppm with 20 ns steps and 6.5 ppm with 2 ns or 1 ns steps. The deck therefore limits the step to 2 ns.

The drawing with the T-switch and the local gates needs a tighter charge tolerance. Under the deck's earlier settings (reltol 1e-3 and ngspice's default `chgtol` of 1e-14 C, which is 10 fC) units 0 and 11 and code 1 read 13 fC high at tt, so the unit ratio read 0.564 % and the code linearity 855 ppm, while at reltol 1e-5 the same cell reads 0.0139 % and 0.87 ppm. The `units` and `dwa` decks therefore set `chgtol=1e-16`. It reads up to 4.4 ppm high against reltol 1e-5 at ff_cold, and it was the quickest setting tried that brings every unit within 0.02 %. The runs below are copies of the run folders of `signoff sim signoff/dac1.toml units --samples 0` on this drawing with the `option` line changed, run with the tool's start-up file. The times are wall times with two to four runs at once on eight cores beside other work.

| Settings | tt: `code_linearity` (ppm), `ratio_error_pct` | ff_cold: `code_linearity` (ppm), `ratio_error_pct` | Time at tt |
|---|---|---|---|
| gear, reltol 1e-3, default `chgtol` (the deck's before) | 855.47, 0.5636 | 236.29, 0.0999 | not timed |
| reltol 1e-4 | 19.41, 0.0261 | | 70 s |
| `chgtol=1e-16` (the deck's) | 2.84, 0.0146 | 8.91, 0.0158 | 88 s |
| `chgtol=1e-17` | 1.74, 0.0132 | | 124 s |
| reltol 1e-4, `chgtol=1e-16` | 1.02, 0.0142 | 4.60, 0.0159 | 176 s |
| reltol 1e-5 | 0.87, 0.0139 | | 126 s |
| reltol 1e-5, `chgtol=1e-16` | | 4.52, 0.0160 | 294 s at ff_cold |

For the drawing before (edb79d9), the code linearity at tt under other solver settings, on copies of the sign-off run's deck, was this.

| Settings | `code_linearity` (ppm) | `ratio_error_pct` | Time |
|---|---|---|---|
| the deck's (gear, reltol 1e-3, steps up to 2 ns) | 0.98 | 0.01425 | 37 s |
| steps up to 1 ns | 0.99 | 0.01426 | 53 s |
| reltol 1e-6, steps up to 1 ns, tstep 0.5 ns | 1.02 | 0.01425 | 221 s |
| reltol 1e-5 | 1.36 | 0.01419 | 106 s |
| reltol 1e-4 | 1.29 | 0.01428 | 70 s |
| reltol 1e-4, steps up to 1 ns | 1.39 | 0.01442 | 75 s |

The times are wall times with seven runs at once on eight cores. The spread was 0.4 ppm. It was far larger with the 16-finger VCMI switch: under the same settings that drawing read 0.98, 0.99, 1.02, 3.23, 8.61 and −7.13 ppm, because single-unit periods scattered by up to 0.13 fC at reltol 1e-4 while the code periods did not, and an independent run at ss_cold read 4.89 ppm with the deck's settings and 0.83 ppm at reltol 1e-6. The cause of that scatter was not traced beyond its tie to the larger switch. The other corners and the samples of that drawing were run with the deck's settings only.

## Switch cell

Each unit's slot is 15.5 µm wide. Its driver gates sit in the shared driver row, and its two switches sit above them, mirrored so that their gate pads face the row. The drains of both switches are joined on met2 and rise on met4 to the unit's joining bar, and the sources rise on met2 to their rails.

| Device | Size | On when | Gate driven by |
|---|---|---|---|
| MP, VREFP switch | pfet_01v8, 6 fingers of 3 µm, L = 0.15 µm | delayed PH2 AND SEL[k] | GP = NAND(P2D, SEL[k]) |
| MN, VREFN switch | nfet_01v8, 2 fingers of 3 µm, L = 0.15 µm | delayed PH1 OR (delayed PH2 AND NOT SEL[k]) | GN = NAND(HOLDB, P1DB), HOLDB = NAND(P2D, NOT SEL[k]) |
| MRESET, VCMI switch | nfet_01v8, 3 fingers of 5 µm, L = 0.15 µm | PH1 | PH1 |
| MBOOSTT, VTOP half of the wide VX switch | nfet_01v8, 8 fingers of 5 µm, L = 0.15 µm | the first 20 ns to 56 ns of PH2 | GF from the one-shot |
| MBOOSTX, VX half of the wide VX switch | nfet_01v8, 8 fingers of 5 µm, L = 0.15 µm | as MBOOSTT | GF |
| MHOLD, from the halves' middle node MID to VCMI | nfet_01v8, 1 finger of 1 µm, L = 0.15 µm | whenever GF is low | GFB = NOT GF, local |
| MDUMP, narrow VX switch | nfet_01v8, 1 finger of 2.5 µm, L = 0.15 µm | PH2 | DG = NOT DB, local |
| MDUMPD, dummy with source and drain on VX | nfet_01v8, 1 finger of 1.4 µm, L = 0.15 µm | outside PH2 | DB = NOT PH2, local |

The phase generator at the right end of the row makes P1DB and P2D from PH1 and PH2. Each phase passes a slow inverter (L = 2 µm, W = 0.42 µm on both sides) and an inverter, and a NAND of the phase with its delayed copy gives the delayed phase. It turns on late and off at once. The delayed phases run the length of the row on two met2 tracks.

The one-shot makes GF = PH2 AND NOT (PH2 delayed). PH2 is inverted, and an inverter of L = 4 µm, W = 0.42 µm on both sides charges its output CD and a 4 µm by 4 µm nfet gate capacitor from VDD once PH2 rises. An inverter turns CD into DLYB, and a NAND of PH2 and DLYB with an inverter after it drives GF. When PH2 falls, the same delay inverter discharges CD during PH1, so GF follows the next PH2 up at once. LVS compares the capacitor and the delay inverter by width and length like any other device.

Three inverters of the driver row's size sit at the top left of the top-plate switches on their own VSS and VDD rails: GFB from GF for MHOLD, DB from PH2 for the dummy, and DG from DB for MDUMP. MDUMP and its dummy therefore switch one inverter delay apart with sharp edges, whatever the edge rate of PH2 at the pin.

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

The bottom-plate switches turn on 2.4 ns after PH2 rises, so the T-switch, which GF turns on within a gate delay or two of PH2, holds VTOP before any plate moves. The first stage of the delay was compared with a hand estimate on the schematic of an earlier drawing, whose phase generator is the same: the slow inverter's output falls 0.45 ns after PH1's rise, where its 23 µA of pull-down current at ss and −40 °C into about 3 fF gives 0.39 ns, or 0.45 ns with the Miller charge.

![Driver gates, bottom plates and VTOP around the first PH2 rise at ss_cold](figures/dac1_switch_check.png)

## Layout

The array keeps its own cell, with its joining bars below it. Below them, the VREFP and VREFN rails run on met3 over the whole row, then come the switches, a p-tap strip tied to the ring, and the driver row with its VSS and VDD rails. The driver row's n-well runs the length of the row and would cut the NMOS switches off from the row's VSS taps, so the p-tap strip above the switches keeps every n-diffusion within 15 µm of a tap.

The one-shot is a short row of its own right of the last switch cell, mirrored onto the driver row so that the two share its VDD rail, with its own VSS rail on top, tied to the ring. Its delay capacitor sits above it, with its body bar bridged down to that rail. GF rises on met4 up the right edge, 0.5 µm clear of the array, beside the met3 risers of PH1 and PH2.

The top-plate switches sit in one row at the top right, under the VTOP bar and clear of the array's capm by more than 1 µm: the dummy, MDUMP, MBOOSTX, MHOLD, MBOOSTT, the VTOP via stack and MRESET from left to right, with the three local gates left of them. Each switch has two terminal bars below its diffusion. VX runs on the upper bars of the dummy, MDUMP and MBOOSTX, MID on the lower bars of both halves and MHOLD, and VTOP on the upper bars of MBOOSTT and MRESET, which meet at the via stack up to the VTOP bar. MDUMP's VTOP bar drops to a stack of its own between it and the dummy. MHOLD's VCMI bar reaches MRESET's on met3 below the bars. GF runs on met4 over the halves' gates to the local gates, PH2 on met3 to the local gates and PH1 on met3 to MRESET. The local gates' outputs reach their switches on three met3 runs above the switches. VDD leaves the driver row's rail at its right end, rises up the right edge on met5, 1.6 µm clear of the array's met5, and runs left above the VTOP bar to the local gates.

![Top-plate switches and their local gates](figures/dac1_top_switches.png)

![Switches and drivers of units 0 and 1](figures/dac1_switches.png)

## Sign-off

These runs were made on the layout described here.

| Command | Result | Duration |
|---|---|---|
| `.ci/run` on a clean clone of e112bd5, with VCMI through 16 Ω in the `settle` deck, on all eight cores with an empty HOME | exit 0: `make check-dwa` 1986 checks passed, `make check-layout` 10 arrays and `make check-centroid` 33 cells passed, `make test` 748 passed and 4 expected failures, the `dac1` and primitives runs OPEN with only the rows of `signoff/pending` open, and the `dac1_rc` and `dac2` runs PASS; every row and fault figure of `dac1` and `dac1_rc` equal to the two runs below | 2236 s; `dac1` 990 s, `dac1_rc` 127 s |
| `signoff run signoff/dac1.toml -j 6`, with VCMI through 16 Ω in the `settle` deck | OPEN: drc, lvs and pex pass for `dac1_array` and `dac1`, the area goal passes, every row but the INL rows is met with the figures of Results, and the 17 planted faults are caught with the figures given in this datasheet | 1055 s, of which spec 560 s and faults 495 s |
| `signoff run signoff/dac1_rc.toml -j 6`, the same | PASS: drc, lvs and pex pass for `dac1` with wire resistance, and `settling_rc` is met at every corner | 123 s |
| `signoff sim signoff/dac1.toml settle` and the same on `signoff/dac1_rc.toml`, at every corner with `--at rcmi=1m,5,10,15,20,30,100` | the VCMI row of Limits of use | 401 s on one core and 887 s on four |
| `.ci/run` on a clean clone of c4f1459, with VCMI ideal in the `settle` deck, under `taskset` on two cores with an empty HOME | exit 0: `make check-dwa` 1986 checks passed, `make check-layout` 2 arrays passed, `make test` 618 passed and 3 expected failures, the `dac1` and primitives runs OPEN with only the rows of `signoff/pending` open, and the `dac1_rc` run PASS | 42 min 12 s, 79.7 min of processor time for the whole run |
| `signoff run signoff/dac1.toml`, within that run | OPEN: drc, lvs and pex pass for `dac1_array` and `dac1`, the area goal passes, every row but the INL rows is met, and the 17 planted faults are caught | 2235 s, of which spec 1474 s and faults 761 s |
| `signoff run signoff/dac1_rc.toml`, within that run | PASS: drc, lvs and pex pass for `dac1` with wire resistance, and `settling_rc` is met at every corner | 246 s, of which spec 245 s |
| `signoff run signoff/primitives.toml`, within that run | OPEN: drc, lvs and pex pass for all 16 test cells; no row judges them yet | 8 s |
| `.ci/run` on a clean clone of a2bd3d2, the same drawing before its hold switch's fault was planted, same set-up | exit 0 with the same row figures, 616 tests passed and 16 faults caught, one of them the layout-only hold gate patch while it still carried the dummy's hunk by mistake | 44 min 8 s, 78.0 min of processor time |
| `signoff sim signoff/dac1.toml units --corner tt --samples 0 --at rref=1m` | 1.505 ppm of code linearity with 1 mΩ references | not timed alone |
| `signoff sim signoff/dac1.toml switch_check --corner ss_cold` | the second column of the switch-level check, unchanged by the redraw | 7 s |
| `signoff sim signoff/dac1.toml switch_resistance --corner tt` | `r_mp`, `r_mdump`, `r_mn` and `r_mreset` as in the guide "DAC1 charge path time constant", because in DC GF is low and the T-switch is off | 7 s |
| `python3 doc/figures/settle_variants.py` on the tt and ff_hot folders of `signoff sim signoff/dac1.toml settle`, run while the deck held VCMI ideal (now `--at rcmi=1m`) | the variants of Settling | about 90 s for each corner |

`make switch-check`, with wire resistance, was not run again after the redraw. The `dac1` run has 35 `units` runs for its rows and 15 for the three faults on the unit ratio and code linearity rows, 5 `settle` runs for its row and 5 for the `dummy_in_phase` fault, 5 `dwa` runs for its rows and 5 for the wrap fault, and the coupling command. Each `units` run takes about twice as long as before the redraw, because of the charge tolerance that the drawing needs (Charge measurement), so the `dac1` run took about 75 processor-minutes, above the 40 minutes that the review set for it. The plan's 10 s for one `units` run and 15 min of one core for the whole `dac1` run are missed as well. The redrawn cell extracts 323 transistors.

The shrunk_switch fault draws the VREFP switch of unit 5 with fingers of half the width, in the layout only. LVS reports `XSW5/MP is pfet_01v8 W=18 L=0.15 in the schematic and W=9 L=0.15 in the layout`. LVS compares width and length but never the finger count, so `tests/test_dac_blocks.py` counts every switch's fingers against the schematic, the top-plate switches and the delay capacitor among them.

Sign-off extracts `dac1` with capacitance only (`parasitics = "c"`). With Magic's resistance networks, the meshes of the VSS and VDD nets alone held about 8,500 of the first drawing's 11,400 resistors, and in trial runs of an early version of the `units` deck one run at tt took 284 s with them against 59 s with capacitance only. The unit ratio and code linearity rows depend on the extracted capacitances and on the switches, which both extractions share. The settling row loses the wire resistance, so `signoff/dac1_rc.toml` judges the same row on the netlist with wire resistance as `settling_rc`, and CI runs it whole. Its other benches are run with `signoff sim`.

The planted faults of the unit capacitors are these. The timing faults of the top-plate switches are given under Settling.

| Fault | Draws | Caught by | Figure in the faulty copy |
|---|---|---|---|
| `cap_2pct_large_lvs` | both halves of unit 3 2 % long in one side (`cap_2pct_large.patch`) | `lvs` | `XARRAY/XC3a` area 1009.9 µm² against 990.12 µm² |
| `cap_2pct_large_ratio` | the same patch | `spec:unit_ratio_error` | 1.812 % to 1.834 % over the five corners |
| `half_unit_1pct_large` | one half of unit 3 1 % larger in area (`half_unit_1pct_large.patch`), within the 1 % tolerance of LVS | `spec:unit_ratio_error` | 0.451 % to 0.456 % |
| `no_dummy_ring` | `dac1_array` without its ring of dummy half-units (`no_dummy_ring.patch`) | `make check-layout` | every active half of the core's edge has no neighbour, `slot (0, 0) has no neighbour below, left` first |
| `dummy_capm_removed` | `dac1` with the capm of the dummy at slot (5, 3) left out (`dummy_capm_removed.patch`) | `make check-layout` | `grid: slot (5, 3) holds no capm` |
| `guard_ring_gap` | `dac1` with 10 µm of the left side of its guard ring cut out (`guard_ring_gap.patch`) | `make check-layout` | `the guard ring's tap is open` |

The last two are the layout edits that escaped DRC, LVS, the `units` bench and the layout tests in the review of the first drawing of `dac1`. `make check-layout` reads the array and the guard ring from the GDS (see the guide "Layout matching check").

The INL rows wait for the behavioural loop that will run as the `units` bench's post script, and stay listed in `signoff/pending`.
