"""DAC1 and DAC2 block layouts"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from mbale.blocks import dac1, dac2
from mbale.primitives import dac_switches
from mbale.tech import LABELS, LAYERS

SCHEMATICS = Path(__file__).resolve().parent.parent / "schematic"
BLOCKS = {"dac1": (dac1.dac1, dac1.UNITS), "dac2": (dac2.dac2, dac2.UNITS)}


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def block(request):
    """(layout, drawn block, its name, its unit count), for DAC1 and DAC2 in turn."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw, units = BLOCKS[request.param]
    return layout, draw(layout), request.param, units


def subckt(name, schematic="dac1"):
    """Ports and device lines of one subckt of a hand-written schematic."""
    path = SCHEMATICS / f"{schematic}.spice"
    text = path.read_text()
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert body, f"no subckt {name} in {path}"
    devices = {}
    for line in body.group(2).splitlines():
        if line.startswith("M"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            devices[line.split()[0]] = (float(values["w"]), float(values["l"]), int(values["nf"]))
    return body.group(1).split(), devices


def fingers(layout, cell, diff):
    """Gate fingers across one diffusion box: their count, total width and lengths in nm."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).merged()
    gates = (poly & db.Region(diff)).merged()
    boxes = [polygon.bbox() for polygon in gates.each()]
    return len(boxes), sum(gate.height() for gate in boxes), {gate.width() for gate in boxes}


# Ports

def test_every_schematic_port_is_labelled_in_the_top_cell(block):
    layout, drawn, name, _ = block
    ports, _ = subckt(name, name)
    labels = set()
    for metal in LABELS.values():
        labels |= {shape.text.string for shape in drawn.cell.shapes(layout.layer(*metal)).each() if shape.is_text()}
    assert labels == set(ports)


def test_no_cell_below_the_top_carries_a_label(block):
    layout, drawn, _, _ = block
    for index in drawn.cell.called_cells():
        child = layout.cell(index)
        for metal in LABELS.values():
            assert child.shapes(layout.layer(*metal)).is_empty(), f"{child.name} holds a label"


# Switches

def test_switches_follow_unit_order_below_the_array(block):
    _, drawn, _, units = block
    lefts = [drawn.switches[unit][0].left for unit in range(units)]
    assert lefts == sorted(lefts) and len(set(lefts)) == units == len(drawn.switches)
    lowest = min(drawn.array.pins[f"BOT{unit}"][1].bottom for unit in range(units))
    assert all(max(p.top, n.top) < lowest for p, n in drawn.switches.values())


@pytest.mark.parametrize("side, device", [(0, "MP"), (1, "MN")])
def test_every_bottom_plate_switch_has_the_schematic_fingers_and_width(block, side, device):
    layout, drawn, _, units = block
    width, length, count = subckt("dac1_switch")[1][device]
    for unit in range(units):
        found, total, lengths = fingers(layout, drawn.cell, drawn.switches[unit][side])
        assert (found, total, lengths) == (count, round(width * 1000), {round(length * 1000)}), f"unit {unit}"


def top_switches(block_name):
    """(schematic name, drawn size) of every top-plate switch; DAC2 sizes three of them its own way."""
    sizes = dac2 if block_name == "dac2" else dac_switches
    return (("MRESET", sizes.RESET_SWITCH), ("MBOOSTT", dac_switches.BOOST_SWITCH),
            ("MBOOSTX", dac_switches.BOOST_SWITCH), ("MHOLD", dac_switches.HOLD_SWITCH),
            ("MDUMP", sizes.DUMP_SWITCH), ("MDUMPD", sizes.DUMMY_SWITCH))


def test_top_plate_switches_have_the_schematic_fingers_and_width(block):
    layout, drawn, block_name, _ = block
    _, devices = subckt(block_name, block_name)
    diff = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    boxes = [polygon.bbox() for polygon in diff.each()]
    switches = top_switches(block_name)
    for name, size in switches:
        width, length, count = size
        assert devices[name] == (width * count, length, count), name
        alike = sum(1 for other, other_size in switches if other_size == size)
        wide = [box for box in boxes if box.height() == round(width * 1000)
                and fingers(layout, drawn.cell, box)[0] == count]
        assert len(wide) == alike, name
        for box in wide:
            assert fingers(layout, drawn.cell, box) == (count, round(width * count * 1000), {round(length * 1000)}), name


def test_delay_capacitor_matches_the_schematic(block):
    layout, drawn, _, _ = block
    _, devices = subckt("dac1_one_shot")
    width, length = dac_switches.DELAY_CAP
    assert devices["MC"] == (width, length, 1)
    diff = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    found = [polygon.bbox() for polygon in diff.each() if polygon.bbox().height() == round(width * 1000)]
    assert len(found) == 1
    assert fingers(layout, drawn.cell, found[0]) == (1, round(width * 1000), {round(length * 1000)})


def test_delay_inverter_matches_the_schematic():
    _, devices = subckt("dac1_inv_delay")
    options = dac_switches.DELAY_INVERTER
    assert devices["MN"] == (options["n_width"], options["length"], 1)
    assert devices["MP"] == (options["p_width"], options["length"], 1)


def test_switch_sizes_match_the_schematic():
    _, devices = subckt("dac1_switch")
    for name, size in (("MP", dac_switches.VREFP_SWITCH), ("MN", dac_switches.VREFN_SWITCH)):
        width, length, count = size
        assert devices[name] == (width * count, length, count)


# Guard ring

def test_ring_encloses_everything_else(block):
    _, drawn, _, _ = block
    ring = drawn.ring
    for instance in drawn.cell.each_inst():
        if instance.cell.name != ring.cell.name:
            assert instance.bbox().inside(ring.inner), instance.cell.name
    assert drawn.cell.bbox() == ring.outer
