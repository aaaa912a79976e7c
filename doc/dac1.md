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

The extracted estimate meets the target by 1.6 ns, and every estimate meets the 200 ns of the specification's settling row by a factor of four. The `settle` bench, which will judge that row, is not built yet.

## Switch-level check

The `switch_check` bench runs three clock periods at 2.5 MHz on the extracted `dac1`, with 1 ns edges, 10 ns between the phases, VX held at VCMI and each reference driven through 100 Ω. The even units are selected in the first and third PH2 and the odd units in the second. The post script `mbale.checks.switching` reads every driver gate and prints the longest time that both switches of any unit are on, and the least delay from each phase's rise to the turn-on of the switches that it controls. No row of the specification judges these figures. You run it with

    signoff sim signoff/dac1.toml switch_check --corner ss_cold

and draw the picture below from the run's `switch_check.txt` with

    PYTHONPATH=. python3 doc/figures/switch_check.py build/signoff/dac1.sim.switch_check/spec/switch_check/ss_cold/switch_check.txt doc/figures/dac1_switch_check.png

The run below took 1 min 52 s, extraction included.

| Figure | ss_cold, extracted | Meaning |
|---|---|---|
| `overlap_ns` | 0 | longest time that MP and MN of one unit are both on (GP below VDD − 0.4 V and GN above 0.4 V) |
| `p2_delay_ns` | 2.75 ns | least delay from PH2's rise to GP's fall in a selected unit |
| `hold_delay_ns` | 2.56 ns | least delay from PH2's rise to GN's rise in an unselected unit |
| `p1_delay_ns` | 1.56 ns | least delay from PH1's rise to GN's rise in a unit that was selected |
| `vtop_min_v` | 0.348 V | lowest VTOP after the first PH1 |

Every unit's figures lie within 15 ps of these. The same bench on the schematic (`--schematic`, 8.8 s) gives no overlap, 1.46 ns, 1.33 ns and 0.90 ns for the three delays, and 0.183 V for VTOP. The extracted delays are longer because the drivers charge the switch gates through the extracted poly and wiring. The first stage of the delay was compared with a hand estimate on the schematic, in a run made before the switches were resized, which does not change that stage: the slow inverter's output falls 0.45 ns after PH1's rise, where its 23 µA of pull-down current at ss and −40 °C into about 3 fF gives 0.39 ns, or 0.45 ns with the Miller charge.

![Driver gates, bottom plates and VTOP around the first PH2 rise at ss_cold](figures/dac1_switch_check.png)

## Layout

The array keeps its own cell, with its joining bars below it. Below them, the VREFP and VREFN rails run on met3 over the whole row, then come the switches, a p-tap strip tied to the ring, and the driver row with its VSS and VDD rails. The driver row's n-well runs the length of the row and would cut the NMOS switches off from the row's VSS taps, so the p-tap strip above the switches keeps every n-diffusion within 15 µm of a tap. The top-plate switches sit right of the VTOP bar at the top, with VTOP brought to their drains on a met5 tongue of the bar and a via stack.

![Switches and drivers of units 0 and 1](figures/dac1_switches.png)

## Sign-off

These runs were made on the layout described here.

| Command | Result | Duration |
|---|---|---|
| `signoff run signoff/dac1.toml` | OPEN: drc, lvs and pex pass for `dac1_array` and `dac1`, the area goal passes, and the six planted faults (shrunk_switch among them) are caught; the rows of the specification are pending | 30.8 s |
| `signoff run signoff/primitives.toml` | OPEN: drc, lvs and pex pass for all 16 test cells; no row judges them yet | 11.6 s |
| `signoff sim signoff/dac1.toml switch_check --corner ss_cold` | the figures above | 1 min 52 s |
| `signoff sim signoff/dac1.toml switch_resistance --corner tt,ss_cold,ss_hot` | the extracted on-resistances of "DAC1 charge path time constant" | 62 s |

The shrunk_switch fault draws the VREFP switch of unit 5 with fingers of half the width, in the layout only. LVS reports `XSW5/MP` with half the schematic's width. LVS compares width and length but never the finger count, so `tests/test_dac1.py` counts every switch's fingers against the schematic.

The rows of the specification for DAC1 are not measured yet, because the `units`, `settle` and `dwa` benches that measure them are not built. They stay listed in `signoff/pending`.
