# DAC2

`dac2` is the 5-level feedback DAC of the second stage of the 2+1 loop. It holds four of DAC1's unit capacitors, one bottom-plate switch cell per unit in a row below them, the phase generator, the top-plate switches with their local gates and one-shot, and a p-tap guard ring. The whole cell is drawn by `mbale.primitives.dac_switches`, the same code that draws DAC1, so the unit, the switch cell, the phase generator, the T-switch with its hold switch, the one-shot and the local gates are DAC1's. Three top-plate switches are sized for DAC2's smaller charge (see Top-plate switches). The schematic `schematic/dac2.spice` is written by hand and takes DAC1's subcircuits from `schematic/dac1.spice`.

The array `dac2_array` places the eight half-units of 22.25 µm square capm point-symmetrically in a 4 × 2 core, so every unit has its centroid at the centre of the core. A full ring of 16 dummy half-units surrounds it, with both plates of every dummy on VSS. VTOP runs only on met4 and met5 over the array, and no bottom-plate route runs under VTOP inside it.

Operation is that of DAC1. During PH1 every bottom plate is held at VREFN and VTOP is reset to VCMI. During PH2 the bottom plate of unit k moves to VREFP when SEL[k] is asserted and stays at VREFN otherwise, while VTOP is connected to VX. Codes 0 to 4 move 0 to 4 unit charges into VX each period.

You build both cells with `make gds`, which calls `mbale.blocks.dac2.dac2_array` and `mbale.blocks.dac2.dac2`. `dac2` is 157.75 µm by 131.08 µm (20677 µm²) and `dac2_array` 151.80 µm by 106.70 µm (16197 µm²), the `area_um2` figures of `signoff run signoff/dac2.toml`.

![Whole DAC2, drawn at the scale of the DAC1 picture](figures/dac2.png)

## Ports

| Port | Layer | Place | Function |
|---|---|---|---|
| VX | met2 | upper terminal bar of the dummy, MDUMP and the T-switch's VX half, top right | summing node of the second integrator |
| VCMI | met2 | lower terminal bar of MRESET, top right | top-plate reset level, 0.4 V from a source of at most 16 Ω (see Limits of use) |
| VREFP | met3 | upper rail below the array | reference, 1.3 V |
| VREFN | met3 | lower rail below the array | reference, 0.3 V |
| SEL0 to SEL3 | met3 | below the driver row, one per unit in unit order | unit selection from the DWA pointer for 4 elements, steady from before PH2 rises until PH2 falls |
| PH1, PH2 | met3 | risers at the right edge | non-overlapping clocks, active high, 2.5 MHz or slower, PH1 high for at least 40 ns, with edges of about 1 ns as in the benches, because the 0.15 ns edges of a clock buffer fail the settling row (see Limits of use) |
| VDD | met1 | upper rail of the driver row, carried up the right edge on met5 to the local gates at the top | 1.8 V supply of the drivers, the one-shot, the local gates and the n-wells |
| VSS | met1 | lower rail of the driver row, joined to the guard ring | ground, substrate and dummy plates |

`dac2_array` alone has the ports VTOP (met5), BOT0 to BOT3 (met3) and VSS (met4, the dummies).

## Results

Every figure below comes from `signoff run signoff/dac2.toml -j 6` on the layout described here, with the `settle` deck driving VCMI through 16 Ω (see Sign-off). The same run within the CI run of e112bd5 read the same settling figures, unit ratios of 0.0038 % to 0.0077 % at the corners and 0.0337 % at worst in the samples, and level errors within 0.0001 unit of these. Magic had named the pieces of VCMI's wire network differently in that extraction, in a netlist of the same connections, so these spreads come from the solver's node order and not from the drawing. The rows are judged on the netlist that Magic extracts from `dac2` with wire resistance (`parasitics = "rc"`). The mismatch column is the worst of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | 30 samples, worst |
|---|---|---|---|---|---|---|---|
| `unit_ratio_error` (%) | ≤ 0.2 | 0.0044 | 0.0039 | 0.0048 | 0.0068 | 0.0058 | |
| `unit_ratio_error_mc` (%) | ≤ 0.2 | | | | | | 0.0346 (sample 7) |
| `settling` (ns) | ≤ 200 | 75.20 | 137.00 | 104.05 | 46.95 | 69.55 | |
| `dwa_level_error` (unit charges) | ≤ 0.1 | 0.0133 | 0.0115 | 0.0088 | 0.0164 | 0.0236 | |
| `dwa_usage_spread` (selections) | ≤ 1 | 1 | 1 | 1 | 1 | 1 | |

