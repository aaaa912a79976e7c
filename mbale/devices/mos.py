"""MOS transistors nfet_01v8 and pfet_01v8"""

import dataclasses

import klayout.db as db

from ..tech import LABELS, LAYERS, LayoutError, at_least, nm, rule_nm

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Spacings in nm beyond the kit's minimum
CONTACT_GATE = 80     # diffusion licon to gate, licon.11 asks 55
TAP_GAP = 300         # diffusion to body tap, difftap.3 asks 270
TAP_WIDTH = 410       # a licon with licon.7 on both sides
GATE_CONTACT = 250    # diffusion to the gate licon row, licon.9 asks 235 for p-diffusion
NPC_GROW = 100        # npc around poly licons, as Magic grows it
STRAP = 290           # height of a terminal bar
STRAP_SPACE = 230
STRAP_GAP = 230       # from the diffusion's edge to the first bar
BAR_END = 100         # met2 bar beyond the diffusion, for m2.5 at the end columns
CUT_INSET = 60        # mcons of a column inside its li1, so the met1 strap keeps m1.2 to the gate pad


@dataclasses.dataclass
class Mos:
    """A drawn transistor: its cell, pin boxes {terminal: (metal, box)}, the diffusion, the poly fingers, and the
    centre x and net of every source or drain slot, all in nm."""

    cell: db.Cell
    kind: str
    width: float
    length: float
    fingers: int
    pins: dict
    diff: db.Box
    gates: list
    slots: list

    @property
    def total_width(self):
        return round(self.width * self.fingers, 3)


def name_of(kind, width, length, fingers, contacts=None):
    """Cell name from the sizes and any own slot nets, so equal devices share a name."""
    def text(value):
        return f"{value:g}".replace(".", "p")
    name = f"{kind}_w{text(width)}_l{text(length)}_f{fingers}"
    if contacts is not None:
        name += "_" + "_".join(net or "x" for net in contacts)
    return name


