"""MOS device sizes"""

import klayout.db as db
import pytest

from mbale.devices import mos
from mbale.tech import LayoutError


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_smallest_device_draws(kind):
    layout = fresh()
    drawn = mos.draw(layout, kind, 0.42, 0.15, 1)
    assert drawn.diff.height() == 420
    assert [gate.width() for gate in drawn.gates] == [150]
    assert sorted(drawn.pins) == ["B", "D", "G", "S"]
    assert drawn.cell.name == f"{kind}_w0p42_l0p15_f1"


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("width, length, fingers, words", [
    (0.415, 0.15, 1, "difftap.2"),
    (0.42, 0.145, 1, "poly.1a"),
    (0.42, 0.15, 0, "finger count"),
    (0.4225, 0.15, 1, "grid"),
    (0.42, 0.1525, 1, "grid"),
    (0.423, 0.15, 1, "grid"),
])
def test_refuses_just_below_or_off_grid(kind, width, length, fingers, words):
    layout = fresh()
    with pytest.raises(LayoutError, match=words):
        mos.draw(layout, kind, width, length, fingers)
    assert layout.cells() == 0


def test_refuses_unknown_kind():
    layout = fresh()
    with pytest.raises(LayoutError, match="nokit"):
        mos.draw(layout, "nokit", 0.42, 0.15, 1)
    assert layout.cells() == 0


@pytest.mark.parametrize("fingers", [1.0, True, "2"])
def test_refuses_a_finger_count_that_is_no_whole_number(fingers):
    with pytest.raises(LayoutError, match="finger count"):
        mos.draw(fresh(), "nfet", 0.42, 0.15, fingers)


def test_total_width_is_width_times_fingers():
    drawn = mos.draw(fresh(), "nfet", 2.5, 0.15, 4)
    assert len(drawn.gates) == 4
    assert drawn.total_width == 10.0


@pytest.mark.parametrize("fingers", [1, 2, 3, 8])
def test_gate_pad_mcons_keep_m1_4_inside_the_pad(fingers):
    layout = fresh()
    drawn = mos.draw(layout, "pfet", 2.0, 0.15, fingers)
    metal = drawn.pins["G"][1]
    cuts = [shape.bbox() for shape in drawn.cell.shapes(layout.layer(67, 44)).each()
            if shape.bbox().overlaps(metal)]
    assert cuts
    for cut in cuts:
        assert cut.enlarged(30, 30).inside(metal)