The 30 samples spread from 0.0009 % to 0.0346 % in unit ratio. The benches also print these figures, which no row judges.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `unit_mean_fc`, mean unit charge, code-0 charge included (fC) | 2085.03 | 2335.14 | 2337.22 | 1848.24 | 1843.89 |
| `offset_fc`, charge of code 0 (fC) | −9.21 | −8.94 | −6.90 | −10.15 | −14.45 |
| `model_error_pct`, worst unit against its model (%) | −0.0023 | −0.0003 | 0.0026 | 0.0023 | −0.0024 |
| `code_linearity_ppm` | 4.17 | 7.16 | 2.39 | 8.33 | 7.38 |
| `plate_error_uv`, worst selected plate from VREFP at the end of PH2 (µV) | 0.005 | 0.731 | 0.115 | 0.003 | 0.004 |
| `ph2_settle_ns`, settling about the charge at the end of PH2 | 74.70 | 137.20 | 103.35 | 46.05 | 69.05 |
| `ph1_excursion_fc`, widest excursion in PH1 (band 0.84 fC at tt, 0.74 fC at ff) | 0.536 | 0.408 | 0.355 | 0.683 | 0.717 |
| `vtop_min_v`, lowest VTOP over the period in which the 4 plates step up and back (V) | 0.264 | 0.269 | 0.298 | 0.260 | 0.210 |

The worst level error is at code 4 at every corner, and it is set by the code-0 charge. Each unit charge read alone holds the code-0 charge once, so a period of code n reads (n − 1) code-0 charges short of n mean units. At ff_hot that is 3 × 14.45 fC / 1843.86 fC = 0.0235 unit, against the 0.0236 unit that the post script reads. In the loop the code-0 charge is an offset, which the first stage's gain divides.

## Limits of use

The rows of Results hold under the conditions of their benches. These further conditions were found in runs outside CI on the netlist with wire resistance, with the one change named.

| Condition | What was seen |
|---|---|
| VCMI from a source of at most 16 Ω | `signoff sim signoff/dac2.toml settle --at rcmi=...` at every corner: with 16 Ω `ph1_excursion_fc` read 0.717 fC at ff_hot against its band of 0.742 fC (0.716 fC at reltol 1e-6 with steps of at most 0.1 ns), with 17 Ω 0.743 fC, so the settling row failed, and with 18 Ω it failed at ff_cold as well |
| PH1 high for at least 40 ns | at ss_hot with VCMI through 16 Ω, code 0 after code 4 read −9.500 fC with a PH1 of 40 ns and −34.88 fC with 20 ns, against −9.478 fC after a PH1 of 180 ns and a band of 0.94 fC, from the same copy of the `settle` deck as in the DAC1 datasheet, Limits of use |
| clock edges of about 1 ns | with every edge of PH1 and PH2 drawn 0.15 ns long, within the 0.11 ns to 0.31 ns fall that the kit's timing library gives for `sky130_fd_sc_hd__clkbuf_4` into 51 fF to 163 fF at tt, and VCMI through 16 Ω, `settle_ns` read 599.15 ns to 599.3 ns at all five corners, the last excursion falling within the PH2 fall |

The PH2 length and the reference pins' capacitance of the DAC1 datasheet's Limits of use were not run on DAC2.

## Top-plate switches

