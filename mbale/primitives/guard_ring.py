"""P-tap and n-well guard rings"""

import dataclasses

import klayout.db as db

from ..tech import LABELS, LAYERS, LayoutError, nm, rule_nm

KINDS = {"ptap": "VSS", "nwell": "VDD"}

# Clearance from the enclosed box to the ring, in nm. The ptap ring's psdm frame may face psdm inside the box,
# and the n-well ring's band may face another n-well there.
SPACE = {"ptap": rule_nm("nsd.2"), "nwell": rule_nm("nwell.2a")}


@dataclasses.dataclass
class Ring:
    """A drawn ring: its cell, pin boxes {net: (metal, box)}, and the inner and outer edges of all its shapes in nm.
    The tap, li1 and met1 share one band, whose outer edge is tap."""

    cell: db.Cell
    kind: str
    width: float
    net: str
    pins: dict
    inner: db.Box
    outer: db.Box
    tap: db.Box


def least_width():
    """Least tap band in nm: a licon with licon.7 across the band, an implant frame of nsd.1, and met1 around mcon."""
    return max(rule_nm("licon.1") + 2 * rule_nm("licon.7"),
               rule_nm("nsd.1") - 2 * rule_nm("nsd.5a"),
               rule_nm("ct.1") + 2 * rule_nm("m1.4"),
               rule_nm("li.1"),
               rule_nm("m1.1"),
               rule_nm("difftap.1"))


def microns(value):
    """nm as an exact um figure for a cell name, 1500 as 1p5 and -250 as m0p25."""
    text = f"{abs(value) / 1000:.3f}".rstrip("0").rstrip(".")
    return ("m" if value < 0 else "") + text.replace(".", "p")


def name_of(kind, box, width, net=None):
    """Cell name from the parameters, with the offset only when the box is not at the origin and the net only
    when it is labelled."""
    box = as_box(box)
    name = f"{kind}_ring_{microns(box.width())}x{microns(box.height())}"
    if box.left or box.bottom:
        name += f"_at_{microns(box.left)}_{microns(box.bottom)}"
    name += f"_w{microns(nm(width, 'ring width'))}"
    if net is not None:
        name += f"_{net}"
    return name


def as_box(box):
    """The box in nm, from a klayout.db.Box or (left, bottom, right, top)."""
    if isinstance(box, db.Box):
        if box.empty():
            raise LayoutError("the box to enclose is empty")
        return db.Box(box)
    if isinstance(box, (tuple, list)) and len(box) == 4 and all(isinstance(value, int) and not isinstance(value, bool)
                                                                 for value in box):
        left, bottom, right, top = box
        if right < left or top < bottom:
            raise LayoutError(f"the box {tuple(box)} is inverted")
        return db.Box(left, bottom, right, top)
    raise LayoutError(f"the box to enclose must be a klayout.db.Box in nm, not {box!r}")


def check(box, kind, width):
    """Refuse a ring that can't be drawn legally, before anything is drawn. Returns the box and width in nm."""
    if kind not in KINDS:
        raise LayoutError(f"no guard ring kind {kind!r}, only {', '.join(KINDS)}")
    box = as_box(box)
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"the box {box} encloses no area")
    for value in (box.left, box.bottom, box.right, box.top):
        if value % 5:
            raise LayoutError(f"the box {box} is off the 5 nm grid")
    band = nm(width, "ring width")
    if band < least_width():
        raise LayoutError(f"a ring width of {width} um is below the least of {least_width() / 1000:g} um, "
                          "a licon with licon.7 across the tap and the implant and metal around it")
    return box, band


def cut_row(low, high, size, space, inset):
    """Centred (low, high) spans of cuts between low and high, each inset nm clear of both ends; none if none fit."""
    pitch = size + space
    room = high - low - 2 * inset - size
    if room < 0:
        return []
    count = room // pitch + 1
    slack = high - low - (count - 1) * pitch - size
    first = low + slack // 2
    first -= first % 5
    return [(first + index * pitch, first + index * pitch + size) for index in range(count)]


