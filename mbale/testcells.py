"""Primitive test cells"""

import sys
from pathlib import Path

# MOS sizes: kind, width per finger (um), gate length (um), fingers
MOS_SIZES = [
    ("nfet", 0.42, 0.15, 1),
    ("nfet", 1.0, 0.15, 2),
    ("nfet", 2.5, 0.15, 4),
    ("nfet", 2.0, 0.5, 3),
    ("pfet", 0.42, 0.15, 1),
    ("pfet", 1.0, 0.15, 4),
    ("pfet", 2.0, 0.5, 3),
    ("pfet", 0.84, 1.0, 2),
]

# Ring sizes: kind, enclosed box width and height (um), ring width (um), and the MOS size centred in the box. LVS
# refuses a schematic with no device, so every ring holds one. Inside a ptap ring the device has no taps of its
# own and the ring ties its body to VSS, and inside an n-well ring it keeps its taps on B.
RING_SIZES = [
    ("ptap", 1.02, 2.0, 0.41, ("nfet", 0.42, 0.15, 1)),
    ("ptap", 5.0, 3.0, 0.41, ("nfet", 1.0, 0.15, 2)),
    ("ptap", 2.345, 7.155, 0.555, ("nfet", 1.0, 0.15, 2)),
    ("ptap", 10.0, 10.0, 1.0, ("nfet", 2.0, 0.5, 3)),
    ("nwell", 2.44, 2.52, 0.41, ("nfet", 0.42, 0.15, 1)),
    ("nwell", 4.0, 6.0, 0.415, ("nfet", 0.42, 0.15, 1)),
    ("nwell", 7.155, 3.345, 0.555, ("nfet", 0.42, 0.15, 1)),
    ("nwell", 12.0, 8.0, 1.0, ("nfet", 2.0, 0.5, 3)),
]

# Pair sizes: kind, width per finger (um), gate length (um), fingers per device, pattern, shared source, ring
PAIR_SIZES = [
    ("nfet", 0.42, 0.15, 2, "ABAB", True, None),
    ("nfet", 1.0, 0.15, 4, "ABAB", True, None),
    ("nfet", 2.0, 0.5, 2, "ABAB", False, None),
    ("nfet", 1.0, 0.15, 2, "ABAB", True, "ptap"),
    ("nfet", 0.65, 0.155, 2, "ABAB", True, None),
    ("pfet", 0.42, 0.15, 2, "ABAB", True, None),
    ("pfet", 1.0, 0.15, 4, "ABAB", True, None),
    ("pfet", 2.0, 0.5, 2, "ABAB", False, "nwell"),
    ("nfet", 0.42, 0.15, 4, "ABBA", True, None),
    ("nfet", 1.0, 0.15, 8, "ABBA", True, None),
    ("nfet", 2.0, 0.5, 4, "ABBA", False, "ptap"),
    ("pfet", 0.42, 0.15, 4, "ABBA", True, None),
    ("pfet", 1.0, 0.15, 8, "ABBA", True, "nwell"),
    ("pfet", 2.0, 1.0, 4, "ABBA", False, None),
    ("pfet", 0.42, 0.505, 4, "ABBA", True, None),
]

# Mirror sizes: kind, width per finger (um), gate length (um), ratio, reference units of two fingers, ring
MIRROR_SIZES = [
    ("nfet", 0.42, 0.15, 1, 2, None),
    ("nfet", 1.0, 0.5, 1, 2, None),
    ("nfet", 2.0, 1.0, 1, 2, "ptap"),
    ("pfet", 0.42, 0.15, 1, 2, None),
    ("pfet", 1.0, 0.5, 1, 2, "nwell"),
    ("pfet", 2.0, 1.0, 1, 2, None),
    ("nfet", 0.42, 0.15, 2, 1, None),
    ("nfet", 1.0, 0.5, 2, 1, "ptap"),
    ("nfet", 2.0, 1.0, 2, 2, None),
    ("pfet", 0.42, 0.15, 2, 1, None),
    ("pfet", 1.0, 0.5, 2, 1, None),
    ("pfet", 2.0, 1.0, 2, 2, "nwell"),
    ("nfet", 0.42, 0.15, 4, 1, None),
    ("nfet", 1.0, 0.5, 4, 1, None),
    ("nfet", 2.0, 1.0, 4, 2, "ptap"),
    ("pfet", 0.42, 0.15, 4, 1, None),
    ("pfet", 1.0, 0.5, 4, 1, "nwell"),
    ("pfet", 2.0, 1.0, 4, 2, None),
]

# Capacitor array sizes: units, rows, columns, capm side of a half-unit (um); 6 um is the least side
CAP_SIZES = [
    (4, 2, 4, 6.0),
    (4, 2, 4, 9.0),
    (4, 2, 4, 15.0),
    (8, 4, 4, 6.0),
    (8, 4, 4, 9.0),
    (8, 4, 4, 15.0),
]

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
NETS = {"ptap": "VSS", "nwell": "VDD"}
BODIES = {"ptap": "VSS", "nwell": "B"}


def text(value):
    return f"{value:g}".replace(".", "p")


def mos_name(kind, width, length, fingers):
    return f"{kind}_w{text(width)}_l{text(length)}_f{fingers}"


def ring_name(kind, box_width, box_height, width, device):
    return f"{kind}_ring_{text(box_width)}x{text(box_height)}_w{text(width)}_{device[0]}"