DAC2 first used DAC1's top-plate switches unchanged. On that drawing the settling row read 57.05 ns at tt and 599.8 ns at ff_cold and ff_hot, in the first `signoff run signoff/dac2.toml`. The charge of a period is a third of DAC1's, so the row's band of 0.01 % is 0.74 fC at the fast corners against DAC1's 2.2 fC. Two excursions reach past it. The first is a glitch of −0.89 fC for about 0.1 ns while PH2 falls, when the dummy turns on and MDUMP turns off one inverter delay apart and the bottom-plate switches open. The second is the dip of VTOP in PH1 while the plates return, which reached −0.741 fC at ff_hot, 0.002 fC inside the band.

These remedies were run as copies of the sign-off run folders of that drawing, with VCMI ideal and the device widths changed in the extracted netlist.

| Change to the extracted `dac2` | `settle_ns` | `ph1_excursion_fc` | Outcome |
|---|---|---|---|
| none | 599.8 at ff_cold and ff_hot | 0.523 at ff_cold, 0.741 at ff_hot | fails at both fast corners |
| MDUMP gate on PH2 instead of DG | 599.8 at ff_cold | 0.520 | the glitch remains |
| dummy of 2.0 µm instead of 1.4 µm | 599.85 at ff_cold | 0.524 | worse |
| MDUMP 1.25 µm and dummy 0.7 µm | 44.55 (ff_cold) to 132.75 (ss_hot) | 0.740 at ff_hot | meets the row, with 0.4 % of the band to spare at ff_hot |
| the same, and MHOLD 2 µm | 44.50 to 132.70 | 0.666 at ff_hot | 10 % to spare |
| the same, and MRESET of twice the width | 44.55 to 132.10 | 0.500 at ff_hot | 33 % to spare |
| drawn with MDUMP 1.25 µm, dummy 0.7 µm and MRESET of 3 fingers, in layout and schematic | 46.9 (ff_cold) to 135.6 (ss_hot) | 0.645 at ff_hot | meets the row with 13 % to spare |

The last row was drawn and run after the design was finished, as a probe of the review. The drawn DAC2 takes the row before it: MDUMP of one 1.25 µm finger, its dummy of one 0.7 µm finger and MRESET of six fingers of 5 µm. The wider MRESET leaves more charge on VTOP when it opens at the end of PH1, so the code-0 charge grew from −0.9 fC to −9.2 fC at tt. It enters the level error as above, and `units` runs at ff_hot, ss_hot and ff_cold of the trial netlists gave a unit ratio of at most 0.0070 %. With VCMI ideal the drawn cell read `ph1_excursion_fc` 0.355 fC at ff_hot, below the 0.500 fC of its trial, because the trial scaled only the width of MRESET's fingers in the netlist.

| Switch | DAC1 | DAC2 |
|---|---|---|
| MRESET, VTOP to VCMI on PH1 | 3 × 5 µm | 6 × 5 µm |
| MBOOSTT and MBOOSTX, the T-switch on GF | 8 × 5 µm each | the same |
| MHOLD, the T-switch's middle node to VCMI on GFB | 1 µm | the same |
| MDUMP, VTOP to VX on DG | 2.5 µm | 1.25 µm |
| MDUMPD, the dummy on VX on DB | 1.4 µm | 0.7 µm |

## Benches

The three benches are DAC1's, made for four units. Each holds VX at VCMI with an ideal source, copies that source's current into a 10 pF meter capacitor and reads the meter as a voltage at the end of each period. VREFP and VREFN are each driven through 100 Ω from ideal sources. The `settle` bench drives VCMI through 16 Ω, and the other two hold it with an ideal source. The DAC1 datasheet (Charge measurement) gives the method and its solver settings.

| Bench | Deck | What it does |
|---|---|---|
| `units` | `benches/dac2_units.sp` | units 0 to 3 alone in four periods, then codes 0 to 4; prints `ratio_error_pct`, and the post script `mbale.checks.unit_model --units 4` compares each unit with its MIM model |
| `settle` | `benches/dac2_settle.sp` | all four units step from VREFN to VREFP in a PH2 of 600 ns; prints `settle_ns` about the charge at the end of the period |
| `dwa` | `benches/dac2_dwa.sp` | the pointer of `rtl/dwa_pointer.v` for 4 elements (`build/rtl/dwa_pointer_4.vvp` from `make rtl`) in Icarus through XSPICE `d_cosim`, with RESET_N, STROBE and CODE[2:0] |

