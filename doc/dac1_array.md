# DAC1 capacitor array

`dac1_array` holds the 12 unit capacitors of DAC1. Each unit is two `cap_mim_m3_1` half-units of 22.25 µm square capm. The side is computed by `mbale.blocks.dac1` from the kT/C budget (Cu ≥ 1.771 pF, see "Sizing the sampling capacitor and the DAC1 unit") at the kit's low-capacitance corner, so the unit holds its bound at ff_hot. The two halves of a unit are placed point-symmetrically about the centre of a 6 × 4 core, so every unit has its centroid exactly at the centre. A full ring of 24 dummy half-units surrounds the core, with both plates of every dummy on VSS.

You build it with `make gds`, which calls `mbale.blocks.dac1.dac1_array`. The cell is 204.10 µm by 165.80 µm (33840 µm², the `dac1_array.area_um2` figure of `signoff run signoff/dac1.toml`).

## Ports

| Port | Layer | Function |
|---|---|---|
| VTOP | met5 | common top plate, on the bar above the array |
| BOT0 to BOT11 | met3 | bottom plate of each unit, on its joining bar below the array |
| VSS | met4 | both plates of every dummy |

The array alone has no substrate tie. The guard ring of the `dac1` top cell provides it.

## Unit capacitance

The kit's model gives a half-unit C = Ca·(w + dw)·(l + dw). These values come from `python3 -m mbale.theory`.

| Capacitor corner | Ca | dw | Unit (two halves) | Corners of the specification |
|---|---|---|---|---|
| Low | 1.78 fF/µm² | 0.055 µm | 1.771 pF | ff_cold, ff_hot |
| Typical | 2.00 fF/µm² | 0.15 µm | 2.007 pF | tt |
| High | 2.23 fF/µm² | 0.245 µm | 2.257 pF | ss_hot, ss_cold |

`signoff` simulates the kit's continuous model set, in which the MIM mismatch (`sw_mm_cmim`) is 0.47 %·µm, so one unit has σ ≈ 0.015 %. The kit's older ngspice model set writes 2.8 %·µm into its `cap_mim_m3_1` model, six times more. This is a sensitivity of the design and not a figure that any row judges.

## Placement

Unit k has one half in the lower two rows of the core and its twin at the point-symmetric place. Rows count from the bottom and columns from the left.

| Unit | Halves (row, column) | Unit | Halves (row, column) |
|---|---|---|---|
| 0 | (0, 0), (3, 5) | 6 | (1, 0), (2, 5) |
| 1 | (0, 1), (3, 4) | 7 | (1, 1), (2, 4) |
| 2 | (0, 2), (3, 3) | 8 | (1, 2), (2, 3) |
| 3 | (0, 3), (3, 2) | 9 | (1, 3), (2, 2) |
| 4 | (0, 4), (3, 1) | 10 | (1, 4), (2, 1) |
| 5 | (0, 5), (3, 0) | 11 | (1, 5), (2, 0) |

## Routing

Matching at this size is set by routing, because the kit's mismatch for a unit is only about 0.015 %. Each half-unit reaches its bottom plate through two via2 cuts in a 0.5 µm extension of its met3 plate on the side of its channel. A met2 track then runs straight down a channel beside the column, out of the array. Columns in the left half use the channel on their left and columns in the right half the channel on their right, so the two halves mirror each other. The track of row r is the r-th from the plate, so no route crosses another. Inside the array the two routes of every unit add up to the same length, because the halves sit in rows r and 3 - r. Below the array a met3 bar joins the two tracks of each unit. These bars differ in length, and the met2 down to bar k grows by 2.8 µm per unit index, but that part lies outside the array.

Above its capm every half-unit, active or dummy, has exactly the same metal: met4 over the capm, four via4 cuts at its centre, and a 6 µm met5 strap over the middle of the capm with a 1.6 µm stub along its top edge towards the channel. `tests/test_layout.py` compares these shapes slot by slot on the drawing, and `make check-layout` on the GDS. The active halves of a column are joined on met5 by a 1.6 µm bridge across each row gap. The top active half of each column carries VTOP into the channel of the top row, which holds no track, and from there up to the met5 bar above the array. No VTOP metal lies over a dummy, and no bottom-plate route lies under VTOP metal anywhere in the array.

The pictures show the top left and bottom left corners of the array. `make figures` draws them from the code that draws the cell (met2 yellow, met3 blue, capm grey, met4 green, met5 red).

![Top left corner of dac1_array](figures/dac1_array_top.png)

![Bottom left corner of dac1_array](figures/dac1_array_bottom.png)

Each dummy ties its top plate to its bottom plate through a met4 tab with two via3 cuts over its plate extension, and a met4 band through the ring joins all dummies to VSS. The tabs and the band lie outside the capm, so this is the only metal in which a dummy differs from an active half.

## Coupling to VTOP

The `coupling` bench of `signoff/dac1.toml` reads each unit's coupling to VTOP from the netlist that Magic extracts (parasitics "rc"), and the `unit_coupling` row holds the worst unit within ±1.0 fF of the mean. Extracted metal coupling does not change with the corner, so the same figures hold at the low-capacitance corner, where 1.0 fF is 0.056 % of a 1.771 pF unit. The table is the output of that bench in `signoff run signoff/dac1.toml`.