def ring_cuts(tap, band, size, space):
    """Cut boxes along the centre of the band. The top and bottom rows run through the corners, and the side rows
    stop space nm short of them in y, so no two cuts of adjacent sides come closer than space."""
    across = (band - size) // 2
    across -= across % 5
    cuts = []
    for bottom in (tap.bottom + across, tap.top - across - size):
        for low, high in cut_row(tap.left, tap.right, size, space, across):
            cuts.append(db.Box(low, bottom, high, bottom + size))
    for left in (tap.left + across, tap.right - across - size):
        for low, high in cut_row(tap.bottom + across + size, tap.top - across - size, size, space, space):
            cuts.append(db.Box(left, low, left + size, high))
    return cuts


def frame(outside, inside):
    """A frame polygon between two boxes."""
    return (db.Region(outside) - db.Region(inside)).merged()


def draw(layout, box, kind, width=0.41, name=None, labels=False, net=None):
    """A guard ring of width um tap around box (nm), kept clear of it by SPACE.

    kind "ptap" draws a p-tap ring for VSS, and "nwell" an n-tap ring in an n-well band for VDD, with the inside of
    the box left as substrate. Both carry licons, li1, mcons and met1 over the whole tap band, and the one pin is
    the bottom side of the met1. A call with a derived name reuses a cell of that name already in the layout."""
    box, band = check(box, kind, width)
    net = KINDS[kind] if net is None else net
    if not isinstance(net, str) or not net:
        raise LayoutError(f"the ring's net must be a name, not {net!r}")

    # Ring edges
    implant = rule_nm("nsd.5a")
    if kind == "ptap":
        well = 0
        reach = implant
    else:
        well = max(rule_nm("difftap.10"), (rule_nm("nwell.1") - band + 1) // 2)
        well += -well % 5
        reach = well
    inner = box.enlarged(SPACE[kind], SPACE[kind])
    tap = inner.enlarged(reach, reach)
    tap_inside = tap
    tap = tap.enlarged(band, band)
    outer = tap.enlarged(reach, reach)
    pin = db.Box(tap.left, tap.bottom, tap.right, tap.bottom + band)
    pins = {net: ("met1", pin)}

    # Reuse an equal ring, and refuse a foreign cell that holds the derived name
    if name is None:
        name = name_of(kind, box, width, net if labels else None)
        if layout.has_cell(name):
            cell = layout.cell(name)
            if cell.bbox() != outer or cell.bbox_per_layer(layout.layer(*LAYERS["met1"])) != tap:
                raise LayoutError(f"the layout holds a cell {name} that is not this ring")
            return Ring(cell, kind, width, net, pins, inner, outer, tap)
    cell = layout.create_cell(name)

    def layer(key):
        return cell.shapes(layout.layer(*LAYERS[key]))

    # Tap, implant and well
    layer("tap").insert(frame(tap, tap_inside))
    sort = "psdm" if kind == "ptap" else "nsdm"
    layer(sort).insert(frame(tap.enlarged(implant, implant), tap_inside.enlarged(-implant, -implant)))
    if kind == "nwell":
        layer("nwell").insert(frame(outer, inner))

    # Contacts and metal over the whole band
    for cut in ring_cuts(tap, band, rule_nm("licon.1"), rule_nm("licon.2")):
        layer("licon").insert(cut)
    layer("li1").insert(frame(tap, tap_inside))
    for cut in ring_cuts(tap, band, rule_nm("ct.1"), rule_nm("ct.2")):
        layer("mcon").insert(cut)
    layer("met1").insert(frame(tap, tap_inside))

    # Label on the 5 nm grid, which a band of an odd number of 5 nm steps has no centre on
    if labels:
        middle = pin.center()
        spot = db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)
        cell.shapes(layout.layer(*LABELS["met1"])).insert(db.Text(net, db.Trans(spot)))
    return Ring(cell, kind, width, net, pins, inner, outer, tap)
