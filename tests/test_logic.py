"""Gate rows"""

import klayout.db as db
import pytest

from mbale.primitives import logic
from mbale.tech import LayoutError


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Output reach

def test_output_reaches_a_track_only_with_a_whole_mcon_inside():
    output = [(100, 480, 1600)]
    assert logic.reaches(output, 480 + 85) == 100
    assert logic.reaches(output, 480 + 80) is None
    assert logic.reaches(output, 1600 - 85) == 100
    assert logic.reaches(output, 1600 - 80) is None


def test_split_output_reaches_through_either_column():
    output = [(100, 480, 1600), (900, 1430, 3120)]
    assert logic.reaches(output, logic.TRACKS[0]) == 100
    assert logic.reaches(output, logic.TRACKS[3]) == 900
    assert logic.reaches(output, logic.TRACKS[5]) is None


# Track assignment

def test_nets_share_a_track_where_their_spans_do_not_meet():
    points = {"a": [("in", 0), ("in", 1000)], "b": [("in", 3000), ("in", 4000)], "c": [("in", 500), ("in", 3500)]}
    tracks = logic.assign(points, (), -300, 4300, (), {})
    assert tracks["a"] == tracks["b"] == 0
    assert tracks["c"] == 1


def test_listed_nets_come_first_and_external_nets_span_the_row():
    points = {"a": [("in", 0), ("in", 1000)], "b": [("in", 3000), ("in", 4000)]}
    assert logic.assign(points, ("b",), -300, 4300, ("b",), {}) == {"b": 0, "a": 1}


def test_unlisted_nets_go_by_left_end_in_either_name_order():
    for first, second in (("a", "z"), ("z", "a")):
        points = {first: [("in", 0), ("in", 1000)], second: [("in", 5000), ("in", 6000)],
                  "wide": [("in", 800), ("in", 5200)]}
        tracks = logic.assign(points, (), -300, 6300, (), {})
        assert tracks[first] == 0 and tracks[second] == 0 and tracks["wide"] == 1


def test_exit_widens_a_span():
    points = {"a": [("in", 0)], "b": [("in", 2000)]}
    assert logic.assign(points, (), -300, 2300, (), {})["b"] == 0
    assert logic.assign(points, (), -300, 2300, (), {"a": [1800]})["b"] == 1


def test_too_many_overlapping_nets_are_refused():
    points = {f"n{index}": [("in", 0), ("in", 1000)] for index in range(len(logic.TRACKS) + 1)}
    with pytest.raises(LayoutError, match="no free track"):
        logic.assign(points, (), -300, 1300, (), {})


def test_output_that_reaches_no_free_track_is_refused():
    low_output = [(0, 480, 1000)]
    points = {"a": [("in", 0), ("in", 900)], "y": [("out", low_output), ("in", 500)]}
    with pytest.raises(LayoutError, match="no free track for net y"):
        logic.assign(points, (), -300, 1300, ("a",), {})


# Rows

def test_row_of_every_kind_draws_and_routes():
    gates = [("inv", {"A": "a", "Y": "b"}, {"length": 2.0, "n_width": 0.42, "p_width": 0.42}),
             ("nand2", {"A": "a", "B": "b", "Y": "c"}, {}),
             ("inv", {"A": "c", "Y": "d"}, {"at": 9000})]
    row = logic.draw(fresh(), "row", gates, external=("a",), exits={"d": [12000]})
    assert [gate.kind for gate in row.gates] == ["inv", "nand2", "inv"]
    assert row.gates[2].left == 9000
    assert set(row.tracks) == {"a", "b", "c", "d"}
    assert row.tracks["d"].right >= 12000


def test_unknown_gate_is_refused():
    with pytest.raises(LayoutError, match="nor3"):
        logic.draw(fresh(), "row", [("nor3", {"A": "a", "Y": "b"}, {})])


@pytest.mark.parametrize("side", ["n_width", "p_width"])
def test_gate_wider_than_the_row_allows_is_refused(side):
    logic.draw(fresh(), "fits", [("inv", {"A": "a", "Y": "b"}, {side: 0.84})])
    with pytest.raises(LayoutError, match="at most"):
        logic.draw(fresh(), "wide", [("inv", {"A": "a", "Y": "b"}, {side: 0.845})])


# Rails

def rail_centres(layout, row):
    """Centre lines of the met1 boxes that span the whole row, in nm."""
    metal = db.Region(row.cell.shapes(layout.layer(*logic.LAYERS["met1"]))).merged()
    return sorted(polygon.bbox().center().y for polygon in metal.each() if polygon.bbox().width() >= row.width)


GATES = [("inv", {"A": "a", "Y": "y"}, {})]


@pytest.mark.parametrize("rails, centres", [(("VSS", "VDD"), [0, logic.HEIGHT]), (("VSS",), [0]), (("VDD",), [logic.HEIGHT])])
def test_row_draws_only_the_rails_asked_for(rails, centres):
    layout = fresh()
    row = logic.draw(layout, "row", GATES, rails=rails)
    assert rail_centres(layout, row) == centres


def test_row_keeps_its_well_without_a_vdd_rail():
    layout = fresh()
    row = logic.draw(layout, "row", GATES, rails=("VSS",))
    assert not row.cell.shapes(layout.layer(*logic.LAYERS["nwell"])).is_empty()


def test_unknown_rail_is_refused():
    with pytest.raises(LayoutError, match="VCC"):
        logic.draw(fresh(), "row", GATES, rails=("VSS", "VCC"))
