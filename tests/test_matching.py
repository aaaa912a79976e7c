"""Layout matching check"""

import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from mbale import build
from mbale.checks import matching

# Load the case writer under a name of its own, since the DWA tests also have a make_case
SPEC = importlib.util.spec_from_file_location("matching_case", Path(__file__).parent / "cases" / "matching" / "make_case.py")
make_case = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_case)


def failures(case, tmp_path, **options):
    path = case.write(tmp_path / "case.gds")
    found = matching.check_layout(path, **options)
    assert len(found) == 1
    return found[0], "\n".join(found[0].failures)


def kinds(text):
    return sorted({line.split(":", 1)[0] for line in text.splitlines()})


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in ("dac1_array", "dac1", "dac2_array", "dac2"):
        build.build(name, folder)
    return folder


# The built arrays

def test_built_arrays_pass(built, capsys):
    assert matching.main(["--folder", str(built)]) == 0
    out = capsys.readouterr().out
    assert "dac1_array.gds dac1_array: PASS" in out
    assert "dac1.gds dac1: PASS" in out
    assert "dac2_array.gds dac2_array: PASS" in out
    assert "dac2.gds dac2: PASS" in out
    assert out.rstrip().endswith("check-layout: 4 arrays passed, 0 failed")


def test_built_array_figures(built):
    array, = matching.check_layout(built / "dac1_array.gds", units=12)
    assert (len(array.rows), len(array.columns)) == (6, 8)
    assert len(array.units) == 12
    assert sum(slot.dummy for slot in array.slots) == 24
    assert {unit.name for unit in array.units} == {f"BOT{unit}" for unit in range(12)}
    assert array.worst.distance == 0


