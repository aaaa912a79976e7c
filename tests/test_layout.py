"""Layout primitives"""

import klayout.db as db
import pytest

from mbale import tech
from mbale.blocks import dac1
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
    # (21.045 um)^2 * 2 fF/um2 = 885.8 fF, so 885.8 fF needs 21.045 - 0.15 = 20.895 um
    assert tech.mim_side(885.78e-15) == pytest.approx(20.895)
    assert tech.mim_side(2e-15 * (20.895 + 0.15) ** 2) == pytest.approx(20.895)
    assert tech.mim_side(2e-15 * (20.895 + 0.15) ** 2 * 1.0001) == pytest.approx(20.9)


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
    assert layout.cells() == 0


# The DAC1 array

@pytest.fixture(scope="module")
def array():
    layout = fresh()
    drawn = dac1.dac1_array(layout)
    yield drawn
    del layout


def test_dac1_unit_is_about_1p8(array):
    assert array.unit_farads == pytest.approx(1.771e-12, rel=1e-3)
    side = array.halves[0][0].width() / 1000
    assert side == pytest.approx(20.895)
    assert 2 * tech.MIM_CA * (side + tech.MIM_DW) ** 2 >= array.unit_farads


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
    assert {(box.width(), box.height()) for box in boxes} == {(20895, 20895)}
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
