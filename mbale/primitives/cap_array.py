"""Common-centroid MIM capacitor array"""

import dataclasses

import klayout.db as db

from ..devices import mim
from ..tech import LABELS, LAYERS, LayoutError, nm, rule_nm

# Fixed spacings in nm
MARGIN = 200          # met3 plate beyond capm on the three quiet sides
EXTENSION = 500       # met3 plate beyond capm on the channel side, for the via2 or via3 column
TRACK = 300           # met2 route width
TRACK_SPACE = 300
CHANNEL_MARGIN = 500  # from a plate edge to the nearest track or VTOP exit
LANDING = 500         # met2 landing of a track on its joining bar
BAR = 800             # met3 joining bar below the array
BAR_SPACE = 600
JOIN_GAP = 2000       # from the array's lowest plate to the first bar
STRAP = 6000          # met5 over the middle of every capm
TOP_BAR = 3200
TOP_GAP = 2000
RING_BAND = 2000      # met4 band that ties the dummies


@dataclasses.dataclass
class Array:
    """The drawn array: its cell, pin boxes {net: (metal, box)}, the grid places and capm boxes of each unit's
    halves, and the capm boxes of the dummies."""

    cell: db.Cell
    pins: dict
    places: dict
    halves: dict
    dummies: list
    unit_farads: float = 0.0


def centre(box):
    """The box's centre, moved down and left onto the 5 nm grid."""
    middle = box.center()
    return db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)


def placement(units, rows, columns):
    """{unit: [(row, column), (row, column)]}, the two halves point-symmetric about the core's centre."""
    for value, what in ((units, "unit count"), (rows, "row count"), (columns, "column count")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise LayoutError(f"the {what} must be a positive whole number, not {value!r}")
    if columns % 2:
        raise LayoutError(f"{columns} columns have no axis between two columns, so the halves can't mirror about it")
    if rows * columns != 2 * units:
        raise LayoutError(f"{units} units need {2 * units} half-units, and a {columns} x {rows} core holds {rows * columns}")
    places, unit = {}, 0
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) < twin:
                places[unit] = [(row, column), twin]
                unit += 1
    return places