def test_folder_without_a_built_array_fails(built, tmp_path, capsys):
    shutil.copy(built / "dac1_array.gds", tmp_path)
    assert matching.main(["--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    for name in ("dac1", "dac2_array", "dac2"):
        assert f"cannot check {tmp_path / name}.gds: no such file" in out
    assert "check-layout: 1 arrays passed, 3 failed" in out


# A small array drawn right

def test_small_array_passes(tmp_path):
    array, text = failures(make_case.Case(), tmp_path, units=4, arrays=1)
    assert text == ""
    assert (len(array.rows), len(array.columns)) == (4, 6)
    assert [unit.name for unit in array.units] == ["BOT0", "BOT1", "BOT2", "BOT3"]


def test_small_array_in_a_ring_passes(tmp_path):
    _, text = failures(make_case.Case(ring=True), tmp_path, units=4, ring=True)
    assert text == ""


# Centroid tolerance of 0.1 um, moving one half by twice the offset

def test_centroid_at_the_limit(tmp_path):
    case = make_case.Case()
    case.move(case.half(0), 200)
    array, text = failures(case, tmp_path)
    assert array.worst.name == "BOT0" and array.worst.distance == pytest.approx(100)
    assert "centroid" not in text
    assert "off the grid, 0.200 um from column" in text


def test_centroid_just_past_the_limit(tmp_path):
    case = make_case.Case()
    case.move(case.half(0), 210)
    array, text = failures(case, tmp_path)
    assert "centroid: BOT0 lies 0.105 um from the array centre" in text


@pytest.mark.parametrize("first, second, worst", [(300, 500, "BOT1"), (500, 300, "BOT0")])
def test_worst_centroid_in_both_orders(tmp_path, first, second, worst):
    case = make_case.Case()
    case.move(case.half(0), 0, first)
    case.move(case.half(1), 0, second)
    array, _ = failures(case, tmp_path)
    assert array.worst.name == worst
    assert array.worst.distance == pytest.approx(max(first, second) / 2)


def test_centroid_in_both_axes(tmp_path):
    # 300 nm right and 400 nm up on one half put the unit 250 nm off the centre
    case = make_case.Case()
    case.move(case.half(2, 1), 300, 400)
    array, text = failures(case, tmp_path)
    assert array.worst.name == "BOT2" and array.worst.distance == pytest.approx(250)


# Grid, identical halves, pitch and ring

def test_half_5nm_off_the_grid(tmp_path):
    case = make_case.Case()
    case.move(case.half(3), 0, -5)
    _, text = failures(case, tmp_path)
    assert "lies off the grid, 0.000 um from column 4 and -0.005 um from row 1" in text
    assert "centroid" not in text


def test_half_5nm_long(tmp_path):
    case = make_case.Case()
    case.grow(case.half(1), 5)
    _, text = failures(case, tmp_path)
    assert "shape: the half at slot (1, 2) differs from the others in capm size" in text
    assert "capm 6.000 x 6.005 um" in text
    assert kinds(text) == ["shape"]


def test_column_5nm_off_its_mirror(tmp_path):
    case = make_case.Case()
    leftmost = min(box.left for box in case.array.dummies)
    case.shift_column(leftmost, -5)
    _, text = failures(case, tmp_path)
    assert "pitch: column spacings" in text
    assert "centroid" not in text


def test_missing_dummy(tmp_path):
    case = make_case.Case()
    below = [box for box in case.array.dummies if box.left == case.half(1).left and box.top < case.half(1).bottom]
    case.remove(below[0])
    _, text = failures(case, tmp_path)
    assert "grid: slot (0, 2) holds no capm" in text
    assert "ring: the active half at slot (1, 2) has no neighbour below" in text


def test_array_without_its_dummy_ring(tmp_path):
    _, text = failures(make_case.Case(dummies=False), tmp_path)
    neighbours = [line for line in text.splitlines() if line.startswith("ring: the active half")]
    assert len(neighbours) == 8
    assert "slot (0, 0) has no neighbour below, left" in text


def test_unit_count(tmp_path):
    _, text = failures(make_case.Case(), tmp_path, units=5)
    assert "units: 4 units, not 5" in text


def test_array_count(tmp_path):
    _, text = failures(make_case.Case(), tmp_path, arrays=2)
    assert "arrays: 1 capacitor arrays, not 2" in text


# Bottom-plate wire under VTOP

def test_route_touching_the_capm_passes(tmp_path):
    case = make_case.Case()
    case.route_under(0, 0)
    _, text = failures(case, tmp_path)
    assert text == ""


def test_route_5nm_under_the_capm(tmp_path):
    case = make_case.Case()
    case.route_under(0, 5)
    _, text = failures(case, tmp_path)
    for metal in ("capm", "met4", "met5"):
        assert f"route: BOT0's met2 lies under VTOP {metal} inside the array, 0.002 um2 within 0.005 x 0.300 um" in text


def test_route_of_a_right_half(tmp_path):
    case = make_case.Case()
    case.route_under(2, 1000)
    _, text = failures(case, tmp_path)
    assert "BOT2's met2 lies under VTOP capm inside the array, 0.300 um2 within 1.000 x 0.300 um" in text
    assert "BOT2's met2 lies under VTOP met4" in text


# Guard ring

@pytest.mark.parametrize("layers, words", [
    (("tap",), "the guard ring's tap is open"),
    (("li1",), "the guard ring's li1 is open"),
    (("met1",), "the guard ring's met1 is open"),
])
def test_ring_cut(tmp_path, layers, words):
    case = make_case.Case(ring=True)
    case.cut_ring(layers, 5000, 5100)
    _, text = failures(case, tmp_path, ring=True)
    assert words in text


@pytest.mark.parametrize("name, count, nudge, gap, fails", [
    ("mcon", 5, 10, 2000, False),
    ("mcon", 5, 15, 2005, True),
    ("licon", 5, 130, 2000, False),
    ("licon", 5, 135, 2005, True),
])
def test_ring_contact_gap(tmp_path, name, count, nudge, gap, fails):
    case = make_case.Case(ring=True)
    assert case.drop_contacts(name, count, nudge) == gap
    _, text = failures(case, tmp_path, ring=True)
    assert (f"has no {name} within 1.000 um" in text) == fails


def test_shape_outside_the_ring(tmp_path):
    case = make_case.Case(ring=True)
    outer = case.ring.cell.bbox()
    case.add("diff", db.Box(outer.right + 1000, 0, outer.right + 2000, 1000))
    _, text = failures(case, tmp_path, ring=True)
    assert "shapes reach outside the guard ring" in text


def test_ring_wanted_but_absent(tmp_path):
    _, text = failures(make_case.Case(), tmp_path, ring=True)
    assert "ring: no tap shape" in text


# Inputs that the check can't judge

def test_missing_file(tmp_path, capsys):
    assert matching.main([str(tmp_path / "none.gds")]) == 1
    out = capsys.readouterr().out
    assert "cannot check" in out and "no such file" in out and "check-layout failed" in out


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert matching.main([str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().out


def test_truncated_file(tmp_path, capsys):
    whole = make_case.Case().write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert matching.main([str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().out


def test_no_array(tmp_path, capsys):
    path = make_case.no_array(tmp_path / "empty.gds")
    assert matching.main([str(path)]) == 1
    assert "empty holds no capacitor array" in capsys.readouterr().out


def test_two_top_cells(tmp_path):
    case = make_case.Case()
    case.layout.create_cell("stray")
    path = case.write(tmp_path / "two.gds")
    with pytest.raises(matching.CheckError, match="2 top cells"):
        matching.check_layout(path)
    assert matching.check_layout(path, cell="case_array")[0].failures == []
    with pytest.raises(matching.CheckError, match="no cell nokit"):
        matching.check_layout(path, cell="nokit")


def test_capm_not_a_rectangle(tmp_path):
    case = make_case.Case()
    half = case.half(0)
    case.add("capm", db.Box(half.left, half.top - 1000, half.right + 1000, half.top))
    with pytest.raises(matching.CheckError, match="not a rectangle"):
        matching.check_layout(case.write(tmp_path / "l.gds"))


def test_capm_without_a_plate(tmp_path):
    case = make_case.Case()
    case.add("capm", db.Box(-50000, 0, -44000, 6000))
    with pytest.raises(matching.CheckError, match="has no met3 plate"):
        matching.check_layout(case.write(tmp_path / "bare.gds"))


# Hierarchy and database units

def test_route_under_vtop_in_a_placed_array(tmp_path):
    case = make_case.Case()
    case.route_under(0, 5)
    case.wrap(db.Trans(500000, 20000))
    _, text = failures(case, tmp_path)
    assert "route: BOT0's met2 lies under VTOP capm inside the array, 0.002 um2 within 0.005 x 0.300 um" in text


@pytest.mark.parametrize("trans", [db.Trans(db.Trans.R180, 500000, 0), db.Trans(db.Trans.M0, 0, 0),
                                   db.ICplxTrans(2.0, 0, False, 0, 0)])
def test_placed_array_passes(tmp_path, trans):
    case = make_case.Case()
    case.wrap(trans)
    _, text = failures(case, tmp_path, units=4)
    assert text == ""


@pytest.mark.xfail(strict=True, reason="listed miss: the halves are mirrored about a vertical axis only, so an "
                                       "array turned by 90 degrees fails the shape check")
def test_array_turned_90_degrees_passes(tmp_path):
    case = make_case.Case()
    case.wrap(db.Trans(db.Trans.R90, 0, 0))
    _, text = failures(case, tmp_path, units=4)
    assert text == ""


def test_two_arrays_apart(tmp_path):
    case = make_case.Case()
    case.twin(50000)
    found = matching.check_layout(case.write(tmp_path / "twins.gds"), units=4, arrays=2)
    assert [array.failures for array in found] == [[], []]


@pytest.mark.parametrize("capm_gap, arrays", [(10000, 2), (9995, 1)])
def test_array_reach(tmp_path, capm_gap, arrays):
    case = make_case.Case()
    boxes = [box for pair in case.array.halves.values() for box in pair] + case.array.dummies
    cell = case.array.cell.bbox()
    beyond = (cell.right - max(box.right for box in boxes)) + (min(box.left for box in boxes) - cell.left)
    case.twin(capm_gap - beyond)
    found = matching.check_layout(case.write(tmp_path / "twins.gds"))
    assert len(found) == arrays


@pytest.mark.parametrize("start, fails", [(1000, False), (995, True)])
def test_signal_near_the_array_under_a_vtop_exit(tmp_path, start, fails):
    # Inside the array means within 1 um of its capm, here above the top row of dummies
    case = make_case.Case()
    boxes = [box for pair in case.array.halves.values() for box in pair] + case.array.dummies
    top = max(box.top for box in boxes)
    metal5 = db.Region(case.array.cell.shapes(case.layout.layer(*make_case.LAYERS["met5"])))
    exit_box = next((metal5 & db.Region(db.Box(-10 ** 6, top + 990, 10 ** 6, top + 1010))).each()).bbox()
    wire = db.Box(exit_box.left - 1000, top + start, exit_box.right + 1000, top + start + 300)
    case.add("met2", wire)
    case.label("met2", "PH1", wire)
    _, text = failures(case, tmp_path)
    assert ("route: PH1's met2 lies under VTOP met5" in text) == fails


@pytest.mark.xfail(strict=True, reason="listed miss: capm within 10 um of each other are taken as one array, so two "
                                       "good arrays 5 um apart fail")
def test_two_arrays_close(tmp_path):
    case = make_case.Case()
    case.twin(5000)
    found = matching.check_layout(case.write(tmp_path / "twins.gds"), units=4, arrays=2)
    assert [array.failures for array in found] == [[], []]


@pytest.mark.parametrize("dbu", [0.005, 0.0005])
def test_other_database_units(tmp_path, dbu):
    case = make_case.Case(ring=True)
    case.drop_contacts("mcon", 5, 15)
    case.move(case.half(0), 0, 210)
    path = case.write(tmp_path / "units.gds", dbu=dbu)
    array, = matching.check_layout(path, ring=True)
    text = "\n".join(array.failures)
    assert "has no mcon within 1.000 um" in text
    assert "centroid: BOT0 lies 0.105 um" in text
    assert array.slots[0].box.width() == 6000


# Plates, margins and dummies

def test_hole_in_a_plate(tmp_path):
    case = make_case.Case()
    case.cut_plate(case.half(0), 2000)
    _, text = failures(case, tmp_path)
    assert "shape: the half at slot (1, 1) differs from the others in met3 plate" in text


@pytest.mark.parametrize("width, fails", [(165, False), (170, True)])
def test_top_plate_over_one_margin(tmp_path, width, fails):
    # 0.17 um x 6 um of met4 beyond the capm is 1.02 um2 over the plate margin, 0.165 um is 0.99 um2
    case = make_case.Case()
    case.widen_top(case.half(0), width)
    array, text = failures(case, tmp_path)
    assert ("margin: VTOP met4 covers" in text) == fails
    spread = [unit.margin["met4"] for unit in array.units]
    assert max(spread) - min(spread) == width * 6000
    # Every unit has 2.24 um2 of met5 over its plates' margins, where the bridges and stubs cross them
    assert {unit.margin["met5"] for unit in array.units} == {2240000}


@pytest.mark.parametrize("unit, most, least", [(1, "BOT1", "BOT0"), (0, "BOT0", "BOT1")])
def test_margin_names_most_and_least(tmp_path, unit, most, least):
    case = make_case.Case()
    case.widen_top(case.half(unit), 200)
    _, text = failures(case, tmp_path)
    assert f"margin: VTOP met4 covers 1.200 um2 of {most}'s plate beyond its capm and 0.000 um2 of {least}'s" in text


def test_dummy_cut_off(tmp_path):
    case = make_case.Case()
    below = [box for box in case.array.dummies if box.left == case.half(1).left and box.top < case.half(1).bottom]
    case.isolate_dummy(below[0])
    _, text = failures(case, tmp_path)
    assert "units: the dummies sit on 2 nets" in text
    assert "units: 1 dummies, the first at slot (0, 2), sit on a net with no label" in text


def test_dummies_without_a_label(tmp_path):
    case = make_case.Case()
    case.drop_labels("met4")
    _, text = failures(case, tmp_path)
    assert "units: 16 dummies, the first at slot (0, 0), sit on a net with no label, not on VSS" in text


def test_dummies_on_a_signal(tmp_path):
    case = make_case.Case()
    case.relabel("VSS", "SEL0")
    _, text = failures(case, tmp_path)
    assert "units: 16 dummies, the first at slot (0, 0), sit on SEL0, not on VSS" in text


def test_label_inside_a_sub_cell_names_nothing(tmp_path):
    case = make_case.Case()
    case.wrap(db.Trans(0, 0), lift=False)
    array, text = failures(case, tmp_path)
    assert "sit on a net with no label, not on VSS" in text
    assert array.units[0].name == "unit at slot (1, 1)"


def test_top_plate_under_a_stub(tmp_path):
    # met4 drawn under the met5 that already crosses one half's plate margin moves the met4 figure only
    case = make_case.Case()
    area = case.top_under_stub(case.half(0))
    array, text = failures(case, tmp_path)
    assert area > 1000000
    assert f"margin: VTOP met4 covers {area / 1e6:.3f} um2 of BOT0's plate" in text
    assert {unit.margin["met5"] for unit in array.units} == {2240000}


@pytest.mark.xfail(strict=True, reason="listed miss: the route check looks only within 1 um of the capm, so a "
                                       "signal under the VTOP bar above the array passes")
def test_signal_under_the_vtop_bar(tmp_path):
    case = make_case.Case()
    bar = case.array.pins["VTOP"][1]
    wire = db.Box(bar.left, bar.bottom + 500, bar.right, bar.bottom + 1000)
    case.add("met2", wire)
    case.label("met2", "PH1", wire)
    _, text = failures(case, tmp_path)
    assert "route: PH1's met2 lies under VTOP met5" in text


def test_other_net_under_vtop(tmp_path):
    case = make_case.Case()
    gap = case.gap_under_bridge(0)
    case.add("met2", gap)
    case.label("met2", "PH1", gap)
    _, text = failures(case, tmp_path)
    assert "route: PH1's met2 lies under VTOP met5 inside the array, 0.960 um2 within 1.600 x 0.600 um" in text


# Implant, well and tie of the guard ring

def test_ring_implant_gap(tmp_path):
    case = make_case.Case(ring=True)
    case.cut_ring(("psdm",), 5000, 5100)
    _, text = failures(case, tmp_path, ring=True)
    assert "ring: the guard ring's tap is not wholly under psdm or wholly under nsdm" in text


def test_ring_under_nwell(tmp_path):
    case = make_case.Case(ring=True)
    tap = case.ring.tap
    case.add("nwell", db.Box(tap.left - 500, tap.bottom + 5000, tap.left + 1000, tap.bottom + 10000))
    _, text = failures(case, tmp_path, ring=True)
    assert "ring: n-well lies over the p-tap guard ring" in text


def test_nwell_ring_passes(tmp_path):
    _, text = failures(make_case.Case(ring=True, kind="nwell"), tmp_path, ring=True)
    assert text == ""


def test_nwell_ring_with_a_well_gap(tmp_path):
    case = make_case.Case(ring=True, kind="nwell")
    case.cut_ring(("nwell",), 5000, 5100)
    _, text = failures(case, tmp_path, ring=True)
    assert "ring: the n-tap guard ring is not wholly inside n-well" in text


def test_ring_without_a_label(tmp_path):
    _, text = failures(make_case.Case(ring=True, ring_label=False, tie=False), tmp_path, ring=True)
    assert "ring: the guard ring's met1 is on a net with no label, not on VSS" in text


def test_ring_labelled_through_the_dummies_passes(tmp_path):
    _, text = failures(make_case.Case(ring=True, ring_label=False), tmp_path, ring=True)
    assert text == ""


def test_p_tap_ring_on_vdd(tmp_path):
    _, text = failures(make_case.Case(ring=True, ring_net="VDD", tie=False), tmp_path, ring=True)
    assert "ring: the guard ring's met1 is on VDD, not on VSS" in text


def test_ring_and_dummies_apart(tmp_path):
    _, text = failures(make_case.Case(ring=True, tie=False), tmp_path, ring=True)
    assert "ring: the guard ring and the dummies are on two separate nets named VSS" in text


def test_ring_in_two_compartments_passes(tmp_path):
    case = make_case.Case(ring=True, room=8000)
    case.split_ring()
    _, text = failures(case, tmp_path, ring=True)
    assert text == ""


def test_other_supply_names(tmp_path):
    case = make_case.Case(ring=True, kind="nwell", ring_net="AVDD")
    case.relabel("VSS", "AVSS")
    _, text = failures(case, tmp_path, ring=True, supply="AVSS", well_supply="AVDD")
    assert text == ""
    _, text = failures(case, tmp_path, ring=True)
    assert "sit on AVSS, not on VSS" in text and "met1 is on AVDD, not on VDD" in text


# Capacitor array test cells

def test_test_cell_arrays_pass_and_a_missing_one_fails(built, tmp_path, capsys):
    from mbale import testcells
    testcells.build(tmp_path)
    for name, *_ in matching.BUILT:
        shutil.copy(built / f"{name}.gds", tmp_path)
    assert matching.main(["--folder", str(tmp_path), "--test-cells"]) == 0
    out = capsys.readouterr().out
    for name, units in testcells.cap_cells():
        assert f"{name}.gds {name}: {units} units" in out and f"{name}.gds {name}: PASS" in out
    assert out.rstrip().endswith(f"check-layout: {4 + len(testcells.cap_cells())} arrays passed, 0 failed")

    (tmp_path / "cap_array_u8_4x4_s9.gds").unlink()
    assert matching.main(["--folder", str(tmp_path), "--test-cells"]) == 1
    assert "cap_array_u8_4x4_s9.gds: no such file" in capsys.readouterr().out
