"""Matched pairs and current mirrors"""

import collections

import klayout.db as db
import pytest

from mbale.primitives import fingers, mirror, pair
from mbale.tech import LABELS, LAYERS, LayoutError


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def gates(layout, cell):
    """Gate boxes of the flattened cell, left to right and bottom to top."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    region &= db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.bottom, box.left))


def labels(layout, cell):
    found = {}
    for metal, number in LABELS.items():
        for shape in cell.shapes(layout.layer(*number)).each():
            if shape.is_text():
                found[shape.text.string] = metal
    return found


# Refusals before drawing

@pytest.mark.parametrize("arguments, message", [
    ({"fingers_each": 3}, "two-finger groups"),
    ({"fingers_each": 0}, "2 or more"),
    ({"fingers_each": True}, "2 or more"),
    ({"fingers_each": 2, "pattern": "ABBA"}, "multiple of 4"),
    ({"fingers_each": 6, "pattern": "ABBA"}, "multiple of 4"),
    ({"pattern": "AABB"}, "no pair pattern"),
    ({"width": 0.41}, "difftap.2"),
    ({"length": 0.1}, "poly.1a"),
    ({"width": 0.423}, "5 nm grid"),
    ({"kind": "nokit"}, "no MOS kind"),
    ({"ring": "ntap"}, "ring must be"),
    ({"ring": "ptap", "ring_width": 0.3}, "below the least"),
])
def test_pair_refuses_before_drawing(arguments, message):
    layout = fresh()
    with pytest.raises(LayoutError, match=message):
        pair.draw(layout, **arguments)
    assert layout.cells() == 0


@pytest.mark.parametrize("ratio, units, message", [
    (1, 1, "both odd"),
    (3, 1, "both odd"),
    (0, 1, "ratio"),
    (2, True, "reference unit count"),
])
def test_mirror_refuses_what_has_no_symmetric_order(ratio, units, message):
    layout = fresh()
    with pytest.raises(LayoutError, match=message):
        mirror.draw(layout, ratio=ratio, units=units)
    assert layout.cells() == 0


# Orders

@pytest.mark.parametrize("ratio, units", [(1, 2), (2, 1), (4, 1), (2, 2), (4, 2), (3, 2), (1, 4)])
def test_mirror_order_is_a_palindrome_with_the_right_counts(ratio, units):
    letters = mirror.pattern(ratio, units)
    assert letters == letters[::-1]
    assert collections.Counter(letters) == {"R": units, "O": ratio * units}


def test_mirror_puts_a_single_reference_in_the_middle():
    assert "".join(mirror.pattern(4, 1)) == "OOROO"
    assert "".join(mirror.pattern(2, 1)) == "ORO"


@pytest.mark.parametrize("fingers_each", [4, 8, 12, 16])
def test_abba_rows_are_complements_with_equal_counts(fingers_each):
    first, second = pair.rows(fingers_each, "ABBA")
    assert second == ["B" if letter == "A" else "A" for letter in first]
    assert first.count("A") == first.count("B") == fingers_each // 4


def test_abab_alternates_in_one_row():
    assert pair.rows(6, "ABAB") == [list("ABABAB")]


def test_sequence_parts_different_sources_with_a_dummy():
    gate_nets, slots = fingers.sequence(list("AB"), {"A": "GA", "B": "GB"}, {"A": "DA", "B": "DB"},
                                        {"A": "SA", "B": "SB"})
    assert gate_nets == [None, "GA", "GA", None, "GB", "GB", None]
    assert slots == ["SA", "SA", "DA", "SA", "SB", "DB", "SB", "SB"]


def test_sequence_shares_the_source():
    gate_nets, slots = fingers.sequence(list("AB"), {"A": "GA", "B": "GB"}, {"A": "DA", "B": "DB"},
                                        {"A": "S", "B": "S"})
    assert gate_nets == [None, "GA", "GA", "GB", "GB", None]
    assert slots == ["S", "S", "DA", "S", "DB", "S", "S"]


# Drawings

def test_pair_has_its_fingers_dummies_and_pins():
    layout = fresh()
    drawn = pair.draw(layout, "nfet", 1.0, 0.15, 8, "ABBA")
    assert drawn.cell.name == "pair_nfet_abba_w1_l0p15_f8"
    found = gates(layout, drawn.cell)
    assert len(found) == 2 * (8 + 2)
    assert {(box.width(), box.height()) for box in found} == {(150, 1000)}
    assert labels(layout, drawn.cell) == {net: "met3" for net in ("DA", "DB", "GA", "GB", "S", "B")}


def test_pair_gates_are_mirror_symmetric_about_the_centre():
    layout = fresh()
    found = gates(layout, pair.draw(layout, "pfet", 0.42, 0.15, 4, "ABAB", shared_source=False).cell)
    middle = (min(box.left for box in found) + max(box.right for box in found))
    assert sorted((middle - box.right, box.bottom) for box in found) == sorted((box.left, box.bottom)
                                                                               for box in found)


def test_separate_sources_add_pins_and_dummies():
    layout = fresh()
    drawn = pair.draw(layout, "nfet", 0.42, 0.15, 2, "ABAB", shared_source=False)
    assert len(gates(layout, drawn.cell)) == 4 + 3
    assert {"SA", "SB"} <= set(labels(layout, drawn.cell)) and "S" not in labels(layout, drawn.cell)


def test_mirror_has_its_units_and_pins():
    layout = fresh()
    drawn = mirror.draw(layout, "nfet", 0.42, 0.15, 4, 2)
    assert len(gates(layout, drawn.cell)) == 2 * (2 + 8) + 2
    assert labels(layout, drawn.cell) == {net: "met3" for net in ("D0", "D1", "S", "B")}


def test_ring_of_the_body_kind_is_tied_to_the_body():
    layout = fresh()
    drawn = pair.draw(layout, "nfet", 1.0, 0.15, 2, "ABAB", ring="ptap")
    assert "VSS" not in labels(layout, drawn.cell)
    metal = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*LAYERS["met1"]))).merged()
    ring_metal = [polygon for polygon in metal.each() if polygon.bbox() == drawn.ring.tap]
    assert len(ring_metal) == 1
    trans, = [instance.trans for instance in drawn.cell.each_inst()
              if instance.cell_index == drawn.rows[0].mos.cell.cell_index()]
    body = db.Region(drawn.rows[0].mos.pins["B"][1].transformed(trans))
    assert not (body & db.Region(ring_metal[0])).is_empty()


# Centroid check on drawn cells

def test_abab_offset_is_half_a_group_pitch_by_hand(tmp_path):
    from mbale.checks import centroid
    from mbale.tech import rule_nm

    # A group is two fingers and two contacted slots: 2 x (0.15 + 2 x 0.08 + licon 0.17) = 0.96 um
    group = 2 * (150 + 2 * 80 + rule_nm("licon.1"))
    layout = fresh()
    drawn = pair.draw(layout, "nfet", 0.42, 0.15, 4, "ABAB")
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    result = centroid.check_layout(path, "pair", "interdigitated")
    assert not result.failures
    offsets = {device.name.split()[0]: device.offset for device in result.devices}
    assert offsets["GA"][0] == pytest.approx(-group / 2) and offsets["GB"][0] == pytest.approx(group / 2)
    assert offsets["GA"][1] == offsets["GB"][1] == 0
    assert centroid.check_layout(path, "pair", "common").failures
    assert drawn.pattern == [list("ABAB")]


def test_abba_and_mirror_share_their_centroid(tmp_path):
    from mbale.checks import centroid
    for family, draw in (("pair", lambda layout: pair.draw(layout, "pfet", 1.0, 0.5, 12, "ABBA", False)),
                         ("mirror", lambda layout: mirror.draw(layout, "nfet", 1.0, 0.15, 3, 2))):
        layout = fresh()
        draw(layout)
        path = tmp_path / f"{family}.gds"
        layout.write(str(path))
        result = centroid.check_layout(path, family, "common")
        assert not result.failures and result.worst.spread == 0


@pytest.mark.parametrize("length", [0.155, 0.505, 1.005])
def test_odd_lengths_stay_on_the_grid(length):
    layout = fresh()
    drawn = pair.draw(layout, "pfet", 0.42, length, 4, "ABBA", ring="nwell")
    for layer in layout.layer_indexes():
        region = db.Region(drawn.cell.begin_shapes_rec(layer))
        assert region.is_empty() or region.grid_check(5, 5).is_empty(), layout.get_info(layer)