def cut_pair(middle, size, space):
    """Two cuts of size nm, space nm apart, centred on middle, as (low, high) spans."""
    return [(middle - space // 2 - size, middle - space // 2), (middle + space // 2, middle + space // 2 + size)]


def via4_group():
    """Width in nm of the 2 x 2 via4 group at the centre of every capm."""
    return 2 * rule_nm("via4.1") + rule_nm("via4.2")


def least_side():
    """Least capm side in nm: the via4 group inside via4.4 and the met5 strap inside the capm."""
    return max(via4_group() + 2 * rule_nm("via4.4"), STRAP)


def check(side, row_gap):
    """Refuse a side or row gap that the array can't draw legally."""
    size = nm(side, "capm side")
    group = via4_group()
    if size < group + 2 * rule_nm("via4.4"):
        raise LayoutError(f"a capm side of {side} um holds no via4 group of {group / 1000:g} um inside via4.4")
    if size < STRAP:
        raise LayoutError(f"a capm side of {side} um is narrower than the {STRAP / 1000:g} um met5 strap, "
                          "which would then lie over the bottom plate")
    gap = nm(row_gap, "row gap")
    if gap + MARGIN < rule_nm("capm.11"):
        raise LayoutError(f"a row gap of {row_gap} um puts a plate within capm.11 of the next capm")
    if gap + 2 * MARGIN < rule_nm("m5.2"):
        raise LayoutError(f"a row gap of {row_gap} um puts the met5 of two rows within m5.2")
    return size, gap


def draw(layout, name, units, rows, columns, side, row_gap=1.3, via_pitch=2.0, ring=True, unit_name="BOT",
         labels=True):
    """A core of columns x rows half-units of side x side um capm, ringed by dummies of the same geometry.

    Above its capm every half-unit, active or dummy, has the same met4, via4 and met5. VTOP leaves the core
    through the channels of the top row, so no VTOP metal lies over a dummy."""
    places = placement(units, rows, columns)
    size, gap = check(side, row_gap)

    # One half-unit, mirrored for the right half
    half_left = mim.draw(layout, f"{name}_half", side, side, (EXTENSION / 1000, MARGIN / 1000, MARGIN / 1000, MARGIN / 1000), via_pitch)
    plate_width, plate_height = half_left.plate.width(), half_left.plate.height()
    metal5_width, metal5_space = rule_nm("m5.1"), rule_nm("m5.2")

    # Channel for the tracks, or for a VTOP exit kept m5.2 clear of the dummies on both sides
    exit_inner = metal5_space
    exit_outer = exit_inner + metal5_width
    channel = max(2 * CHANNEL_MARGIN + rows * TRACK + (rows - 1) * TRACK_SPACE,
                  exit_outer - EXTENSION + CHANNEL_MARGIN,
                  exit_outer - EXTENSION - MARGIN + metal5_space - (size - STRAP) // 2)
    pitch_x, pitch_y = plate_width + channel, plate_height + gap
    ringed = 1 if ring else 0
    grid_columns, grid_rows = columns + 2 * ringed, rows + 2 * ringed
    half = grid_columns // 2

    cell = layout.create_cell(name)
    shapes = {layer: cell.shapes(layout.layer(*number)) for layer, number in LAYERS.items()}

    def capm_box(grid_row, grid_column):
        """The capm of one slot. Left-half cells face their channel on the left, right-half ones on the right."""
        slot_x = grid_column * pitch_x + (gap if grid_column >= half else 0)
        left = slot_x + channel + EXTENSION if grid_column < half else slot_x + MARGIN
        bottom = grid_row * pitch_y + MARGIN
        return db.Box(left, bottom, left + size, bottom + size)

    def channel_side(box, grid_column, inset):
        """x of a point inset nm from capm towards the channel."""
        return box.left - inset if grid_column < half else box.right + inset

    def span(box, grid_column, near, far, bottom, top):
        """The box from near to far nm outside the capm on the channel side."""
        one, other = channel_side(box, grid_column, near), channel_side(box, grid_column, far)
        return db.Box(min(one, other), bottom, max(one, other), top)

    def track_x(box, grid_column, track):
        """Centre of one track in the channel of this column, track 0 nearest the plate."""
        offset = EXTENSION + CHANNEL_MARGIN + track * (TRACK + TRACK_SPACE) + TRACK // 2
        return channel_side(box, grid_column, offset)

    def place(grid_row, grid_column):
        """The half-unit with its via4 group and met5, the same for every slot."""
        box = capm_box(grid_row, grid_column)
        if grid_column < half:
            trans = db.Trans(box.left, box.bottom)
        else:
            trans = db.Trans(db.Trans.M90, box.right, box.bottom)
        cell.insert(db.CellInstArray(half_left.cell.cell_index(), trans))

        middle = centre(box)
        for low_x, high_x in cut_pair(middle.x, rule_nm("via4.1"), rule_nm("via4.2")):
            for low_y, high_y in cut_pair(middle.y, rule_nm("via4.1"), rule_nm("via4.2")):
                shapes["via4"].insert(db.Box(low_x, low_y, high_x, high_y))
        shapes["met5"].insert(db.Box(middle.x - STRAP // 2, box.bottom, middle.x + STRAP // 2, box.top))
        stub_end = middle.x - STRAP // 2 if grid_column < half else middle.x + STRAP // 2
        shapes["met5"].insert(db.Box(min(stub_end, channel_side(box, grid_column, 0)), box.top - metal5_width,
                                     max(stub_end, channel_side(box, grid_column, 0)), box.top))
        return box

    # Active halves with their bottom-plate tabs
    active = {(row + ringed, column + ringed): unit for unit, pair in places.items() for row, column in pair}
    via2, via2_space = rule_nm("via2.1a"), rule_nm("via2.2")
    cut_inset = rule_nm("capm.8")
    tab_reach = (via2_space + 2 * via2) // 2 + rule_nm("via2.4a")
    routes, halves = {}, {}
    for (grid_row, grid_column), unit in sorted(active.items()):
        box = place(grid_row, grid_column)
        halves.setdefault(unit, []).append(box)
        row = grid_row - ringed
        middle = centre(box).y
        for low, high in cut_pair(middle, via2, via2_space):
            shapes["via2"].insert(span(box, grid_column, cut_inset, cut_inset + via2, low, high))
        x = track_x(box, grid_column, row)
        tab = span(box, grid_column, cut_inset - rule_nm("via2.4a"), 0, middle - tab_reach, middle + tab_reach)
        shapes["met2"].insert(tab + db.Box(x - TRACK // 2, middle - tab_reach, x + TRACK // 2, middle + tab_reach))
        routes.setdefault(unit, []).append((x, middle + tab_reach))

        # Carry the stub over the extension, so every active half has the same met5 beside it
        shapes["met5"].insert(span(box, grid_column, 0, EXTENSION, box.top - metal5_width, box.top))

    # VTOP bridges between the rows of each column, and exits through the channels of the top row
    top = grid_rows * pitch_y - gap + TOP_GAP
    exits = []
    for grid_column in sorted({grid_column for _, grid_column in active}):
        column_rows = sorted(grid_row for grid_row, column in active if column == grid_column)
        for lower, upper in zip(column_rows, column_rows[1:]):
            below, above = capm_box(lower, grid_column), capm_box(upper, grid_column)
            middle_x = centre(below).x
            shapes["met5"].insert(db.Box(middle_x - metal5_width // 2, below.top, middle_x + metal5_width // 2, above.bottom))
        highest = capm_box(column_rows[-1], grid_column)
        shapes["met5"].insert(span(highest, grid_column, 0, exit_outer, highest.top - metal5_width, highest.top))
        exits.append(span(highest, grid_column, exit_inner, exit_outer, highest.top - metal5_width, top + TOP_BAR))
        shapes["met5"].insert(exits[-1])
    top_bar = db.Box(min(box.left for box in exits), top, max(box.right for box in exits), top + TOP_BAR)
    shapes["met5"].insert(top_bar)

    # Dummy ring with both plates on VSS, tied through a met4 tab over the extension
    dummies = [(r, c) for r in range(grid_rows) for c in range(grid_columns) if (r, c) not in active]
    via3 = rule_nm("via3.1")
    tie_cut_inset = rule_nm("capm.5")
    tie_reach = tie_cut_inset + via3 + rule_nm("m4.3")
    dummy_boxes = []
    for grid_row, grid_column in dummies:
        box = place(grid_row, grid_column)
        dummy_boxes.append(box)
        middle = centre(box).y
        shapes["met4"].insert(span(box, grid_column, 0, tie_reach, middle - RING_BAND // 2, middle + RING_BAND // 2))
        for low, high in cut_pair(middle, via3, rule_nm("via3.2")):
            shapes["via3"].insert(span(box, grid_column, tie_cut_inset, tie_cut_inset + via3, low, high))
    if ring:
        centres = {slot: centre(capm_box(*slot)) for slot in dummies}
        first, last = centres[(0, 0)], centres[(grid_rows - 1, grid_columns - 1)]
        for y in (first.y, last.y):
            shapes["met4"].insert(db.Box(first.x, y - RING_BAND // 2, last.x, y + RING_BAND // 2))
        for x in (first.x, last.x):
            shapes["met4"].insert(db.Box(x - RING_BAND // 2, first.y, x + RING_BAND // 2, last.y))

    # Bottom-plate routes and joining bars below the array
    pins = {}
    for unit, ends in sorted(routes.items()):
        centre_y = -JOIN_GAP - unit * (BAR + BAR_SPACE) - BAR // 2
        for x, high in ends:
            shapes["met2"].insert(db.Box(x - TRACK // 2, centre_y - BAR // 2, x + TRACK // 2, high))
            shapes["met2"].insert(db.Box(x - LANDING // 2, centre_y - BAR // 2, x + LANDING // 2, centre_y + BAR // 2))
            for low, high_y in cut_pair(centre_y, via2, via2_space):
                shapes["via2"].insert(db.Box(x - via2 // 2, low, x + via2 // 2, high_y))
        xs = [x for x, _ in ends]
        bar = db.Box(min(xs) - LANDING // 2, centre_y - BAR // 2, max(xs) + LANDING // 2, centre_y + BAR // 2)
        shapes["met3"].insert(bar)
        pins[f"{unit_name}{unit}"] = ("met3", bar)

    pins["VTOP"] = ("met5", top_bar)
    if ring:
        corner = centre(capm_box(0, 0))
        pins["VSS"] = ("met4", db.Box(corner.x - RING_BAND // 2, corner.y - RING_BAND // 2, corner.x + RING_BAND // 2, corner.y + RING_BAND // 2))

    # Port labels on metal, left out where the array sits inside a block that labels its own ports
    if labels:
        for net, (metal, box) in pins.items():
            cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(centre(box))))
    return Array(cell, pins, places, halves, dummy_boxes)