The `dwa` sequence has 16 periods: code 0, code 1 four times, which selects each unit alone once, then 0, 4, 0, 3, 2, 4, 1, 3, 0, 2 and 3. It steps from 0 to full scale and back, and the pointer turns six times. The code changes 5 ns after PH1 rises and STROBE rises at 100 ns of every PH1, as for DAC1. The post script `mbale.checks.dwa` prints `level_error_units` and `usage_spread`.

`tests/test_dac2_benches.py` proves the three decks on `tests/cases/units/ideal_dac2.spice`, a stand-in with linear capacitors and ideal switches. A unit of exactly 1.02 times the others reads 1.0200 within 10 ppm, codes read as the sums of their units, the worst unit is found high first and last, 0.20236 % is read for a unit just past the limit, `settle_ns` matches 0.5 ns + ln(10⁴)·τ of the stand-in's path within 2 % and reads 204.9 ns for a path just past the limit, VTOP's dip as the plates return matches the divider of the reset and reference paths with the deck's 16 Ω of VCMI and with 300 Ω, and the level error of a sequence with unequal units matches its hand value, 0.0199 unit. The wrap fault of the pointer reads 4.0 units.

## Planted faults

`signoff run signoff/dac2.toml` plants each patch in a copy of the project and expects the check named to fail. The last two were added after the sign-off runs below, and their figures come from `signoff run signoff/dac2.toml --only faults` on the design described here.

| Fault | Draws | Caught by | Figure in the faulty copy |
|---|---|---|---|
| `dac2_no_dummy_ring` | `dac2_array` without its ring of dummy half-units (`dac2_no_dummy_ring.patch`) | `make check-layout` | `slot (0, 0) has no neighbour below, left` |
| `dac2_shrunk_switch` | unit 2's VREFN switch at half its finger width, in the layout only (`dac2_shrunk_switch.patch`) | `lvs` | `XSW2/MN is nfet_01v8 W=6 L=0.15 in the schematic and W=3 L=0.15 in the layout` |
| `cap_2pct_large_lvs` | both halves of unit 3 2 % long in one side (`cap_2pct_large.patch`, shared with DAC1) | `lvs` | `XARRAY/XC3a` area 1009.9 µm² against 990.12 µm² |
| `cap_2pct_large_ratio` | the same patch | `spec:unit_ratio_error` | 1.478 % to 1.499 % over the five corners |
| `dwa_wrap_level` | the pointer over 8 positions, positions 4 to 7 masked (`dwa_wrap.patch`, shared with DAC1) | `spec:dwa_level_error` | 4.003 to 4.008 units at code 4, which selects no unit from position 4 |
| `dac2_hold_on_gf` | MHOLD's gate on GF instead of GFB, in layout and schematic (`dac2_hold_on_gf.patch`) | `spec:settling` | 599.75 ns at ff_cold, outside at two of the five corners |
| `dac2_dummy_in_phase` | the dummy's gate on DG, in phase with MDUMP, in layout and schematic (`dac2_dummy_in_phase.patch`) | `spec:settling` | 599.65 ns to 599.9 ns, outside at every corner |

With four units, the unit drawn 2 % large moves the mean by 0.5 %, so the ratio error reads about 1.5 %, where DAC1's twelve read 1.8 %.

## Layout

The floorplan is DAC1's, placed from the array's right edge and top. The switch row of four cells sits below the array at its left, with the phase generator at its right end and the one-shot above that. PH1, PH2 and GF rise at the array's right edge, so their tracks run along the row past the array's width. The top-plate switches, the VTOP via stack and the local gates sit at the top right under the VTOP bar.

`make check-layout` checks `dac2_array` and the array and guard ring inside `dac2` (see the guide "Layout matching check"). `tests/test_dac_blocks.py` counts the fingers and width of every switch of `dac1` and `dac2` against their schematics, and `tests/test_layout.py` checks the array's grid, centroids and metal.

## What the checks do not see

