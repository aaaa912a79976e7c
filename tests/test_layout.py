"""Layout primitives"""

import klayout.db as db
import pytest

from mbale import tech
from mbale.blocks import dac1, dac2
from mbale.devices import mim
from mbale.primitives import cap_array


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Grid and numbers

def test_grid_accepts_5nm_steps():
    assert tech.nm(20.895) == 20895
    assert tech.nm(1) == 1000


@pytest.mark.parametrize("value", [20.8951, 20.897, 0.001])
def test_grid_refuses_off_grid(value):
    with pytest.raises(tech.LayoutError, match="grid"):
        tech.nm(value)


@pytest.mark.parametrize("value", ["21", None, float("nan"), float("inf"), True])
def test_grid_refuses_garbled(value):
    with pytest.raises(tech.LayoutError):
        tech.nm(value)


def test_mim_side_hand_value():
    # At the low corner (21.045 - 0.15 + 0.055 um)^2 * 1.78 fF/um2 = 781.5 fF needs 20.895 + 0.095 um
    assert tech.mim_side(1.78e-15 * (20.895 + 0.055) ** 2) == pytest.approx(20.895)
    assert tech.mim_side(1.78e-15 * (20.895 + 0.055) ** 2 * 1.0001) == pytest.approx(20.9)

    # 885.78 fF is 20.895 um at the typical corner, as 2.0 fF/um2 * (20.895 + 0.15 um)^2
    assert tech.mim_side(885.78e-15, "typical") == pytest.approx(20.895)
    assert tech.mim_side(2e-15 * (20.895 + 0.15) ** 2 * 1.0001, "typical") == pytest.approx(20.9)


def test_mim_farads_at_three_corners():
    # 22.25 um square: 1.78 * 22.305^2, 2.0 * 22.4^2 and 2.23 * 22.495^2 fF
    assert tech.mim_farads(22.25, 22.25, "low") == pytest.approx(885.573e-15, rel=1e-5)
    assert tech.mim_farads(22.25, 22.25) == pytest.approx(1003.52e-15, rel=1e-5)
    assert tech.mim_farads(22.25, 22.25, "high") == pytest.approx(1128.44e-15, rel=1e-5)
    with pytest.raises(tech.LayoutError, match="corner"):
        tech.mim_farads(22.25, 22.25, "nokit")
    with pytest.raises(tech.LayoutError, match="corner"):
        tech.mim_side(1e-12, "slow")


@pytest.mark.parametrize("value", [0, -1e-12, "1p", None, float("nan")])
def test_mim_side_refuses_garbled(value):
    with pytest.raises(tech.LayoutError):
        tech.mim_side(value)


# One capacitor

def test_mim_just_at_and_past_the_minimum():
    layout = fresh()
    mim.draw(layout, "smallest", 1.0, 1.0, via_pitch=0.4)
    with pytest.raises(tech.LayoutError, match="capm.1"):
        mim.draw(layout, "too_small", 0.995, 1.0)


def test_mim_refuses_thin_enclosure_and_dense_vias():
    layout = fresh()
    mim.draw(layout, "enclosed", 5.0, 5.0, enclosure=(0.14, 0.14, 0.14, 0.14))
    with pytest.raises(tech.LayoutError, match="capm.3"):
        mim.draw(layout, "thin", 5.0, 5.0, enclosure=(0.135, 0.14, 0.14, 0.14))
    with pytest.raises(tech.LayoutError, match="via3"):
        mim.draw(layout, "dense", 5.0, 5.0, via_pitch=0.395)


def test_mim_refuses_before_drawing():
    layout = fresh()
    with pytest.raises(tech.LayoutError):
        mim.draw(layout, "off_grid", 20.8951, 20.895)
    assert layout.cells() == 0


def test_mim_shapes():
    layout = fresh()
    drawn = mim.draw(layout, "unit", 10.0, 8.0, enclosure=(0.5, 0.2, 0.2, 0.2))
    assert (drawn.capm.width(), drawn.capm.height()) == (10000, 8000)
    assert drawn.plate == db.Box(-500, -200, 10200, 8200)
    cuts = [shape.box for shape in drawn.cell.shapes(layout.layer(*tech.LAYERS["via3"])).each()]
    assert cuts and all(drawn.capm.enlarged(-140, -140).contains(cut.p1) and drawn.capm.enlarged(-140, -140).contains(cut.p2) for cut in cuts)


