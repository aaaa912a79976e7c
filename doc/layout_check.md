# Layout matching check

The kit's DRC and LVS judge each capacitor on its own. They pass an array in which one half-unit sits a micron off its place, a dummy is missing, two units have traded halves, or a bottom-plate route runs under the top plate. `mbale.checks.matching` reads what a capacitor array needs for matching from the GDS itself, with `klayout.db`, and never from the records that the drawing code returns.

You run it on every built array with

```
make check-layout
```

which rebuilds the layouts into `build/gds` and checks `dac1_array.gds` and `dac1.gds`. `make test` runs it too. To check a layout of your own, name the file, and give the cell when the file has more than one top cell:

```
python3 -m mbale.checks.matching my_array.gds --cell my_array --units 4 --ring
```

The command exits with 0 when every array passes, and with 1 when one fails or a layout cannot be checked.

## What it checks

The check reads the named cell, flattens it and works in 1 nm database units, whatever the file's own unit. It traces met1 to met5 and capm into nets. A via3 over capm joins the top plate to met4, and a via3 elsewhere joins met3 to met4. As in LVS, only the labels of the top cell name nets, so a label inside a sub-cell names nothing. Every capm within 10 µm of another belongs to the same array. A half-unit whose two plates lie on one net is a dummy, and the others are active. The active halves on one bottom-plate net make up one unit, and a half's plate is the met3 of its bottom-plate net within 1 µm of its capm.

| Check | Fails when |
|---|---|
| grid | a capm lies off the rows and columns of the array, or a slot of the grid holds no capm |
| pitch | the spacings of the rows or of the columns differ when read from the two ends |
| shape | a half differs from the most common half in its capm size, its plate, or the via3, met4, via4 and met5 over its capm, with the halves right of the centre mirrored |
| ring | an active half has no filled slot next to it on one of its four sides |
| units | the active halves lie on more than one top-plate net, a dummy shares a net with a unit, the dummies lie on more than one net or on a net other than VSS, or the unit count differs from the one given |
| centroid | a unit's centroid lies more than 0.1 µm from the centre of all the array's capm |
| route | a wire of any net but VTOP and the dummies' net, on a metal below VTOP metal (capm, met4 or met5), overlaps it within 1 µm of the array's capm, the plates aside |
| margin | the area of VTOP met4, or of VTOP met5, over the units' plates beyond their capm differs by more than 1 µm² between two units |

The route rule holds even where a plate lies between the wire and VTOP, so a unit's own route under its own plate fails it too.

The margin check bounds the coupling from VTOP to a unit's plate that the shape check does not see, because it lies beyond the capm. In the first block of the extraction style of the kit's Magic technology file, met4 over met3 is 84.03 aF/µm² and met5 over met3 19.63 aF/µm², so 1 µm² of met4 is 0.084 fF, or 42 ppm of a DAC1 unit at the typical corner, and 1 µm² of met5 about a quarter of that. The other blocks of that style give other figures, 57.6 aF/µm² and 191.0 aF/µm² for met4 over met3. In both DAC1 layouts no VTOP met4 lies over a plate margin. Each unit of the bottom and top rows of the core has 2.24 µm² of VTOP met5 there and each unit of the middle rows 2.88 µm², where the met5 bridges between the rows and the stubs at the top of each half cross the plate margins.

With `--ring`, which `make check-layout` gives for `dac1`, it also checks the guard ring, taken as the largest tap shape in the cell.

| Check | Fails when |
|---|---|
| ring | the ring's tap, or the li1 or met1 over it, is not a closed loop; a diffusion, poly, capm or tap shape lies outside every space that the ring encloses; a point of the ring lies more than 1 µm from the nearest licon or mcon along either axis; the tap is not wholly under psdm or wholly under nsdm; n-well lies over a p-tap ring or is missing under part of an n-tap ring; the met1 of a p-tap ring is not on VSS, or of an n-tap ring not on VDD; or the p-tap ring and the dummies are on two separate nets of that name |

You can name other supplies with `--supply` (the dummies and a p-tap ring) and `--well-supply` (an n-tap ring).

A missing or unreadable file, a file with more than one top cell and no cell named, a layout with no capm, a capm that is not a rectangle and a capm with no met3 plate under it are each refused with a message, and count as a failed array.

## Reading the output

Each array prints one line with its grid, a table of its units with the slot (row, column) and capm size of each half, the unit's centroid and its distance from the centre, and the worst unit. Every failure follows on a line of its own, and the array ends with `PASS` or `FAIL`. The last line counts the arrays.

