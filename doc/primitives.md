# Primitives

MBALE draws every primitive into a `klayout.db.Layout` that you pass in, in database units of 1 nm on the 5 nm grid, and returns the top cell with its pins. A size that the kit can't build, or an order that can't be placed symmetrically, is refused with a `LayoutError` before anything is drawn, so a failed call leaves your layout untouched. Cell names are derived from the parameters, so two calls with equal sizes give equal names.

| Module | Draws |
|---|---|
| `mbale.devices.mos` | one `nfet_01v8` or `pfet_01v8` with fingers, contacts, implants, n-well and body taps |
| `mbale.devices.mim` | one `cap_mim_m3_1` with its via3 array |
| `mbale.primitives.pair` | a matched pair, interdigitated in one row or common-centroid in two |
| `mbale.primitives.mirror` | a 1:N current mirror in one row |
| `mbale.primitives.cap_array` | a common-centroid MIM array inside a full ring of dummies |
| `mbale.primitives.guard_ring` | a p-tap or n-well guard ring around any box |

## Matched pair

```python
import klayout.db as db
from mbale.primitives import pair

layout = db.Layout()
layout.dbu = 0.001
drawn = pair.draw(layout, kind="nfet", width=1.0, length=0.15, fingers_each=8, pattern="ABBA", ring="ptap")
layout.write(f"{drawn.cell.name}.gds")
```

| Argument | Meaning | Default |
|---|---|---|
| `kind` | `nfet` or `pfet` | `nfet` |
| `width`, `length` | width of one finger and gate length, in µm | 1.0, 0.15 |
| `fingers_each` | fingers of each device, even; a multiple of 4 for `ABBA` | 2 |
| `pattern` | `ABAB` or `ABBA` | `ABAB` |
| `shared_source` | one source S for both devices, or SA and SB | `True` |
| `ring`, `ring_width` | `None`, `ptap` or `nwell`, and its tap width in µm | `None`, 0.41 |

Each device is built of two-finger groups, a source, a gate, the drain, a gate and the source again, so neighbouring groups share a source and every device has as many fingers facing left as facing right. `ABAB` alternates the groups of A and B along one row. `ABBA` places k groups of each device in each of two rows, the upper row being the lower one with A and B exchanged (`ABBA` over `BAAB`, or `AB` over `BA` when k is odd), so both centroids fall on the centre for any k. A dummy finger with its gate on the body ends every row on both sides, so the outer groups see a gate beside them as the inner ones do. When the sources are separate, a dummy also parts every group of A from a neighbouring group of B.

Every finger has its own poly contact above the diffusion and a met1 strap up to a met2 bar of its gate net. The source and drain bars run below the diffusion, with the body's met1 bar under them. A tap strip runs under the whole row and joins the side taps in li1, so no finger is farther than LU.2 or LU.3 allow from a tap however long the row is. Every net is brought to a met3 riser right of the rows, and the riser carries the pin.

| Pin | Metal | Net |
|---|---|---|
| DA, DB | met3 | the drains |
| GA, GB | met3 | the gates |
| S, or SA and SB | met3 | the sources |
| B | met3 | the body, every dummy gate, and a ring of the body's own tap kind |
| VSS or VDD | met1 | a ring of the other kind, which stays on its own supply |

A ring of the body's own tap kind (`ptap` around nfets, `nwell` around pfets) is tied to the body in met1, because the extraction joins no taps through the substrate.

![ABAB pair, nfet, 4 fingers of 1.0 / 0.15 µm each](figures/pair_abab.png)

![ABBA pair over two rows in a p-tap ring, nfet, 8 fingers of 1.0 / 0.15 µm each](figures/pair_abba.png)

In the pictures, the gate bars lie above each row and the drain and source bars below it, each joined to its riser on the right by a via2.

## Current mirror

```python
from mbale.primitives import mirror

drawn = mirror.draw(layout, kind="pfet", width=1.0, length=0.5, ratio=4, units=1)
```

