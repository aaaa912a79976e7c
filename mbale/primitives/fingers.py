"""Rows of matched MOS fingers"""

import dataclasses
import math

import klayout.db as db

from ..devices import mos
from ..tech import LABELS, LAYERS, RULES, LayoutError, nm, rule_nm
from . import guard_ring

DUMMY = None          # gate net of a dummy finger, which goes to the body

# Spacings in nm
PAD_GAP = 290         # diffusion to a finger's poly licon, so its li1 pad keeps li.3 to the slot columns
BAR = 290             # met2 bar height
BAR_SPACE = 230
ROW_SPACE = 600       # from one row's top bar to the next row's body bar
RISER_GAP = 500       # from the rows to the first met3 riser
RISER_SPACE = 300     # m3.2
PATCH = 400           # met2 under a via2 on the body riser, wide enough for via2.4a


@dataclasses.dataclass
class Row:
    """One drawn row: its transistor, the net of every finger's gate and every slot, and the bars of every net as
    (metal, box) pieces."""

    mos: mos.Mos
    gates: list
    slots: list
    bars: dict


@dataclasses.dataclass
class Matched:
    """A drawn pair or mirror: its cell, pin boxes {net: (metal, box)}, the device letter of every group in every
    row, and its rows and ring."""

    cell: db.Cell
    pins: dict
    pattern: list
    rows: list
    ring: object = None


def sequence(groups, gate_nets, drain_nets, source_nets):
    """Gate nets of the fingers and nets of the slots of one row of two-finger groups.

    Every group is a source, a gate, its drain, a gate and a source again, so neighbouring groups share a source.
    Where two neighbours have different sources a dummy finger parts them, and a dummy ends the row on both
    sides."""
    gates = [DUMMY]
    slots = [source_nets[groups[0]], source_nets[groups[0]]]
    for index, letter in enumerate(groups):
        if index and source_nets[letter] != source_nets[groups[index - 1]]:
            gates.append(DUMMY)
            slots.append(source_nets[letter])
        gates += [gate_nets[letter]] * 2
        slots += [drain_nets[letter], source_nets[letter]]
    gates.append(DUMMY)
    slots.append(source_nets[groups[-1]])
    return gates, slots


