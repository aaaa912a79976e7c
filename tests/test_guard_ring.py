"""Guard rings"""

import itertools
import math

import klayout.db as db
import pytest

from mbale.primitives import guard_ring
from mbale.tech import LAYERS, LayoutError

KINDS = ["ptap", "nwell"]

# Box (nm) and ring width (um) of the rings whose shapes are measured
SIZES = [
    (db.Box(0, 0, 5, 5), 0.41),
    (db.Box(0, 0, 1000, 1000), 0.415),
    (db.Box(0, 0, 5000, 3000), 0.41),
    (db.Box(-2345, 115, 0, 7270), 0.555),
    (db.Box(0, 0, 12000, 8000), 1.0),
    (db.Box(0, 0, 3395, 340), 0.87),
]


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def boxes(layout, ring, layer):
    return [shape.bbox() for shape in ring.cell.shapes(layout.layer(*LAYERS[layer])).each()]


def region(layout, ring, layer):
    return db.Region(ring.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def distance(one, other):
    dx = max(0, max(one.left, other.left) - min(one.right, other.right))
    dy = max(0, max(one.bottom, other.bottom) - min(one.top, other.top))
    return math.hypot(dx, dy)


# Refusals at and just past the least size

def test_least_width_is_a_licon_with_licon7_on_both_sides():
    assert guard_ring.least_width() == 170 + 2 * 120


@pytest.mark.parametrize("kind", KINDS)
def test_least_width_draws_and_just_below_is_refused(kind):
    layout = fresh()
    ring = guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), kind, 0.41)
    assert ring.tap.width() - ring.tap.enlarged(-410, -410).width() == 820
    with pytest.raises(LayoutError, match="licon.7"):
        guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), kind, 0.405)
    assert layout.cells() == 1


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("box, width, words", [
    (db.Box(0, 0, 5002, 3000), 0.41, "grid"),
    (db.Box(1, 0, 5001, 3000), 0.41, "grid"),
    (db.Box(0, 0, 5000, 3000), 0.4125, "grid"),
    (db.Box(0, 0, 5000, 3000), 0.413, "grid"),
    (db.Box(), 0.41, "empty"),
    ((0, 0, -5000, 3000), 0.41, "inverted"),
    ((0, 3000, 5000, 0), 0.41, "inverted"),
    (db.Box(0, 0, 0, 3000), 0.41, "no area"),
    (db.DBox(0, 0, 5, 3), 0.41, "klayout.db.Box"),
])
def test_refuses_before_drawing(kind, box, width, words):
    layout = fresh()
    with pytest.raises(LayoutError, match=words):
        guard_ring.draw(layout, box, kind, width)
    assert layout.cells() == 0


def test_refuses_unknown_kind():
    layout = fresh()
    with pytest.raises(LayoutError, match="nokit"):
        guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), "nokit")
    assert layout.cells() == 0


# Cuts at the corners

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("box, width", SIZES)
@pytest.mark.parametrize("layer, space", [("licon", 170), ("mcon", 190)])
def test_cuts_keep_their_spacing_over_the_whole_ring(kind, box, width, layer, space):
    layout = fresh()
    ring = guard_ring.draw(layout, box, kind, width)
    cuts = boxes(layout, ring, layer)
    assert len(cuts) >= 4
    closest = min(distance(one, other) for one, other in itertools.combinations(cuts, 2))
    assert closest >= space


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("box, width", SIZES)
def test_every_side_is_contacted_between_its_corners(kind, box, width):
    layout = fresh()
    ring = guard_ring.draw(layout, box, kind, width)
    outside = ring.tap
    inside = outside.enlarged(-round(width * 1000), -round(width * 1000))
    sides = [db.Box(outside.left, inside.bottom, inside.left, inside.top),
             db.Box(inside.right, inside.bottom, outside.right, inside.top),
             db.Box(inside.left, outside.bottom, inside.right, inside.bottom),
             db.Box(inside.left, inside.top, inside.right, outside.top)]
    for layer in ("licon", "mcon"):
        cuts = boxes(layout, ring, layer)
        for side in sides:
            assert any(cut.inside(side) for cut in cuts), (layer, side)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("box, width", SIZES)
