# MBALE

MBALE is a Python library that draws SKY130 analog layout with `klayout.db`: common-centroid `cap_mim_m3_1` arrays with dummy rings, matched MOS pairs, current mirrors, `res_xhigh_po` strings and guard rings. Each primitive is a function that draws into a `klayout.db.Layout` and returns the cell with its pin boxes, and refuses an illegal size before it draws anything.

The first release builds the feedback path of the 2+1 incremental ADC of "A 2+1 Multi-Bit Incremental Architecture Using Smart-DEM Algorithm": the 13-level DAC1 with its switch array, the 5-level DAC2 and the threshold ladder of the 3-bit quantizer. Every layout is written by Python from source, extracted by Magic, checked with the kit's DRC deck and against a hand-written schematic in netgen LVS, and held to the specification after extraction.

## What is built

| Module or cell | What it is | Status |
|---|---|---|
| `mbale.theory` | equations (5) to (8) of the paper, the kT/C budget with DAC1's noise, and the unit size | built; see the guide "Sizing the sampling capacitor and the DAC1 unit" |
| `mbale.devices.mim` | one `cap_mim_m3_1` with its via3 array | built; proven in `dac1_array` |
| `mbale.primitives.cap_array` | common-centroid MIM array with a full dummy ring, sides of 6.0 µm or more | built; proven in `dac1_array` and in test cells of 4 and 8 units at three sides each |
| `mbale.primitives.pair` | matched MOS pair of two-finger groups, `ABAB` in one row or `ABBA` over `BAAB`, with end dummies, a shared or separate source and an optional guard ring | built; 15 test cells of both kinds and patterns; see the guide "Primitives" |
| `mbale.primitives.mirror` | 1:N current mirror of two-finger units ordered as a palindrome, with end dummies and an optional guard ring | built; 18 test cells at 1:1, 1:2 and 1:4 of both kinds |
| `mbale.checks.centroid` | symmetry and gate centroids of every pair and mirror read from the GDS, as `make check-centroid` | built; passes on every pair and mirror test cell |
| `mbale.checks.coupling` | each unit's extracted coupling to VTOP, as the `coupling` bench of `signoff/dac1.toml` | built |
| `mbale.devices.mos` | `nfet_01v8` and `pfet_01v8` with fingers, contacts, implants, n-well and body taps | built; test cells at four sizes of each kind in `signoff/primitives.toml`, and every transistor of `dac1` |
| `mbale.primitives.guard_ring` | p-tap and n-well guard rings around any box | built; test cells at four sizes of each kind, and the ring of `dac1` |
| `mbale.primitives.logic` | a row of inverters and two-input NAND gates on shared rails, wired on met2 tracks, with either rail left out where two rows share it | built; proven in `dac1` and `dac2` |
| `mbale.primitives.dac_switches` | the switch array of a capacitor DAC of any number of units: the array, a bottom-plate switch cell per unit, the phase generator, the top-plate switches with their one-shot and local gates, and a p-tap guard ring | built; draws `dac1` (12 units) and `dac2` (4 units) |
| `mbale.testcells`, `schematic/primitives.py` | the primitive test cells, and their schematics written from the same size table | built; 55 cells, each clean in drc, lvs and pex |
| `mbale.checks.switching` | overlap and turn-on delays of the DAC1 switch drivers, as the post script of the `switch_check` bench | built |
| `mbale.checks.unit_model` | each DAC unit's charge against 2·Ca·(w + dw)(l + dw) plus its wiring, each code's deviation from the sum of its units, and the bow of those deviations in ppm of full scale (`code_linearity_ppm`), as the post script of the `units` bench, for 12 units or any count given with `--units` | built |
| `rtl/dwa_pointer.v` | the data-weighted-averaging pointer for 12 or 4 elements, which takes the code on STROBE within PH1 | built; `make check-dwa` in Icarus, and the `dwa` benches drive `dac1` and `dac2` with it through XSPICE `d_cosim` |
| `mbale.checks.dwa` | level error and usage spread of a DWA sequence, as the post script of the `dwa` bench | built |
| `mbale.checks.matching` | the layout matching check of every capacitor array read from the GDS (full grid of identical halves, dummy ring, unit centroids within 0.1 µm, no wire of another net under VTOP) and of a block's guard ring, as `make check-layout` | built; passes on `dac1_array`, `dac1`, `dac2_array` and `dac2`; see the guide "Layout matching check" |
| `dac1_array` | 12 units of two 22.25 µm half-units each (1.771 pF at low capacitors) in a 6 × 4 core inside a dummy ring | DRC, LVS and extraction clean; see the datasheet "DAC1 capacitor array" |
| `dac1` | the array, 12 switch cells in unit order, the phase generator, a wide T-switch and a narrow switch with its dummy from VTOP to VX, the one-shot that times the wide one, the VCMI switch, their local gates and a p-tap guard ring, in 0.0399 mm² | DRC, LVS and extraction clean; unit ratio and code linearity rows met at every corner and in 30 samples, and the settling and VTOP rows at every corner, the settling row also on the netlist with wire resistance; the DWA rows met at every corner with the pointer logic co-simulated; the INL rows are open; see the datasheet "DAC1" |
| `dac2_array` | 4 of DAC1's units in a 4 × 2 core inside a dummy ring | DRC, LVS and extraction clean; see the datasheet "DAC2" |
| `dac2` | the array, 4 switch cells in unit order and DAC1's phase generator, one-shot, T-switch and local gates, with a narrow VX switch, its dummy and a VCMI switch sized for DAC2, and a p-tap guard ring, in 0.0207 mm² | DRC, LVS and extraction with wire resistance clean; unit ratio rows met at every corner and in 30 samples, the settling row and the DWA rows at every corner; see the datasheet "DAC2" |