| Unit | Coupling (fF) | From the mean (fF) |
|---|---|---|
| 0 | 87.176 | -0.297 |
| 1 | 87.497 | +0.024 |
| 2 | 87.528 | +0.054 |
| 3 | 87.528 | +0.054 |
| 4 | 87.497 | +0.024 |
| 5 | 87.176 | -0.297 |
| 6 | 87.346 | -0.127 |
| 7 | 87.615 | +0.142 |
| 8 | 87.678 | +0.204 |
| 9 | 87.678 | +0.204 |
| 10 | 87.615 | +0.142 |
| 11 | 87.346 | -0.127 |

The mean is 87.473 fF and the worst unit lies 0.297 fF from it. The coupling falls with the number of sides on which a unit's halves face the dummy ring: units 0 and 5 face it on two sides each and couple least, and units 8 and 9 face it on none and couple most. A neighbour whose plates are on VSS probably takes part of the fringe field that a VTOP neighbour adds, but no run here has separated the two.

Most of each unit's coupling is not real. Magic extracts 84.03 aF/µm² of met3 to met4 overlap inside every half-unit, about 41.6 fF for 495 µm² of capm, although the capm plate shields the two in silicon. This adds the same charge to every unit, so ratios are unaffected, but the absolute unit charges below are about 4 % high. The whole extraction holds 1953 fF of wiring capacitance (the `dac1_array.wiring_fF` figure), most of it from VSS and the bottom plates to the substrate.

## Unit charges

`make charges` runs the `array_charge` bench of `signoff/dac1.toml` on the extracted array at each corner with `signoff sim`. An ideal source holds VTOP at VCMI (0.4 V), and each unit's bottom plate steps alone from VREFN to VREFP (1.0 V). The charge is read from a 1 kHz AC run of each unit's driver. Extracted metal coupling is the same at every corner, so the corners differ only in the MIM capacitance.

| Corner | Capacitors | Least charge (fC) | Greatest charge (fC) | Mean (fC) | Worst ratio error |
|---|---|---|---|---|---|
| tt | typical | 2094.2 (units 0, 5) | 2094.7 (units 7 to 10) | 2094.5 | 0.0142 % |
| ss_hot, ss_cold | high | 2344.0 (units 0, 5) | 2344.5 (units 7 to 10) | 2344.3 | 0.0127 % |
| ff_cold, ff_hot | low | 1858.3 (units 0, 5) | 1858.8 (units 7 to 10) | 1858.6 | 0.0160 % |

These are charges of the array alone, with ideal drivers and no mismatch. With the kit's mismatch, `signoff sim signoff/dac1.toml array_charge --corner tt --samples 30` gave a worst ratio error between 0.0144 % and 0.0514 % over the 30 fixed-seed samples, and a standard deviation of each unit's charge between 0.22 fC and 0.33 fC. The model's 0.47 %·µm over two halves of 22.4 µm (with dw) predicts 0.0148 %, or 0.30 fC.

No row judges these figures. The specification's `unit_ratio_error` rows are judged on the `dac1` top cell with its switches, by the `units` bench, and stay in `signoff/pending` until that bench exists.

## Planted faults

Five layout defects that passed DRC, LVS and the coupling check in the review of the first drawing are kept as patches under `tests/faults/`, and `signoff run signoff/dac1.toml` plants each one in a copy of the project on every run. Each is caught by the layout matching check (`make check-layout`), which reads the array from the GDS. The guide "Layout matching check" gives the line that each one prints.

| Patch | Defect | Caught by |
|---|---|---|
| `half_large.patch` | one half of unit 3 about 1 % larger in area, so the unit is about 0.5 % large | `make check-layout` (shape, grid and centroid) |
| `half_moved.patch` | one half of unit 7 moved 1.0 µm towards the centre, its centroid 0.5 µm off | `make check-layout` (grid, centroid and route) |
| `dummy_removed.patch` | one dummy of the bottom row left out | `make check-layout` (grid and ring) |
| `halves_exchanged.patch` | one half of unit 4 exchanged with one half of unit 5, both centroids 13.075 µm off | `make check-layout` (centroid) |
| `route_under_vtop.patch` | 20 µm of unit 0's route under VTOP met5 inside the array | `make check-layout` (route) |

`tests/test_layout.py` checks the same properties on the records that the drawing code returns, in `make test`, and catches each of these patches as well, which the fault entries of earlier releases showed in CI. The fault entries now run `make check-layout` only.

## Hand check of one unit

At the typical corner one half is 2.0 × (22.25 + 0.15)² = 1003.52 fF and the unit 2007.04 fF. With unit 0's extracted coupling of 87.176 fF, a 1.0 V step moves 2094.22 fC, and the bench gives 2094.2 fC. At the low-capacitance corner the unit is 2 × 1.78 × 22.305² = 1771.15 fF, so unit 0 moves 1858.32 fC, and the bench gives 1858.3 fC. At high capacitors the unit is 2 × 2.23 × 22.495² = 2256.87 fF, so unit 0 moves 2344.05 fC, and the bench gives 2344.0 fC.
