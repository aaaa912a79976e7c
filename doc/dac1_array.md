# DAC1 capacitor array

`dac1_array` holds the 12 unit capacitors of DAC1. Each unit is two `cap_mim_m3_1` half-units of 20.895 µm square capm, so a unit is 1.771 pF at the typical corner, which is Cs/8 for the 14.17 pF that the kT/C budget asks at 16 bits and 125 °C (see `doc/sizing.md`). The two halves of a unit are placed point-symmetrically about the centre of a 6 × 4 core, so every unit has its centroid exactly at the centre. A full ring of 24 dummy half-units of the same geometry surrounds the core, with both plates of every dummy on VSS.

You build it with `make gds`, which calls `mbale.blocks.dac1.dac1_array`. The cell is 192.66 µm by 157.67 µm (30377 µm²).

## Ports

| Port | Layer | Function |
|---|---|---|
| VTOP | met5 | common top plate, on the bar above the array |
| BOT0 to BOT11 | met3 | bottom plate of each unit, on its joining bar below the array |
| VSS | met4 | both plates of every dummy |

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

Matching at this size is set by routing, because the kit's mismatch for a unit is only about 0.016 %. Each half-unit reaches its bottom plate through two via2 cuts in a 0.5 µm extension of its met3 plate on the side of its channel. A met2 track then runs straight down a channel beside the column, out of the array. Columns in the left half use the channel on their left and columns in the right half the channel on their right, so the two halves mirror each other. The track of row r is the r-th from the plate, so no route crosses another.

VTOP is drawn only on met4 directly over each active capm and on one met5 strap over each column, joined by a met5 bar above the array. No bottom-plate route lies under VTOP metal anywhere in the array (`tests/test_layout.py` checks this on the drawn cell). A route from row r runs r + 1 rows down the channel, so the two halves of every unit add up to the same 5 rows of route. Below the array, a met3 bar joins the two tracks of each unit, and that part of the routing lies outside the array.

The dummies tie their top plate to their own bottom plate with via3 cuts in the same extension, and a met4 band through the ring joins them to VSS.

## Coupling to VTOP

Each unit's coupling to VTOP was read from the netlist that `signoff run signoff/dac1.toml` extracted with Magic (parasitics "rc"), by `make coupling`. Extracted metal coupling does not change with the corner, so the same figures hold at the low-capacitance corner, where the ±1.0 fF budget is 0.065 % of a unit.

| Unit | Coupling (fF) | From the mean (fF) |
|---|---|---|
| 0 | 77.072 | -0.317 |
| 1 | 77.384 | -0.005 |
| 2 | 77.445 | +0.056 |
| 3 | 77.445 | +0.056 |
| 4 | 77.384 | -0.005 |
| 5 | 77.072 | -0.317 |
| 6 | 77.281 | -0.108 |
| 7 | 77.546 | +0.157 |
| 8 | 77.606 | +0.217 |
| 9 | 77.606 | +0.217 |
| 10 | 77.546 | +0.157 |
| 11 | 77.281 | -0.108 |

The mean is 77.389 fF and the worst unit lies 0.317 fF from it, within the ±1.0 fF target. The coupling falls with the number of sides on which a unit's halves face the dummy ring: units 0 and 5 face it on two sides each and couple least, units 8 and 9 face it on none and couple most. This suggests that a neighbour whose top plate is on VSS takes part of the fringe that a VTOP neighbour adds, which no run here has separated. The extraction holds 1796 fF of wiring capacitance in all, most of it from VSS and the bottom plates to the substrate.

## Unit charges

`make charges` runs the `array_charge` bench of `signoff/dac1.toml` on the extracted array at each corner with `signoff sim`. An ideal source holds VTOP at VCMI (0.4 V), and each unit's bottom plate steps alone from VREFN to VREFP (1.0 V). The charge is read from a 1 kHz AC run of each unit's driver, because the transient integral of the current spike moved by about 0.1 % from one solver setting to another. Extracted metal coupling is the same at every corner, so the corners differ only in the MIM capacitance.

| Corner | Capacitors | Least charge (fC) | Greatest charge (fC) | Mean (fC) | Worst ratio error |
|---|---|---|---|---|---|
| tt | typical | 1848.6 (unit 0) | 1849.2 (unit 8) | 1849.0 | 0.0172 % |
| ss_hot, ss_cold | high | 2070.2 (unit 0) | 2070.8 (unit 8) | 2070.6 | 0.0153 % |
| ff_cold, ff_hot | low | 1639.6 (unit 0) | 1640.1 (unit 8) | 1639.9 | 0.0194 % |

These are charges of the array alone, with ideal drivers and no mismatch.

With the kit's mismatch, `signoff sim signoff/dac1.toml array_charge --corner tt --samples 30` gave a worst ratio error between 0.0172 % and 0.0450 % over the 30 fixed-seed samples, and a standard deviation of each unit's charge between 0.24 fC and 0.30 fC. The kit's MIM mismatch of 0.47 %·µm over the 886 µm² of a unit's two halves predicts 0.0158 %, or 0.29 fC.

These figures are for the array alone. The specification's `unit_ratio_error` row is judged later on the `dac1` top cell with its switches, by the `units` bench, and is still listed in `signoff/pending`.

## Hand check of one unit

The kit's model gives a half-unit C = Ca·(w + dw)·(l + dw). At the typical corner Ca = 2.0 fF/µm² and dw = 0.15 µm, so one half is 2.0 × 21.045² = 885.78 fF and the unit 1771.56 fF. With unit 0's extracted coupling of 77.072 fF, a 1.0 V step moves 1848.63 fC. The bench gives 1848.6 fC.

At the low-capacitance corner Ca = 1.78 fF/µm² and dw = 0.055 µm, so the unit is 2 × 1.78 × 20.95² = 1562.5 fF. With 77.072 fF of coupling that is 1639.6 fC, and the bench gives 1639.6 fC for unit 0.