def draw_row(layout, name, kind, width, length, gates, slots, body):
    """A row of fingers with a poly contact on every finger, joined by met2 gate bars above the diffusion, one
    bar per gate net. Dummy gates go to a bar of the body net."""
    drawn = mos.draw(layout, kind, width, length, len(gates), contacts=slots, gate=None, tap=True, straps=True,
                     well=False, name=name)
    cell = drawn.cell
    shapes = {key: cell.shapes(layout.layer(*number)) for key, number in LAYERS.items()}
    top = drawn.diff.top
    licon, mcon, via = rule_nm("licon.1"), rule_nm("ct.1"), rule_nm("via.1a")

    # Tap strip under the whole row, joining the two side taps in li1, so no finger lies beyond LU.2 or LU.3 of
    # a tap however long the row is
    sides = [box for box in cell.shapes(layout.layer(*LAYERS["tap"])).each() if box.is_box()]
    low, high = min(box.bbox().left for box in sides), max(box.bbox().right for box in sides)
    strip = db.Box(low, -mos.TAP_GAP - mos.TAP_WIDTH, high, -mos.TAP_GAP)
    shapes["tap"].insert(strip)
    implant = "psdm" if kind == "nfet" else "nsdm"
    grow = rule_nm("nsd.5a")
    shapes[implant].insert(strip.enlarged(grow, grow))
    for side in sides:
        side = side.bbox()
        shapes[implant].insert(db.Box(side.left - grow, strip.bottom - grow, side.right + grow, side.top + grow))
    middle = strip.center().y
    for left, right in mos.cut_row(strip.left, strip.right, licon, rule_nm("licon.2"), rule_nm("licon.7")):
        shapes["licon"].insert(db.Box(left, middle - licon // 2, right, middle + licon // 2))
    shapes["li1"].insert(db.Box(strip.left, middle - licon // 2 - rule_nm("li.5"), strip.right,
                                middle + licon // 2 + rule_nm("li.5")))

    # N-well around the p-fingers and every tap
    if kind == "pfet":
        around = cell.bbox_per_layer(layout.layer(*LAYERS["diff"])) + cell.bbox_per_layer(layout.layer(*LAYERS["tap"]))
        shapes["nwell"].insert(around.enlarged(rule_nm("difftap.8"), rule_nm("difftap.8")))

    poly_side, poly_end = rule_nm("licon.8"), rule_nm("licon.8a")
    li_end = rule_nm("li.5") + 20
    strap = via + 2 * rule_nm("via.4a")
    pad_y = top + PAD_GAP

    # Bars above, in the order the gate nets first appear
    nets = [body if net is DUMMY else net for net in gates]
    order = list(dict.fromkeys(nets))
    first = pad_y + licon + rule_nm("m1.5") + BAR_SPACE
    left, right = drawn.diff.left - mos.BAR_END, drawn.diff.right + mos.BAR_END
    bars = {net: db.Box(left, first + index * (BAR + BAR_SPACE), right, first + index * (BAR + BAR_SPACE) + BAR)
            for index, net in enumerate(order)}
    for bar in bars.values():
        shapes["met2"].insert(bar)

    # Poly contact and met1 strap on every finger
    for finger, net in zip(drawn.gates, nets):
        middle = finger.center().x
        middle -= middle % 5
        reach = licon // 2 + poly_side
        shapes["poly"].insert(db.Box(finger.left, finger.top, finger.right, pad_y - poly_end))
        shapes["poly"].insert(db.Box(min(finger.left, middle - reach), pad_y - poly_end,
                                     max(finger.right, middle + reach), pad_y + licon + poly_end))
        cut = db.Box(middle - licon // 2, pad_y, middle + licon // 2, pad_y + licon)
        shapes["licon"].insert(cut)
        shapes["li1"].insert(cut.enlarged(0, li_end))
        shapes["mcon"].insert(db.Box(middle - mcon // 2, pad_y, middle + mcon // 2, pad_y + mcon))
        bar_middle = bars[net].center().y
        shapes["met1"].insert(db.Box(middle - strap // 2, pad_y - rule_nm("m1.5"), middle + strap // 2,
                                     bar_middle + via // 2 + rule_nm("via.5a")))
        shapes["via"].insert(db.Box(middle - via // 2, bar_middle - via // 2, middle + via // 2, bar_middle + via // 2))
    cuts = cell.shapes(layout.layer(*LAYERS["licon"])).each_touching(db.Box(left, pad_y, right, pad_y + licon))
    row = db.Box()
    for cut in cuts:
        row += cut.bbox()
    shapes["npc"].insert(row.enlarged(mos.NPC_GROW, mos.NPC_GROW))

    # Collect the terminal and body bars of the transistor with the gate bars
    pieces = {}
    for net, (metal, box) in drawn.pins.items():
        pieces.setdefault(body if net == "B" else net, []).append((metal, box))
    for net, bar in bars.items():
        pieces.setdefault(net, []).append(("met2", bar))
    return Row(drawn, nets, list(slots), pieces)


def risers(layout, cell, rows, order):
    """Join every net's bars across the rows on a met3 riser right of them, one riser per net in order.
    rows holds (row, trans) pairs. Returns the riser boxes {net: box}."""
    shapes = {key: cell.shapes(layout.layer(*number)) for key, number in LAYERS.items()}
    via, via2 = rule_nm("via.1a"), rule_nm("via2.1a")
    riser = via2 + 2 * rule_nm("via2.5")
    extent = db.Box()
    for row, trans in rows:
        extent += row.mos.cell.bbox().transformed(trans)
    start = extent.right + RISER_GAP
    start += -start % 5
    xs = {net: start + index * (riser + RISER_SPACE) + riser // 2 for index, net in enumerate(order)}
    end = xs[order[-1]] + via2 // 2 + rule_nm("via2.4a")

    spans = {}
    for row, trans in rows:
        for net, pieces in row.bars.items():
            x = xs[net]
            for metal, box in pieces:
                box = box.transformed(trans)
                middle = box.center().y
                if metal == "met2":
                    shapes["met2"].insert(db.Box(box.right, box.bottom, end, box.top))
                else:
                    # Lift the met1 body bar through a via and a met2 patch
                    reach = via // 2 + rule_nm("via.5a")
                    shapes["met1"].insert(db.Box(box.right, box.bottom, x + reach, box.top))
                    shapes["via"].insert(db.Box(x - via // 2, middle - via // 2, x + via // 2, middle + via // 2))
                    shapes["met2"].insert(db.Box(x - PATCH // 2, box.bottom, x + PATCH // 2, box.top))
                shapes["via2"].insert(db.Box(x - via2 // 2, middle - via2 // 2, x + via2 // 2, middle + via2 // 2))
                low, high = spans.get(net, (middle, middle))
                spans[net] = (min(low, middle), max(high, middle))
    boxes = {}
    for net in order:
        low, high = spans[net]
        reach = via2 // 2 + rule_nm("via2.5")
        box = db.Box(xs[net] - riser // 2, low - reach, xs[net] + riser // 2, high + reach)
        least = math.ceil(RULES["m3.6"] * 1e6 / box.width())
        if box.height() < least:
            grow = (least - box.height() + 1) // 2
            box = box.enlarged(0, grow + -grow % 5)
        shapes["met3"].insert(box)
        boxes[net] = box
    return boxes


def assemble(layout, name, kind, width, length, rows_of_groups, gate_nets, drain_nets, source_nets, body, order,
             ring=None, ring_width=0.41, labels=True):
    """Stack one row per group list, join the nets on risers, add a guard ring, and label the pins in met3.

    A ring of the body's own tap kind (p-tap around nfets, n-well around pfets) is tied to the body in met1;
    any other ring is left on its own supply."""
    if ring not in (None, "ptap", "nwell"):
        raise LayoutError(f"the ring must be None, 'ptap' or 'nwell', not {ring!r}")
    # Refuse a ring width that can't be drawn before any row is, on a stand-in box
    if ring is not None:
        guard_ring.check(db.Box(0, 0, 5, 5), ring, ring_width)

    top = layout.create_cell(name)
    placed, y = [], 0
    for index, groups in enumerate(rows_of_groups):
        gates, slots = sequence(groups, gate_nets, drain_nets, source_nets)
        row = draw_row(layout, f"{name}_row{index}", kind, width, length, gates, slots, body)
        extent = row.mos.cell.bbox()
        trans = db.Trans(0, y - extent.bottom)
        top.insert(db.CellInstArray(row.mos.cell.cell_index(), trans))
        placed.append((row, trans))
        y = extent.transformed(trans).top + ROW_SPACE
        y += -y % 5
    pins = {net: ("met3", box) for net, box in risers(layout, top, placed, order).items()}

    drawn_ring = None
    if ring is not None:
        extent = top.bbox()
        box = db.Box(extent.left - extent.left % 5, extent.bottom - extent.bottom % 5,
                     extent.right + -extent.right % 5, extent.top + -extent.top % 5)
        tied = (ring == "ptap") == (kind == "nfet")
        net = body if tied else guard_ring.KINDS[ring]
        drawn_ring = guard_ring.draw(layout, box, ring, ring_width, name=f"{name}_ring", net=net)
        top.insert(db.CellInstArray(drawn_ring.cell.cell_index(), db.Trans()))
        if tied:
            band = nm(ring_width)
            metal = top.shapes(layout.layer(*LAYERS["met1"]))
            for row, trans in placed:
                _, body_bar = row.mos.pins["B"]
                body_bar = body_bar.transformed(trans)
                metal.insert(db.Box(drawn_ring.tap.left + band // 2, body_bar.bottom, body_bar.left, body_bar.top))
        else:
            pins[net] = drawn_ring.pins[net]

    if labels:
        for net, (metal, box) in pins.items():
            middle = box.center()
            spot = db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)
            top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(spot)))
    return Matched(top, pins, [list(groups) for groups in rows_of_groups], [row for row, _ in placed], drawn_ring)