The threshold ladder, resistor strings and the behavioural loop are not built yet. `signoff/pending` lists every row of the specification, cell and planted fault that is not met or not built yet, each with its reason.

## Installing

You need these tools on your `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| Magic, netgen, KLayout | extraction, LVS and DRC, called by `signoff` |
| ngspice with XSPICE `d_cosim` and Icarus `ivlng` | the benches, called by `signoff`, and the bench tests of `make test` |
| Icarus Verilog (`iverilog`, `vvp`) | the DWA pointer logic, its test and the co-simulation |
| Python 3.10 or newer with `klayout` and `numpy` | drawing and the study |
| `matplotlib` | the waveform picture of the DAC1 datasheet only |
| `pytest` | the tests |
| GNU make and `patch` | the targets below, and the planted faults |

The SKY130 PDK must be installed with `PDK_ROOT` pointing at it. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To use the library from your own scripts outside this repository, install it from the root of your clone:

```
python3 -m pip install ".[test]"
```

This also installs `klayout`, `numpy` and `pytest`. Add `figures` in the brackets for `matplotlib`.

## Using it

| Command | What it does |
|---|---|
| `make` | builds every GDS into `build/gds` and runs `signoff run` on every configuration |
| `make test` | `make check-dwa`, `make check-layout` and `make check-centroid`, then the Python tests |
| `make check-dwa` | the stand-alone Icarus test of the DWA pointer logic, every code from every pointer position for 12 and 4 elements |
| `make check-layout` | the layouts, then the layout matching check of every built capacitor array, the capacitor array test cells among them, and of the guard rings of `dac1` and `dac2` |
| `make check-centroid` | the layouts, then the symmetry and centroid check of every pair and mirror test cell |
| `make rtl` | compiles the DWA pointer logic for 12 and 4 elements into `build/rtl` for the co-simulation |
| `make gds` | only the layouts |
| `make signoff` | the layouts and the pointer logic, then `signoff run` on the DAC1 and DAC2 configurations one after the other, with `signoff/primitives.toml` beside them, each with its duration |
| `make charges` | the unit charges of the extracted DAC1 array at every corner |
| `make switch-check` | the switch-level check of the DAC1 drivers at ss_cold on `dac1` extracted with wire resistance (`signoff/dac1_rc.toml`), and its picture |
| `make dwa` | the `dwa` co-simulation of `dac1` at tt, and its picture |
| `make figures` | the layout pictures of the guides in `doc/figures` |
| `make lock` | copies the locked specification from `../shared/lock` while you design; CI never runs it |

To draw a cell in your own script:

```python
import klayout.db as db
from mbale.primitives import cap_array

layout = db.Layout()
layout.dbu = 0.001
array = cap_array.draw(layout, "my_array", units=4, rows=2, columns=4, side=10.0)
layout.write("my_array.gds")
print(array.pins)
```

The guide "Primitives" shows the calls of the pair and the mirror, their pins and pictures, and every test cell with its sign-off result.

## Layout of the repository

| Folder | Contents |
|---|---|
| `mbale/` | the library: `tech`, `devices`, `primitives`, `blocks`, `theory`, `checks` |
| `schematic/` | hand-written SPICE of each block, and the writer of the test cells' schematics with its output |
| `rtl/` | the DWA pointer logic and its Icarus testbench |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds inputs written here, `fixtures/` files taken from elsewhere, `faults/` the patches that `signoff` plants |
| `doc/` | datasheets, the sizing study, the guides to the primitives and to the layout matching check, and the design review |
| `.ci/run` | the CI entry, which installs what it uses, runs `make test` and `make signoff` and prints `signoff/pending` |