def check(kind, width, length, fingers):
    """Refuse a device the kit can't build, before anything is drawn."""
    if kind not in MODELS:
        raise LayoutError(f"no MOS kind {kind!r}, only {', '.join(MODELS)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"the finger count must be a whole number of 1 or more, not {fingers!r}")
    nm(width, "finger width")
    nm(length, "gate length")
    at_least(width, "difftap.2", "finger width")
    at_least(length, "poly.1a", "gate length")


def cut_row(low, high, size, space, inset):
    """Centred (low, high) spans of cuts between low and high, each inset nm clear of both ends."""
    pitch = size + space
    count = (high - low - 2 * inset - size) // pitch + 1
    if count < 1:
        raise LayoutError(f"no {size} nm cut fits in {high - low} nm with {inset} nm inset")
    first = low + (high - low - (count - 1) * pitch - size) // 2
    first -= first % 5
    return [(first + index * pitch, first + index * pitch + size) for index in range(count)]


def slot_layout(length, fingers, contacts, inner):
    """x spans of the slots and the fingers, from 0. Contacted inner slots hold a licon clear of both gates."""
    licon = rule_nm("licon.1")
    reach = max(CONTACT_GATE + licon // 2, inner // 2)
    end = reach + licon // 2 + rule_nm("licon.5c")
    contacted = 2 * CONTACT_GATE + licon
    gate = nm(length)
    slots, gates, x = [], [], 0
    for index, net in enumerate(contacts):
        if index in (0, fingers):
            size = end
        else:
            size = max(inner, contacted) if net is not None else max(inner, rule_nm("poly.2"))
        slots.append((x, x + size))
        x += size
        if index < fingers:
            gates.append((x, x + gate))
            x += gate
    return slots, gates


def draw(layout, kind="nfet", width=1.0, length=0.15, fingers=1, contacts=None, gate="top", tap=True,
         straps=True, well=True, inner=0, labels=False, name=None):
    """One transistor of fingers x width um at length um, along x with vertical gates.

    contacts names the net of every slot from left to right (None leaves a series node uncontacted); the default
    alternates S and D. gate="top" joins the fingers in a contacted poly bar above the diffusion, and None leaves
    bare endcaps for the caller to join. straps=True runs every slot up a met1 strap over its
    contacts to a met2 bar below the diffusion, one bar per net in the order of contacts, and tap=True adds a contacted body tap on both sides joined by a met1 bar B."""
    check(kind, width, length, fingers)
    name = name or name_of(kind, width, length, fingers, contacts)
    if contacts is None:
        contacts = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    if len(contacts) != fingers + 1:
        raise LayoutError(f"{fingers} fingers have {fingers + 1} slots, and {len(contacts)} nets were given")
    if contacts[0] is None or contacts[-1] is None:
        raise LayoutError("the two end slots must be contacted")
    if gate not in ("top", None):
        raise LayoutError(f"gate must be 'top' or None, not {gate!r}")

    cell = layout.create_cell(name)
    shapes = {layer: cell.shapes(layout.layer(*number)) for layer, number in LAYERS.items()}
    finger_width = nm(width)
    slots, gates = slot_layout(length, fingers, contacts, inner)
    diff = db.Box(0, 0, slots[-1][1], finger_width)
    implant, body_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    enclosure = rule_nm("nsd.5a")

    # Diffusion, implant and gates
    shapes["diff"].insert(diff)
    shapes[implant].insert(diff.enlarged(enclosure, enclosure))
    endcap = rule_nm("poly.8")
    finger_boxes = [db.Box(low, -endcap, high, finger_width + endcap) for low, high in gates]
    for box in finger_boxes:
        shapes["poly"].insert(box)

    # Source and drain contacts
    licon, licon_space = rule_nm("licon.1"), rule_nm("licon.2")
    enclosure_y = rule_nm("licon.5c")
    li_reach = rule_nm("li.5")
    columns, slot_list = {}, []
    for (low, high), net in zip(slots, contacts):
        if net is None:
            slot_list.append(((low + high) // 2, net))
            continue
        middle = (low + high) // 2
        middle -= middle % 5
        reach = max(CONTACT_GATE + licon // 2, inner // 2)
        if low == 0:
            middle = high - reach
        elif high == diff.right:
            middle = low + reach
        rows = cut_row(0, finger_width, licon, licon_space, enclosure_y)
        for bottom, top in rows:
            shapes["licon"].insert(db.Box(middle - licon // 2, bottom, middle + licon // 2, top))
        column = db.Box(middle - licon // 2, rows[0][0] - li_reach, middle + licon // 2, rows[-1][1] + li_reach)
        shapes["li1"].insert(column)
        columns.setdefault(net, []).append(column)
        slot_list.append((middle, net))

    pins = {}

    # Gate bar with its poly contacts
    if gate == "top":
        row_bottom = finger_width + GATE_CONTACT
        poly_reach = rule_nm("licon.8a")
        bar_left, bar_right = finger_boxes[0].left, finger_boxes[-1].right
        least = licon + 2 * rule_nm("licon.8")
        if bar_right - bar_left < least:
            middle = (bar_left + bar_right) // 2
            bar_left, bar_right = middle - least // 2, middle + least // 2
        bar = db.Box(bar_left, row_bottom - poly_reach, bar_right, row_bottom + licon + poly_reach)
        shapes["poly"].insert(bar)
        for box in finger_boxes:
            shapes["poly"].insert(db.Box(box.left, box.top, box.right, bar.bottom))
        cuts = [db.Box(low, row_bottom, high, row_bottom + licon)
                for low, high in cut_row(bar.left, bar.right, licon, licon_space, rule_nm("licon.8"))]
        for cut in cuts:
            shapes["licon"].insert(cut)
        row = db.Box(cuts[0].left, cuts[0].bottom, cuts[-1].right, cuts[0].top)
        shapes["npc"].insert(row.enlarged(NPC_GROW, NPC_GROW))
        pad = row.enlarged(li_reach + 20, 0)
        shapes["li1"].insert(pad)
        mcon = rule_nm("ct.1")
        for low, high in cut_row(pad.left, pad.right, mcon, rule_nm("ct.2"), rule_nm("m1.4")):
            shapes["mcon"].insert(db.Box(low, row.bottom, high, row.top))
        metal = db.Box(pad.left, row.bottom - rule_nm("m1.5"), pad.right, row.top + rule_nm("m1.5"))
        shapes["met1"].insert(metal)
        pins["G"] = ("met1", metal)

    # Terminal bars below the diffusion, one per net, each column reaching its own bar on a met1 strap
    mcon = rule_nm("ct.1")
    via, via_end = rule_nm("via.1a"), rule_nm("via.5a")
    strap_width = via + 2 * rule_nm("via.4a")
    bar_top = -STRAP_GAP
    nets = [net for net in dict.fromkeys(contacts) if net is not None]
    if straps:
        for net in nets:
            bar = db.Box(diff.left - BAR_END, bar_top - STRAP, diff.right + BAR_END, bar_top)
            shapes["met2"].insert(bar)
            middle_y = bar.center().y
            for column in columns[net]:
                x = column.center().x
                cuts = cut_row(column.bottom, column.top, mcon, rule_nm("ct.2"), CUT_INSET)
                for low, high in cuts:
                    shapes["mcon"].insert(db.Box(column.left, low, column.right, high))
                shapes["met1"].insert(db.Box(x - strap_width // 2, middle_y - via // 2 - via_end,
                                             x + strap_width // 2, cuts[-1][1] + rule_nm("m1.5")))
                shapes["via"].insert(db.Box(x - via // 2, middle_y - via // 2, x + via // 2, middle_y + via // 2))
            pins[net] = ("met2", bar)
            bar_top -= STRAP + STRAP_SPACE

    # Body taps on both sides, joined by a bar below the terminal bars
    if tap:
        tap_boxes = [db.Box(-TAP_GAP - TAP_WIDTH, 0, -TAP_GAP, finger_width),
                     db.Box(diff.right + TAP_GAP, 0, diff.right + TAP_GAP + TAP_WIDTH, finger_width)]
        body = db.Box(tap_boxes[0].left, bar_top - STRAP, tap_boxes[1].right, bar_top)
        shapes["met1"].insert(body)
        middle_y = body.center().y
        for box in tap_boxes:
            shapes["tap"].insert(box)
            shapes[body_implant].insert(box.enlarged(enclosure, enclosure))
            middle = box.center().x
            rows = cut_row(0, finger_width, licon, licon_space, enclosure_y)
            for bottom, top in rows:
                shapes["licon"].insert(db.Box(middle - licon // 2, bottom, middle + licon // 2, top))
            shapes["li1"].insert(db.Box(middle - licon // 2, middle_y - mcon // 2 - li_reach, middle + licon // 2,
                                        rows[-1][1] + li_reach))
            shapes["mcon"].insert(db.Box(middle - mcon // 2, middle_y - mcon // 2, middle + mcon // 2, middle_y + mcon // 2))
        pins["B"] = ("met1", body)

    # N-well around a p-device and its taps
    if kind == "pfet" and well:
        around = cell.bbox_per_layer(layout.layer(*LAYERS["diff"])) + cell.bbox_per_layer(layout.layer(*LAYERS["tap"]))
        well_box = around.enlarged(rule_nm("difftap.8"), rule_nm("difftap.8"))
        grow = max(0, rule_nm("nwell.1") - well_box.height()) // 2
        shapes["nwell"].insert(well_box.enlarged(0, grow + grow % 5))

    if labels:
        for net, (metal, box) in pins.items():
            cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(box.center())))
    return Mos(cell, kind, width, length, fingers, pins, diff, finger_boxes, slot_list)
