"""Logic gates in one row"""

import dataclasses

import klayout.db as db

from ..devices import mos
from ..devices.mos import NPC_GROW
from ..tech import LAYERS, LayoutError, rule_nm

# Heights in nm above the VSS rail's centre line
N_BOTTOM = 500
JOG = (1430, 1600)        # li1 lane that carries a NAND output from the n-side to the p-side column
PAD = (1850, 2020)        # poly licon row of the inputs
P_BOTTOM = 2260
HEIGHT = 3580             # VDD rail's centre line
RAIL = 480                # met1 rail height
TAP = 410                 # tap strip height
INNER = 700               # inner slot, so a gate's input column and the next output column keep m1.2
GATE_SPACE = 600          # diffusion to diffusion between gates
STUB = 260                # met1 stub and met2 track width, via1 with via.4a
TRACK_END = 200           # met2 beyond the last via, for m2.5
# Tracks 420 apart, so a via2 landing keeps m2.2, with the top one's via met1 m1.2 clear of the VDD rail
TRACKS = (940, 1360, 1780, 2200, 2620, 3040)
MAX_N_WIDTH = 840
MAX_P_WIDTH = 840

# Slot nets of each gate's n and p devices; None is a series node without contact
KINDS = {
    "inv": (["VSS", "Y"], ["VDD", "Y"], ["A"]),
    "nand2": (["VSS", None, "Y"], ["VDD", "Y", "VDD"], ["B", "A"]),
}


@dataclasses.dataclass
class Gate:
    """A placed gate: input columns {pin: x}, the output's li1 spans [(x, low, high)] and its right edge, in nm."""

    kind: str
    inputs: dict
    output: list
    left: int
    right: int


@dataclasses.dataclass
class Row:
    """A drawn row: its cell, placed gates, the x extent and the met2 track box of every routed net."""

    cell: db.Cell
    gates: list
    width: int
    tracks: dict


def box(shapes, layer, left, bottom, right, top):
    shapes[layer].insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def device(layout, cache, kind, width, length, fingers, contacts):
    key = (kind, width, length, tuple(contacts))
    if key not in cache:
        name = "logic_" + mos.name_of(kind, width, length, fingers, contacts)
        cache[key] = mos.draw(layout, kind, width, length, fingers, contacts=contacts, gate=None, tap=False,
                              straps=False, well=False, inner=INNER, name=name)
    return cache[key]