A review of the finished design drew nine edits of DAC2 in copies of the project and ran drc, lvs, pex, `make check-layout` and the benches named. Seven were caught, one of them by a single row at a single corner, and two were not. A tenth, a unit's switch cell left outside the guard ring, was not tried.

| Edit | What moved |
|---|---|
| MRESET of 3 fingers again, in layout and schematic | with VCMI ideal in the `settle` deck every row was met and `ph1_excursion_fc` rose to 0.645 fC at ff_hot, so the six fingers were a margin that no row held; with VCMI through 16 Ω this edit was not run again |
| SEL1 and SEL2 exchanged at the ports, in the layout only | nothing; the four units are alike and the bottom-plate nets of `dac2` carry no labels, so no check can tell which unit a SEL pin drives |
| MHOLD's gate on GF, in layout and schematic (now the `dac2_hold_on_gf` fault) | caught only by the settling row at ff_hot; at tt the unit ratio read 0.1705 % and `code_linearity_ppm` 443.75, and no row of DAC2 judges code linearity |

DAC1's own rows on code linearity, VTOP's lowest point and each unit's coupling to VTOP, and its switch-level check, are not run on DAC2.

## Sign-off

| Command | Result | Duration |
|---|---|---|
| `.ci/run` on a clean clone of 5618ac6, with VCMI ideal in the `settle` deck, under `taskset` on two cores with an empty HOME | exit 0: `make test` 741 passed and 3 expected failures, the `dac2` run SIGNOFF PASS, the `dac1_rc` run PASS, and the `dac1` and primitives runs OPEN with only the rows of `signoff/pending` open | 4305 s (71.8 min), 134 min of processor time |
| `signoff run signoff/dac2.toml`, within that run | SIGNOFF PASS, with the figures of Results but `ph1_excursion_fc` 0.266 fC to 0.355 fC and `vtop_min_v` 0.252 V to 0.320 V | 1827 s (spec 1313 s, faults 513 s) |
| `.ci/run` on a clean clone of e112bd5, with VCMI through 16 Ω in the `settle` deck, on all eight cores with an empty HOME | exit 0: `make test` 748 passed and 4 expected failures, the `dac2` run SIGNOFF PASS with the seven faults caught at the figures of Planted faults, the `dac1_rc` run PASS, and the `dac1` and primitives runs OPEN with only the rows of `signoff/pending` open | 2236 s; `dac2` 1053 s (spec 457 s, faults 596 s) |
| `signoff run signoff/dac2.toml -j 6`, with VCMI through 16 Ω in the `settle` deck | SIGNOFF PASS: drc, lvs and pex pass for `dac2_array` and `dac2`, every row is met with the figures of Results, and the seven faults are caught with the figures of Planted faults | 1187 s (spec 636 s, faults 549 s) |
| `signoff sim signoff/dac2.toml settle` at every corner with `--at rcmi=1m,5,10,15,20,30,100`, and at tt, ff_cold and ff_hot with `--at rcmi=16,17,18` | the VCMI row of Limits of use | 332 s on three cores, the second not timed |
| `signoff run signoff/dac2.toml` on eight cores, with VCMI ideal in the `settle` deck | SIGNOFF PASS: drc, lvs and pex pass for `dac2_array` and `dac2`, every row is met and the five faults are caught | 788 s (spec 330 s, faults 457 s), 51 min of processor time |
| `signoff run signoff/dac2.toml` on eight cores, on the drawing with DAC1's top-plate switches | FAIL on `settling` at ff_cold and ff_hot; drc, lvs and pex pass for both cells, every other row is met and the five faults are caught | 835 s, 54 min of processor time |

On two cores the `dac2` run takes about 30 minutes, most of it in the 35 `units` runs on the netlist with wire resistance (about 45 s each on eight cores, against 8 s in one trial run at tt with capacitance only). With it `.ci/run` takes longer than the 60 minutes of CI on two cores of the development machine. The CI host ran the last landing before DAC2 in 749 s, against 2506 s for the same `.ci/run` on two cores here, so it is expected to end well within its 60 minutes, but that was not measured.