# Array placement

def test_placement_is_point_symmetric():
    places = cap_array.placement(12, 4, 6)
    assert len(places) == 12
    cells = [place for pair in places.values() for place in pair]
    assert sorted(cells) == [(row, column) for row in range(4) for column in range(6)]
    for (row, column), twin in places.values():
        assert twin == (3 - row, 5 - column)


def test_placement_odd_rows_even_columns():
    places = cap_array.placement(3, 3, 2)
    assert places[2] == [(1, 0), (1, 1)]


@pytest.mark.parametrize("units, rows, columns, words", [
    (12, 4, 5, "columns"),
    (12, 3, 6, "half-units"),
    (13, 4, 6, "half-units"),
    (0, 4, 6, "positive"),
    (12.0, 4, 6, "whole"),
    ("12", 4, 6, "whole"),
    (True, 2, 2, "whole"),
])
def test_placement_refuses(units, rows, columns, words):
    with pytest.raises(tech.LayoutError, match=words):
        cap_array.placement(units, rows, columns)


def test_array_refuses_before_drawing():
    layout = fresh()
    with pytest.raises(tech.LayoutError):
        cap_array.draw(layout, "odd", 12, 4, 5, 20.0)
    with pytest.raises(tech.LayoutError, match="capm.11"):
        cap_array.draw(layout, "tight", 12, 4, 6, 20.0, row_gap=1.135)
    with pytest.raises(tech.LayoutError, match="m5.2"):
        cap_array.draw(layout, "close", 12, 4, 6, 20.0, row_gap=1.195)
    assert layout.cells() == 0
    cap_array.draw(layout, "closest", 12, 4, 6, 20.0, row_gap=1.2)


def test_array_smallest_side():
    # Four via4 of 0.8 um at 0.8 um with via4.4 need 2.78 um; the 6 um strap needs 6 um
    assert cap_array.least_side() == 6000
    layout = fresh()
    for side, words in ((1.0, "via4.4"), (2.0, "via4.4"), (2.775, "via4.4"), (2.78, "strap"), (3.0, "strap"), (5.995, "strap")):
        with pytest.raises(tech.LayoutError, match=words):
            cap_array.draw(layout, f"small_{side}", 4, 2, 4, side)
    assert layout.cells() == 0
    drawn = cap_array.draw(layout, "smallest", 4, 2, 4, 6.0)
    assert {(box.width(), box.height()) for pair in drawn.halves.values() for box in pair} == {(6000, 6000)}


# The DAC1 array

@pytest.fixture(scope="module")
def array():
    layout = fresh()
    drawn = dac1.dac1_array(layout)
    yield drawn
    del layout


def test_dac1_unit_holds_at_the_low_corner(array):
    # Cs/8 = 14.17 pF / 8, and 2 * 1.78 fF/um2 * (22.25 + 0.055 um)^2 = 1.7711 pF just above it
    assert array.unit_farads == pytest.approx(1.7709e-12, rel=1e-4)
    side = array.halves[0][0].width() / 1000
    assert side == pytest.approx(22.25)
    assert 2 * tech.mim_farads(side, side, "low") >= array.unit_farads
    assert 2 * tech.mim_farads(side - 0.005, side - 0.005, "low") < array.unit_farads
    assert 2 * tech.mim_farads(side, side) == pytest.approx(2.0070e-12, rel=1e-4)
    assert 2 * tech.mim_farads(side, side, "high") == pytest.approx(2.2569e-12, rel=1e-4)


def test_dac1_centroids_at_the_centre(array):
    boxes = [box for pair in array.halves.values() for box in pair]
    core = sum((box for box in boxes), db.Box())

    # Compare doubled centres, which stay whole numbers of nm
    for unit, (one, other) in array.halves.items():
        assert one.left + one.right + other.left + other.right == 2 * (core.left + core.right), unit
        assert one.bottom + one.top + other.bottom + other.top == 2 * (core.bottom + core.top), unit