def place_gate(layout, cell, shapes, cache, kind, x, length=0.15, n_width=0.84, p_width=0.84):
    """One gate with its left diffusion edge at x. Returns the Gate."""
    if kind not in KINDS:
        raise LayoutError(f"no gate {kind!r}, only {', '.join(KINDS)}")
    if n_width * 1000 > MAX_N_WIDTH or p_width * 1000 > MAX_P_WIDTH:
        raise LayoutError(f"a row gate is at most {MAX_N_WIDTH / 1000:g} um wide on either side")
    n_nets, p_nets, input_names = KINDS[kind]
    fingers = len(n_nets) - 1
    n_device = device(layout, cache, "nfet", n_width, length, fingers, n_nets)
    p_device = device(layout, cache, "pfet", p_width, length, fingers, p_nets)
    cell.insert(db.CellInstArray(n_device.cell.cell_index(), db.Trans(x, N_BOTTOM)))
    cell.insert(db.CellInstArray(p_device.cell.cell_index(), db.Trans(x, P_BOTTOM)))
    p_top = P_BOTTOM + p_device.diff.height()
    half = rule_nm("licon.1") // 2
    li_reach = rule_nm("li.5")
    endcap = rule_nm("poly.8")
    poly_reach = rule_nm("licon.8a")

    # Gates joined from n to p, each with an input contact
    inputs = {}
    for name, finger in zip(input_names, n_device.gates):
        left, right = x + finger.left, x + finger.right
        middle = (left + right) // 2
        box(shapes, "poly", left, N_BOTTOM - endcap, right, p_top + endcap)
        pad_half = max(half + rule_nm("licon.8"), (right - left) // 2)
        box(shapes, "poly", middle - pad_half, PAD[0] - poly_reach, middle + pad_half, PAD[1] + poly_reach)
        box(shapes, "licon", middle - half, PAD[0], middle + half, PAD[1])
        box(shapes, "li1", middle - half, PAD[0] - li_reach, middle + half, PAD[1] + li_reach)
        box(shapes, "mcon", middle - half, PAD[0], middle + half, PAD[1])
        inputs[name] = middle

    # Supplies down to VSS and up to VDD
    slots = [(x + middle, net_n, net_p) for (middle, net_n), (_, net_p) in zip(n_device.slots, p_device.slots)]
    for slot_x, net_n, net_p in slots:
        if net_n == "VSS":
            box(shapes, "li1", slot_x - half, 0, slot_x + half, N_BOTTOM + 200)
        if net_p == "VDD":
            box(shapes, "li1", slot_x - half, p_top - 200, slot_x + half, HEIGHT)

    # Output from the n-side column to the p-side column, through the jog lane where they differ
    n_out = next(slot_x for slot_x, net_n, _ in slots if net_n == "Y")
    p_out = next(slot_x for slot_x, _, net_p in slots if net_p == "Y")
    p_column_top = p_top - rule_nm("licon.5c") + li_reach
    n_column_bottom = N_BOTTOM + rule_nm("licon.5c") - li_reach
    if n_out == p_out:
        box(shapes, "li1", n_out - half, N_BOTTOM + 100, n_out + half, p_top - 100)
        output = [(n_out, n_column_bottom, p_column_top)]
    else:
        box(shapes, "li1", n_out - half, N_BOTTOM + 100, n_out + half, JOG[1])
        box(shapes, "li1", min(n_out, p_out) - half, JOG[0], max(n_out, p_out) + half, JOG[1])
        box(shapes, "li1", p_out - half, JOG[0], p_out + half, p_top - 100)
        output = [(n_out, n_column_bottom, JOG[1]), (p_out, JOG[0], p_column_top)]
    return Gate(kind, inputs, output, x, x + n_device.diff.width())


def draw(layout, name, gates, nets=(), external=(), exits=None, rails=("VSS", "VDD")):
    """A row of gates on shared rails, wired on met2 tracks.

    gates lists (kind, {pin: net}, options) from left to right, options holding length, n_width, p_width and
    at, the least x of the gate. nets orders the first nets to get tracks, external names nets whose track runs
    the whole row, and exits {net: [x]} are points that a net's track must reach, for a via2 drawn outside.
    rails names the rails to draw; a row that shares a rail with another one leaves that rail out."""
    exits = exits or {}
    cell = layout.create_cell(name)
    shapes = {layer: cell.shapes(layout.layer(*number)) for layer, number in LAYERS.items()}
    cache = {}
    placed, x = [], 0
    for kind, pins, options in gates:
        options = dict(options)
        x = max(x, options.pop("at", 0))
        gate = place_gate(layout, cell, shapes, cache, kind, x, **options)
        placed.append((gate, pins))
        x = gate.right + GATE_SPACE
    width = x - GATE_SPACE
    left, right = -GATE_SPACE // 2, width + GATE_SPACE // 2

    # Rails with their taps and implants, the n-well, and implants over the gaps between gates
    unknown = set(rails) - {"VSS", "VDD"}
    if unknown:
        raise LayoutError(f"no rail {sorted(unknown)[0]!r}, only VSS and VDD")
    draw_rails(shapes, left, right, rails)
    enclosure = rule_nm("nsd.5a")
    box(shapes, "nsdm", 0, N_BOTTOM - enclosure, width, N_BOTTOM + MAX_N_WIDTH + enclosure)
    box(shapes, "psdm", 0, P_BOTTOM - enclosure, width, P_BOTTOM + MAX_P_WIDTH + enclosure)
    box(shapes, "npc", left, PAD[0] - NPC_GROW, right, PAD[1] + NPC_GROW)

    # Pins of every net
    points = {}
    for gate, pins in placed:
        for pin, net in pins.items():
            if pin == "Y":
                points.setdefault(net, []).append(("out", gate.output))
            else:
                points.setdefault(net, []).append(("in", gate.inputs[pin]))

    # Tracks, external nets first, then the rest by their left end
    tracks = assign(points, external, left, right, nets, exits)
    boxes = {}
    for net, pin_list in points.items():
        track_y = TRACKS[tracks[net]]
        xs = []
        for kind, where in pin_list:
            if kind == "in":
                xs.append(where)
                stub(shapes, where, (PAD[0] + PAD[1]) // 2, track_y)
            else:
                column = reaches(where, track_y)
                if column is None:
                    raise LayoutError(f"the output of net {net} does not reach track {tracks[net]}")
                xs.append(column)
                tap_output(shapes, column, track_y)
        xs += exits.get(net, [])
        low, high = (left, right) if net in external else (min(xs) - TRACK_END, max(xs) + TRACK_END)
        boxes[net] = db.Box(low, track_y - STUB // 2, high, track_y + STUB // 2)
        shapes["met2"].insert(boxes[net])
    return Row(cell, [gate for gate, _ in placed], width, boxes)


def assign(points, external, left, right, nets, exits):
    """Track index of every net: external nets span the row, the others share tracks where their spans allow."""
    spans = {}
    for net, pin_list in points.items():
        xs = [where if kind == "in" else where[0][0] for kind, where in pin_list] + exits.get(net, [])
        spans[net] = (left, right) if net in external else (min(xs) - 600, max(xs) + 600)
    order = [net for net in nets if net in spans] + sorted(set(spans) - set(nets), key=lambda net: (spans[net], net))
    used = {index: [] for index in range(len(TRACKS))}
    tracks = {}
    for net in order:
        low, high = spans[net]
        for index in range(len(TRACKS)):
            if not all(reaches(where, TRACKS[index]) for kind, where in points[net] if kind == "out"):
                continue
            if all(high < other_low or low > other_high for other_low, other_high in used[index]):
                used[index].append((low, high))
                tracks[net] = index
                break
        else:
            raise LayoutError(f"no free track for net {net}")
    return tracks


def reaches(output, track_y):
    """The column of an output that reaches track_y, or None."""
    half = rule_nm("ct.1") // 2
    return next((slot_x for slot_x, low, high in output if low + half <= track_y <= high - half), None)


def stub(shapes, x, pad_y, track_y):
    """met1 from an input pad to its track, with the via to met2."""
    box(shapes, "met1", x - STUB // 2, min(pad_y, track_y) - 160, x + STUB // 2, max(pad_y, track_y) + 160)
    via = rule_nm("via.1a") // 2
    box(shapes, "via", x - via, track_y - via, x + via, track_y + via)


def tap_output(shapes, x, track_y):
    """mcon, met1 and via from an output column straight up to its track."""
    half = rule_nm("ct.1") // 2
    box(shapes, "mcon", x - half, track_y - half, x + half, track_y + half)
    box(shapes, "met1", x - STUB // 2, track_y - 160, x + STUB // 2, track_y + 160)
    via = rule_nm("via.1a") // 2
    box(shapes, "via", x - via, track_y - via, x + via, track_y + via)


def draw_rails(shapes, left, right, rails=("VSS", "VDD")):
    """VSS and VDD rails on met1 over contacted tap strips, and the n-well of the p-side."""
    for net, centre, implant in (("VSS", 0, "psdm"), ("VDD", HEIGHT, "nsdm")):
        if net in rails:
            draw_rail(shapes, left, right, centre, implant)
    well = rule_nm("difftap.8")
    box(shapes, "nwell", left - well, P_BOTTOM - well, right + well, HEIGHT + TAP // 2 + rule_nm("difftap.10"))


def draw_rail(shapes, left, right, centre, implant):
    """One met1 rail over a contacted tap strip, psdm for a p-tap and nsdm for an n-tap."""
    licon, mcon = rule_nm("licon.1"), rule_nm("ct.1")
    enclosure = rule_nm("nsd.5a")
    strip = db.Box(left, centre - TAP // 2, right, centre + TAP // 2)
    shapes["tap"].insert(strip)
    shapes[implant].insert(strip.enlarged(enclosure, enclosure))
    box(shapes, "li1", left, centre - licon // 2, right, centre + licon // 2)
    box(shapes, "met1", left, centre - RAIL // 2, right, centre + RAIL // 2)
    for low, high in mos.cut_row(left, right, licon, rule_nm("licon.2"), rule_nm("licon.7")):
        box(shapes, "licon", low, centre - licon // 2, high, centre + licon // 2)
    for low, high in mos.cut_row(left, right, mcon, rule_nm("ct.2"), rule_nm("m1.5")):
        box(shapes, "mcon", low, centre - mcon // 2, high, centre + mcon // 2)