The mirror has `units` two-finger groups in its diode-connected reference and `ratio` × `units` in its output, in one row on a common source. The groups are ordered as a palindrome, so the reference and the output share the row's centre. With an odd count of reference groups one of them takes the middle; the other reference groups are spread evenly over each half. When both counts are odd no palindrome exists (1:1 with one unit, or 1:3 with one unit), and the call is refused; use an even unit count. The dummies, the tap strip, the bars and the ring are drawn as for the pair.

| Pin | Metal | Net |
|---|---|---|
| D0 | met3 | the reference's drain and every gate |
| D1 | met3 | the output's drain |
| S | met3 | the common source |
| B | met3 | the body and the dummy gates |

![1:4 mirror, pfet, one reference unit of 2 × 1.0 / 0.5 µm](figures/mirror_1to4.png)

## Capacitor array

```python
from mbale.primitives import cap_array

array = cap_array.draw(layout, "my_array", units=4, rows=2, columns=4, side=6.0)
```

Each unit is two square half-units of `side` µm of capm, placed point-symmetrically about the core's centre, and a full ring of dummy half-units with both plates on VSS surrounds the core. The least side is 6.0 µm, set by the met5 strap over every capm. The pins are VTOP on met5, BOT0 to BOTn on met3 and VSS on met4. The datasheet "DAC1 capacitor array" describes the drawing in full.

![4-unit array of 6.0 µm half-units](figures/cap_array_u4.png)

## Checking a matched cell

`make check-centroid` reads every pair and mirror test cell from its GDS. It traces the nets from diffusion and poly up to met3, finds every gate, and names its device by its gate and drain nets. A gate whose poly is on a body net, or whose two sides are on one net, is a dummy. The check mirrors every gate about the vertical and the horizontal line through the centre of all the gates, and each image must land exactly on a gate of the same size, dummies on dummies, with a consistent exchange of devices. It then reports each device's area-weighted centroid and its offset from the centroid of all active gates.

| Cell | Must hold |
|---|---|
| `ABBA` pair, mirror | symmetry, and every device's offset within 5 nm on both axes |
| `ABAB` pair | symmetry, and every device's offset along its fingers within 5 nm; across them each device lies half a group pitch off the centre, A to the left |
| every pair | both devices with the same count and size of gates, and a mirror line that exchanges them, so that they have the same neighbours |

For the smallest `ABAB` pair the group pitch is 2 × (0.15 + 0.33) = 0.96 µm, so A lies 0.48 µm left of the centre and B 0.48 µm right of it. A test compares this with the check. `make check-layout` runs the layout matching check, described in the guide "Layout matching check", on the capacitor array test cells as well as on DAC1.

These weaknesses of the centroid check are known:

- A net is named by the labels that its traced metal touches, so a finger cut off from its device but carrying a label of the right name still counts.
- Only gates are mirrored. Contacts, metal, diffusion ends and well edges are not compared.
- A drawing that is symmetric only under a half turn, with centroids that match, fails.
- A dummy is recognised only by its gate on a tap's net or its two sides on one net, so a dummy tied to a body outside the cell counts as a device.
- For an `ABAB` pair the offset across the fingers is reported and not compared with half a group pitch.
- There is no drawn case of a symmetric cell whose offset lies just past 5 nm; the limit is tested on the judging function alone.

## Test cells

`mbale.testcells` holds the size table of every test cell, and `python3 -m mbale.testcells build/gds` draws them. `schematic/primitives.py` writes each schematic from the same table without calling the drawing code. The pair's and mirror's dummies are listed in the schematic with their gates on B, so LVS compares them too. `signoff/primitives.toml` runs drc, lvs and pex on every test cell, and CI runs it beside the DAC1 sign-off.

Three planted faults prove the checks that watch these cells:

| Fault | Patch | Caught by |
|---|---|---|
| the second row of an `ABBA` pair repeats the first | `abba_rows_equal.patch` | `make check-centroid`; LVS can't see it |
| every reference group of a mirror at the left end of its row | `mirror_reference_at_end.patch` | `make check-centroid`; LVS can't see it |
| the left end dummy of every row on the first group's gate | `dummy_gate_on_device.patch` | `lvs` |

No bench simulates a figure of a test cell yet, so the `spec` check of `signoff/primitives.toml` stays open in `signoff/pending`.

The table below comes from the sign-off run named in its first line and from the project's own checks on the same GDS.

<!-- test cells: written by doc/primitive_cells.py from a sign-off run, do not edit -->
From signoff run signoff/primitives.toml on the tree of commit c3f77dd, in which drc, lvs and pex took 9, 6 and 6 s for all 55 cells and the three planted faults were caught, 30 s in all on this eight-core machine, verdict OPEN.

| cell | sizes | drc | lvs | pex | area um2 | own check |
|---|---|---|---|---|---|---|
| nfet_w0p42_l0p15_f1 | nfet, 1 x 0.42 / 0.15 um | PASS | PASS | PASS | 6.1488 |  |
| nfet_w1_l0p15_f2 | nfet, 2 x 1.0 / 0.15 um | PASS | PASS | PASS | 9.052 |  |
| nfet_w2p5_l0p15_f4 | nfet, 4 x 2.5 / 0.15 um | PASS | PASS | PASS | 17.848 |  |
| nfet_w2_l0p5_f3 | nfet, 3 x 2.0 / 0.5 um | PASS | PASS | PASS | 18.245 |  |
| pfet_w0p42_l0p15_f1 | pfet, 1 x 0.42 / 0.15 um | PASS | PASS | PASS | 6.426 |  |
| pfet_w1_l0p15_f4 | pfet, 4 x 1.0 / 0.15 um | PASS | PASS | PASS | 12.369 |  |
| pfet_w2_l0p5_f3 | pfet, 3 x 2.0 / 0.5 um | PASS | PASS | PASS | 18.696 |  |
| pfet_w0p84_l1_f2 | pfet, 2 x 0.84 / 1.0 um | PASS | PASS | PASS | 13.9062 |  |
| ptap_ring_1p02x2_w0p41_nfet | ptap ring of 0.41 um around 1.02 x 2.0 um, nfet inside | PASS | PASS | PASS | 12.648 |  |
| ptap_ring_5x3_w0p41_nfet | ptap ring of 0.41 um around 5.0 x 3.0 um, nfet inside | PASS | PASS | PASS | 35.9664 |  |
| ptap_ring_2p345x7p155_w0p555_nfet | ptap ring of 0.555 um around 2.345 x 7.155 um, nfet inside | PASS | PASS | PASS | 44.9104 |  |
| ptap_ring_10x10_w1_nfet | ptap ring of 1.0 um around 10.0 x 10.0 um, nfet inside | PASS | PASS | PASS | 175.828 |  |
| nwell_ring_2p44x2p52_w0p41_nfet | nwell ring of 0.41 um around 2.44 x 2.52 um, nfet inside | PASS | PASS | PASS | 44.8884 |  |
| nwell_ring_4x6_w0p415_nfet | nwell ring of 0.415 um around 4.0 x 6.0 um, nfet inside | PASS | PASS | PASS | 84.1929 |  |
| nwell_ring_7p155x3p345_w0p555_nfet | nwell ring of 0.555 um around 7.155 x 3.345 um, nfet inside | PASS | PASS | PASS | 88.9154 |  |
| nwell_ring_12x8_w1_nfet | nwell ring of 1.0 um around 12.0 x 8.0 um, nfet inside | PASS | PASS | PASS | 228.868 |  |
| pair_nfet_abab_w0p42_l0p15_f2 | nfet, ABAB, 2 x 0.42 / 0.15 um each | PASS | PASS | PASS | 42.6811 | centroid PASS, worst offset 0.480 um (interdigitated) |
| pair_nfet_abab_w1_l0p15_f4 | nfet, ABAB, 4 x 1.0 / 0.15 um each | PASS | PASS | PASS | 58.185 | centroid PASS, worst offset 0.480 um (interdigitated) |
| pair_nfet_abab_w2_l0p5_f2_sep | nfet, ABAB, 2 x 2.0 / 0.5 um each, separate sources | PASS | PASS | PASS | 85.9118 | centroid PASS, worst offset 1.245 um (interdigitated) |
| pair_nfet_abab_w1_l0p15_f2_ptap | nfet, ABAB, 2 x 1.0 / 0.15 um each, ptap ring | PASS | PASS | PASS | 81.7938 | centroid PASS, worst offset 0.480 um (interdigitated) |
| pair_nfet_abab_w0p65_l0p155_f2 | nfet, ABAB, 2 x 0.65 / 0.155 um each | PASS | PASS | PASS | 44.8693 | centroid PASS, worst offset 0.485 um (interdigitated) |
| pair_pfet_abab_w0p42_l0p15_f2 | pfet, ABAB, 2 x 0.42 / 0.15 um each | PASS | PASS | PASS | 43.2113 | centroid PASS, worst offset 0.480 um (interdigitated) |
| pair_pfet_abab_w1_l0p15_f4 | pfet, ABAB, 4 x 1.0 / 0.15 um each | PASS | PASS | PASS | 58.779 | centroid PASS, worst offset 0.480 um (interdigitated) |
| pair_pfet_abab_w2_l0p5_f2_sep_nwell | pfet, ABAB, 2 x 2.0 / 0.5 um each, separate sources, nwell ring | PASS | PASS | PASS | 186.539 | centroid PASS, worst offset 1.245 um (interdigitated) |
| pair_nfet_abba_w0p42_l0p15_f4 | nfet, ABBA, 4 x 0.42 / 0.15 um each | PASS | PASS | PASS | 87.0889 | centroid PASS, worst offset 0.000 um (common) |
| pair_nfet_abba_w1_l0p15_f8 | nfet, ABBA, 8 x 1.0 / 0.15 um each | PASS | PASS | PASS | 118.471 | centroid PASS, worst offset 0.000 um (common) |
| pair_nfet_abba_w2_l0p5_f4_sep_ptap | nfet, ABBA, 4 x 2.0 / 0.5 um each, separate sources, ptap ring | PASS | PASS | PASS | 233.587 | centroid PASS, worst offset 0.000 um (common) |
| pair_pfet_abba_w0p42_l0p15_f4 | pfet, ABBA, 4 x 0.42 / 0.15 um each | PASS | PASS | PASS | 88.1708 | centroid PASS, worst offset 0.000 um (common) |
| pair_pfet_abba_w1_l0p15_f8_nwell | pfet, ABBA, 8 x 1.0 / 0.15 um each, nwell ring | PASS | PASS | PASS | 229.823 | centroid PASS, worst offset 0.000 um (common) |
| pair_pfet_abba_w2_l1_f4_sep | pfet, ABBA, 4 x 2.0 / 1.0 um each, separate sources | PASS | PASS | PASS | 224.911 | centroid PASS, worst offset 0.000 um (common) |
| pair_pfet_abba_w0p42_l0p505_f4 | pfet, ABBA, 4 x 0.42 / 0.505 um each | PASS | PASS | PASS | 109.119 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to1_u2_w0p42_l0p15 | nfet, 1:1, 2 reference units of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 39.0115 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to1_u2_w1_l0p5 | nfet, 1:1, 2 reference units of 2 x 1.0 / 0.5 um | PASS | PASS | PASS | 60.9102 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to1_u2_w2_l1_ptap | nfet, 1:1, 2 reference units of 2 x 2.0 / 1.0 um, ptap ring | PASS | PASS | PASS | 155.937 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to1_u2_w0p42_l0p15 | pfet, 1:1, 2 reference units of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 39.4625 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to1_u2_w1_l0p5_nwell | pfet, 1:1, 2 reference units of 2 x 1.0 / 0.5 um, nwell ring | PASS | PASS | PASS | 154.37 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to1_u2_w2_l1 | pfet, 1:1, 2 reference units of 2 x 2.0 / 1.0 um | PASS | PASS | PASS | 102.95 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to2_u1_w0p42_l0p15 | nfet, 1:2, 1 reference unit of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 35.0755 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to2_u1_w1_l0p5_ptap | nfet, 1:2, 1 reference unit of 2 x 1.0 / 0.5 um, ptap ring | PASS | PASS | PASS | 90.8206 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to2_u2_w2_l1 | nfet, 1:2, 2 reference units of 2 x 2.0 / 1.0 um | PASS | PASS | PASS | 132.543 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to2_u1_w0p42_l0p15 | pfet, 1:2, 1 reference unit of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 35.5265 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to2_u1_w1_l0p5 | pfet, 1:2, 1 reference unit of 2 x 1.0 / 0.5 um | PASS | PASS | PASS | 53.6562 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to2_u2_w2_l1_nwell | pfet, 1:2, 2 reference units of 2 x 2.0 / 1.0 um, nwell ring | PASS | PASS | PASS | 273.884 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to4_u1_w0p42_l0p15 | nfet, 1:4, 1 reference unit of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 42.9475 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to4_u1_w1_l0p5 | nfet, 1:4, 1 reference unit of 2 x 1.0 / 0.5 um | PASS | PASS | PASS | 68.679 | centroid PASS, worst offset 0.000 um (common) |
| mirror_nfet_1to4_u2_w2_l1_ptap | nfet, 1:4, 2 reference units of 2 x 2.0 / 1.0 um, ptap ring | PASS | PASS | PASS | 279.787 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to4_u1_w0p42_l0p15 | pfet, 1:4, 1 reference unit of 2 x 0.42 / 0.15 um | PASS | PASS | PASS | 43.3985 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to4_u1_w1_l0p5_nwell | pfet, 1:4, 1 reference unit of 2 x 1.0 / 0.5 um, nwell ring | PASS | PASS | PASS | 169.144 | centroid PASS, worst offset 0.000 um (common) |
| mirror_pfet_1to4_u2_w2_l1 | pfet, 1:4, 2 reference units of 2 x 2.0 / 1.0 um | PASS | PASS | PASS | 193.603 | centroid PASS, worst offset 0.000 um (common) |
| cap_array_u4_2x4_s6 | 4 units in 2 x 4 halves of 6.0 um | PASS | PASS | PASS | 2414.43 | matching PASS, worst centroid 0.000 um |
| cap_array_u4_2x4_s9 | 4 units in 2 x 4 halves of 9.0 um | PASS | PASS | PASS | 3882.51 | matching PASS, worst centroid 0.000 um |
| cap_array_u4_2x4_s15 | 4 units in 2 x 4 halves of 15.0 um | PASS | PASS | PASS | 8414.91 | matching PASS, worst centroid 0.000 um |
| cap_array_u8_4x4_s6 | 8 units in 4 x 4 halves of 6.0 um | PASS | PASS | PASS | 3630.33 | matching PASS, worst centroid 0.000 um |
| cap_array_u8_4x4_s9 | 8 units in 4 x 4 halves of 9.0 um | PASS | PASS | PASS | 5834.61 | matching PASS, worst centroid 0.000 um |
| cap_array_u8_4x4_s15 | 8 units in 4 x 4 halves of 15.0 um | PASS | PASS | PASS | 12638.6 | matching PASS, worst centroid 0.000 um |
<!-- end of test cells -->