def test_dac1_ring_is_full(array):
    boxes = [box for pair in array.halves.values() for box in pair] + array.dummies
    assert len(array.dummies) == 8 * 6 - 24
    assert {(box.width(), box.height()) for box in boxes} == {(22250, 22250)}
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    assert (len(columns), len(rows)) == (8, 6)
    assert {(box.left, box.bottom) for box in boxes} == {(x, y) for x in columns for y in rows}


def test_dac1_ports_labelled(array):
    assert set(array.pins) == {"VTOP", "VSS", *(f"BOT{unit}" for unit in range(12))}
    layout = array.cell.layout()
    texts = {}
    for metal, number in tech.LABELS.items():
        for shape in array.cell.shapes(layout.layer(*number)).each():
            texts[shape.text.string] = metal
    assert texts == {net: metal for net, (metal, _) in array.pins.items()}


def test_dac1_routes_stay_clear_of_vtop(array):
    layout = array.cell.layout()

    def region(name):
        return db.Region(array.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))

    routes, top_plates = region("met2"), db.Region([box for pair in array.halves.values() for box in pair])
    assert not routes.is_empty()
    assert (routes & region("met5")).is_empty()
    assert (routes & top_plates).is_empty()


def slot_metal(array, box, mirrored):
    """met4, via4 and met5 inside one capm, moved to the origin and unmirrored, as sorted polygon text."""
    layout = array.cell.layout()
    found = []
    for name in ("met4", "via4", "met5"):
        region = db.Region(array.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) & db.Region(box)
        region.transform(db.Trans(-box.left, -box.bottom))
        if mirrored:
            region.transform(db.Trans(db.Trans.M90, box.width(), 0))
        found.append(sorted(str(polygon) for polygon in region.merged().each()))
    return found


def test_dac1_every_slot_has_the_same_metal_above_its_capm(array):
    boxes = [box for pair in array.halves.values() for box in pair] + array.dummies
    middle = sum((box for box in boxes), db.Box()).center().x
    first = slot_metal(array, boxes[0], boxes[0].center().x > middle)
    assert all(first), "a slot with no met4, via4 or met5"
    for box in boxes[1:]:
        assert slot_metal(array, box, box.center().x > middle) == first, box


def test_dac1_no_vtop_over_a_dummy(array):
    layout = array.cell.layout()
    metal5 = db.Region(array.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met5"]))).merged()
    vtop = metal5.interacting(db.Region(array.pins["VTOP"][1]))
    assert not vtop.is_empty()
    assert (vtop & db.Region(array.dummies)).is_empty()
    tiles = metal5.interacting(db.Region(array.dummies))
    assert tiles.count() == len(array.dummies)


# The DAC2 array, of DAC1's units

@pytest.fixture(scope="module")
def array2():
    layout = fresh()
    drawn = dac2.dac2_array(layout)
    yield drawn
    del layout


def test_dac2_units_are_dac1_units(array, array2):
    assert array2.unit_farads == array.unit_farads
    assert {(box.width(), box.height()) for pair in array2.halves.values() for box in pair} == {(22250, 22250)}


def test_dac2_centroids_at_the_centre(array2):
    test_dac1_centroids_at_the_centre(array2)


def test_dac2_ring_is_full(array2):
    boxes = [box for pair in array2.halves.values() for box in pair] + array2.dummies
    assert len(array2.halves) == 4 and len(array2.dummies) == 6 * 4 - 8
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    assert (len(columns), len(rows)) == (6, 4)
    assert {(box.left, box.bottom) for box in boxes} == {(x, y) for x in columns for y in rows}


def test_dac2_ports_labelled(array2):
    assert set(array2.pins) == {"VTOP", "VSS", *(f"BOT{unit}" for unit in range(4))}


def test_dac2_routes_stay_clear_of_vtop(array2):
    test_dac1_routes_stay_clear_of_vtop(array2)


def test_dac2_every_slot_has_the_same_metal_above_its_capm(array2):
    test_dac1_every_slot_has_the_same_metal_above_its_capm(array2)


def test_dac2_no_vtop_over_a_dummy(array2):
    test_dac1_no_vtop_over_a_dummy(array2)