def test_cuts_are_enclosed(kind, box, width):
    layout = fresh()
    ring = guard_ring.draw(layout, box, kind, width)
    tap, metal = region(layout, ring, "tap"), region(layout, ring, "met1")
    for cut in boxes(layout, ring, "licon"):
        assert (db.Region(cut.enlarged(120, 120)) - tap).is_empty()
    for cut in boxes(layout, ring, "mcon"):
        assert (db.Region(cut.enlarged(60, 60)) - metal).is_empty()


# Extent, implants and well

@pytest.mark.parametrize("kind, space", [("ptap", 380), ("nwell", 1270)])
@pytest.mark.parametrize("box, width", SIZES)
def test_ring_lies_between_its_inner_and_outer_boxes(kind, space, box, width):
    layout = fresh()
    ring = guard_ring.draw(layout, box, kind, width)
    assert ring.inner == box.enlarged(space, space)
    assert ring.cell.bbox() == ring.outer
    allowed = db.Region(ring.outer) - db.Region(ring.inner)
    for layer in LAYERS:
        assert (region(layout, ring, layer) - allowed).is_empty(), layer


@pytest.mark.parametrize("box, width", SIZES)
def test_ptap_ring_implant_is_a_frame_over_the_ring(box, width):
    layout = fresh()
    ring = guard_ring.draw(layout, box, "ptap", width)
    implant = region(layout, ring, "psdm")
    assert (implant ^ region(layout, ring, "tap").sized(125)).is_empty()
    assert region(layout, ring, "nsdm").is_empty() and region(layout, ring, "nwell").is_empty()


@pytest.mark.parametrize("box, width", SIZES)
def test_nwell_ring_encloses_its_tap_and_leaves_the_box_as_substrate(box, width):
    layout = fresh()
    ring = guard_ring.draw(layout, box, "nwell", width)
    well, tap = region(layout, ring, "nwell"), region(layout, ring, "tap")
    assert (tap.sized(180) - well).is_empty()
    assert well.width_check(840).is_empty()
    assert (well & db.Region(box)).is_empty()
    assert (region(layout, ring, "nsdm") - tap.sized(125)).is_empty()
    assert region(layout, ring, "psdm").is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_pin_lies_on_the_ring_met1(kind):
    layout = fresh()
    ring = guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), kind, 0.415, labels=True)
    (net, (metal, pin)), = ring.pins.items()
    assert net == {"ptap": "VSS", "nwell": "VDD"}[kind] and metal == "met1"
    assert (db.Region(pin) - region(layout, ring, "met1")).is_empty()
    texts = [shape.text for shape in ring.cell.shapes(layout.layer(68, 5)).each()]
    assert [text.string for text in texts] == [net] and pin.contains(texts[0].trans.disp.to_p())


# Names

def test_equal_calls_share_a_cell_and_different_ones_never_collide():
    layout = fresh()
    box = db.Box(0, 0, 5000, 3000)
    first = guard_ring.draw(layout, box, "ptap", 0.41)
    again = guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), "ptap", 0.41)
    assert again.cell.cell_index() == first.cell.cell_index()
    variants = [
        (box, "nwell", 0.41, False, None),
        (db.Box(0, 0, 3000, 5000), "ptap", 0.41, False, None),
        (db.Box(5, 0, 5005, 3000), "ptap", 0.41, False, None),
        (db.Box(-5, 0, 4995, 3000), "ptap", 0.41, False, None),
        (box, "ptap", 0.415, False, None),
        (box, "ptap", 0.41, True, None),
        (box, "ptap", 0.41, True, "GND"),
    ]
    names = {first.cell.name}
    for box_given, kind, width, labels, net in variants:
        names.add(guard_ring.draw(layout, box_given, kind, width, labels=labels, net=net).cell.name)
    assert len(names) == len(variants) + 1
    assert layout.cells() == len(variants) + 1


def test_refuses_a_foreign_cell_with_the_derived_name():
    layout = fresh()
    layout.create_cell(guard_ring.name_of("ptap", db.Box(0, 0, 5000, 3000), 0.41))
    with pytest.raises(LayoutError, match="not this ring"):
        guard_ring.draw(layout, db.Box(0, 0, 5000, 3000), "ptap", 0.41)