```
dac1_array.gds dac1_array: 12 units and 24 dummies in 6 rows x 8 columns, halves 22.250 x 22.250 um, centre (105.250, 71.200) um
  | unit | halves (row, column) and capm um | centroid x um | y um | distance um | VTOP met4 over plate margin um2 | VTOP met5 over plate margin um2 |
  |---|---|---|---|---|---|---|
  | BOT0 | (1, 1) 22.250 x 22.250, (4, 6) 22.250 x 22.250 | 105.250 | 71.200 | 0.000 | 0.000 | 2.240 |
  ...
  worst centroid distance 0.000 um (BOT0)
dac1_array.gds dac1_array: PASS
```

Inside `dac1` the bottom plates carry no labels, so each unit is named after the slot of its lower half, for example `unit at slot (1, 1)`.

## Results

`make check-layout` gave the DAC1 figures within `make test` of the two-core CI run that the DAC1 datasheet lists under Sign-off, and the DAC2 figures in a run of `python3 -m mbale.checks.matching --folder build/gds` on the layouts that the DAC2 datasheet describes.

| Layout | Units | Dummies | Grid | Worst centroid distance | VTOP met5 margin spread | Guard ring | Result |
|---|---|---|---|---|---|---|---|
| `dac1_array.gds` | 12 | 24 | 6 × 8 | 0.000 µm | 0.64 µm² | not checked, the cell has none | pass |
| `dac1.gds` | 12 | 24 | 6 × 8 | 0.000 µm | 0.64 µm² | closed, p-tap under psdm, contacts throughout, on VSS with the dummies | pass |
| `dac2_array.gds` | 4 | 16 | 4 × 6 | 0.000 µm | 0.00 µm² | not checked, the cell has none | pass |
| `dac2.gds` | 4 | 16 | 4 × 6 | 0.000 µm | 0.00 µm² | closed, p-tap under psdm, contacts throughout, on VSS with the dummies | pass |

## Planted faults

`signoff run signoff/dac1.toml` plants each of these patches in a copy of the project, runs `make check-layout` there, and expects the line given. In that CI run each one printed its line. The first five and the last two escaped DRC, LVS and the coupling check in the reviews of the layout.

| Patch | Defect | Line expected |
|---|---|---|
| `half_large.patch` | one half of unit 3 with a 22.36 µm capm, about 1 % larger in area | `differs from the others in capm size` |
| `half_moved.patch` | one half of unit 7 moved 1.0 µm towards the centre | `centroid: BOT7 lies 0.500 um from the array centre` |
| `dummy_removed.patch` | the dummy in column 3 of the bottom row left out | `grid: slot (0, 3) holds no capm` |
| `halves_exchanged.patch` | one half of unit 4 exchanged with one half of unit 5 | `centroid: BOT4 lies 13.075 um from the array centre` |
| `route_under_vtop.patch` | 20 µm of unit 0's route under VTOP met5 inside the array | `BOT0's met2 lies under VTOP met5 inside the array` |
| `no_dummy_ring.patch` | `dac1_array` without its ring of dummies | `has no neighbour below, left` at slot (0, 0) |
| `dummy_capm_removed.patch` | the capm of the dummy at slot (5, 3) of `dac1` left out | `grid: slot (5, 3) holds no capm` |
| `guard_ring_gap.patch` | 10 µm of the left side of the guard ring of `dac1` cut out | `the guard ring's tap is open` |

A half 0.5 % long in each side is off the grid and different in shape, and its unit's centroid lies 0.153 µm off the centre. A half moved 1.0 µm also covers the track of unit 3 in the next channel, which the route check reports under the moved capm.

## Limits

The check compares halves with each other, so a change made the same way to every half passes it, and the unit's size is left to LVS and the `units` bench. A met3 strap on any plate, a dummy's included, fails the shape check even where it does no harm. It traces nets on metal and vias only, so two pieces joined only through a transistor or the substrate are two nets. The halves are mirrored about a vertical axis, so an array placed turned by 90° fails the shape check. Two arrays less than 10 µm apart are taken as one and fail. A signal under VTOP metal more than 1 µm from the array's capm, under the VTOP bar above the array for example, passes. These three stay in `tests/test_matching.py` as expected failures. A capacitor that is not part of an array, placed in a checked cell, fails as an array without a grid. The width of the ring's tap is left to DRC.