def pair_name(kind, width, length, fingers, pattern, shared, ring):
    name = f"pair_{kind}_{pattern.lower()}_w{text(width)}_l{text(length)}_f{fingers}"
    return name + ("" if shared else "_sep") + (f"_{ring}" if ring else "")


def mirror_name(kind, width, length, ratio, units, ring):
    name = f"mirror_{kind}_1to{ratio}_u{units}_w{text(width)}_l{text(length)}"
    return name + (f"_{ring}" if ring else "")


def cap_name(units, rows, columns, side):
    return f"cap_array_u{units}_{rows}x{columns}_s{text(side)}"


def ports(family, kind, size=None):
    """Port names of a test cell in schematic order. A pair without a shared source has SA and SB."""
    if family == "mos":
        return ["D", "G", "S", "B"]
    if family == "pair":
        return ["DA", "DB", "GA", "GB"] + (["S"] if size[5] else ["SA", "SB"]) + ["B"]
    if family == "mirror":
        return ["D0", "D1", "S", "B"]
    if family == "cap":
        return ["VTOP"] + [f"BOT{unit}" for unit in range(size[0])] + ["VSS"]
    return ["D", "G", "S"] + (["B"] if BODIES[kind] == "B" else []) + [NETS[kind]]


def cells():
    """{cell name: ("mos", size) or ("ring", size)} of every test cell, in table order."""
    table = {}
    for family, sizes, name_from in (("mos", MOS_SIZES, mos_name), ("ring", RING_SIZES, ring_name),
                                     ("pair", PAIR_SIZES, pair_name), ("mirror", MIRROR_SIZES, mirror_name),
                                     ("cap", CAP_SIZES, cap_name)):
        for size in sizes:
            name = name_from(*size)
            if name in table:
                raise ValueError(f"two test cells are named {name}")
            table[name] = (family, size)
    return table


def centroid_cells():
    """(cell, family, expectation) of every pair and mirror, for the centroid check. An ABAB pair is only
    interdigitated; ABBA pairs and mirrors must share their centroid."""
    listed = []
    for name, (family, size) in cells().items():
        if family == "pair":
            listed.append((name, family, "interdigitated" if size[4] == "ABAB" else "common"))
        elif family == "mirror":
            listed.append((name, family, "common"))
    return listed


def cap_cells():
    """(cell, units) of every capacitor array test cell, for the matching check."""
    return [(name, size[0]) for name, (family, size) in cells().items() if family == "cap"]


def ring_cell(layout, name, kind, box_width, box_height, width, device):
    """A top cell holding the ring and its device centred in the box, with every pin labelled on met1.
    Returns the cell and its pins {net: (metal, box)}."""
    import klayout.db as db

    from .devices import mos
    from .primitives import guard_ring
    from .tech import LABELS, LayoutError, nm

    box = db.Box(0, 0, nm(box_width, "box width"), nm(box_height, "box height"))
    ring = guard_ring.draw(layout, box, kind, width, net=NETS[kind])
    inner = mos.draw(layout, *device, tap=BODIES[kind] == "B")

    # Centre the device on the box
    extent = inner.cell.bbox()
    shift_x = box.center().x - extent.center().x
    shift_y = box.center().y - extent.center().y
    move = db.Trans(shift_x - shift_x % 5, shift_y - shift_y % 5)
    if not extent.transformed(move).inside(box):
        raise LayoutError(f"{mos.name_of(*device)} of {extent.width()} x {extent.height()} nm does not fit in {name}")

    top = layout.create_cell(name)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(inner.cell.cell_index(), move))
    pins = {net: (metal, pin.transformed(move)) for net, (metal, pin) in inner.pins.items()}
    pins.update(ring.pins)

    # Label every pin on the 5 nm grid
    for net, (metal, pin) in pins.items():
        middle = pin.center()
        spot = db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)
        top.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(spot)))
    return top, pins


def build(folder):
    """Draw every test cell into folder/{cell}.gds with its pins labelled on met1 in the top cell."""
    import klayout.db as db

    from .devices import mos
    from .primitives import cap_array, mirror, pair

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, (family, size) in cells().items():
        layout = db.Layout()
        layout.dbu = 0.001
        if family == "mos":
            drawn = mos.draw(layout, *size, labels=True, name=name)
            cell, pins = drawn.cell, drawn.pins
        elif family == "pair":
            kind, width, length, fingers, pattern, shared, ring = size
            drawn = pair.draw(layout, kind, width, length, fingers, pattern, shared, ring, name=name)
            cell, pins = drawn.cell, drawn.pins
        elif family == "mirror":
            kind, width, length, ratio, units, ring = size
            drawn = mirror.draw(layout, kind, width, length, ratio, units, ring, name=name)
            cell, pins = drawn.cell, drawn.pins
        elif family == "cap":
            units, rows, columns, side = size
            drawn = cap_array.draw(layout, name, units, rows, columns, side)
            cell, pins = drawn.cell, drawn.pins
        else:
            cell, pins = ring_cell(layout, name, *size)
        path = folder / f"{name}.gds"
        layout.write(str(path))
        extent = cell.dbbox()
        print(f"wrote {path}: {extent.width():.3f} x {extent.height():.3f} um, pins {' '.join(pins)}")
        paths.append(path)
    return paths


def main(argv):
    build(argv[0] if argv else "build/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
