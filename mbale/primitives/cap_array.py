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
CHANNEL_MARGIN = 500  # from a plate edge to the nearest track
CUT_INSET = 150       # from capm to a via2 or via3 cut in the extension
BAR = 800             # met3 joining bar below the array
BAR_SPACE = 600
JOIN_GAP = 2000       # from the array's lowest plate to the first bar
STRAP = 6000          # met5 VTOP strap over each column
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


def draw(layout, name, units, rows, columns, side, row_gap=1.3, via_pitch=2.0, ring=True, unit_name="BOT"):
    """A core of columns x rows half-units of side x side um capm, ringed by dummies of the same geometry."""
    places = placement(units, rows, columns)
    gap = nm(row_gap, "row gap")
    if gap + MARGIN < rule_nm("capm.11"):
        raise LayoutError(f"a row gap of {row_gap} um puts a plate within capm.11 of the next capm")

    # One half-unit, mirrored for the right half
    half_left = mim.draw(layout, f"{name}_half", side, side, (EXTENSION / 1000, MARGIN / 1000, MARGIN / 1000, MARGIN / 1000), via_pitch)
    size = half_left.capm.width()
    plate_width, plate_height = half_left.plate.width(), half_left.plate.height()
    tracks = rows
    channel = 2 * CHANNEL_MARGIN + tracks * TRACK + (tracks - 1) * TRACK_SPACE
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

    def place(grid_row, grid_column):
        box = capm_box(grid_row, grid_column)
        if grid_column < half:
            trans = db.Trans(box.left, box.bottom)
        else:
            trans = db.Trans(db.Trans.M90, box.right, box.bottom)
        cell.insert(db.CellInstArray(half_left.cell.cell_index(), trans))
        return box

    def channel_side(box, grid_column, inset):
        """x of a point inset nm into the extension, measured from capm towards the channel."""
        return box.left - inset if grid_column < half else box.right + inset

    def track_x(box, grid_column, track):
        """Centre of one track in the channel of this column, track 0 nearest the plate."""
        offset = EXTENSION + CHANNEL_MARGIN + track * (TRACK + TRACK_SPACE) + TRACK // 2
        return channel_side(box, grid_column, offset)

    # Active halves
    active = {(row + ringed, column + ringed): unit for unit, pair in places.items() for row, column in pair}
    cut = rule_nm("via2.1a")
    routes, halves = {}, {}
    for (grid_row, grid_column), unit in sorted(active.items()):
        box = place(grid_row, grid_column)
        halves.setdefault(unit, []).append(box)
        row = grid_row - ringed
        middle = centre(box).y
        inner = channel_side(box, grid_column, CUT_INSET)
        outer = channel_side(box, grid_column, CUT_INSET + cut)
        for low in (middle - 300, middle + 100):
            shapes["via2"].insert(db.Box(min(inner, outer), low, max(inner, outer), low + cut))
        x = track_x(box, grid_column, row)
        tab_inner = channel_side(box, grid_column, CUT_INSET - 85)
        shapes["met2"].insert(db.Box(min(tab_inner, x - TRACK // 2), middle - 400, max(tab_inner, x + TRACK // 2), middle + 400))
        routes.setdefault(unit, []).append((x, middle + 400))

        # Top plate to the met5 strap
        middle_point = centre(box)
        for dx in (-1200, 400):
            for dy in (-1200, 400):
                shapes["via4"].insert(db.Box(middle_point.x + dx, middle_point.y + dy, middle_point.x + dx + 800, middle_point.y + dy + 800))

    # Dummy ring with both plates on VSS
    dummies = [(r, c) for r in range(grid_rows) for c in range(grid_columns) if (r, c) not in active]
    dummy_boxes = []
    for grid_row, grid_column in dummies:
        box = place(grid_row, grid_column)
        dummy_boxes.append(box)
        inner = channel_side(box, grid_column, CUT_INSET)
        outer = channel_side(box, grid_column, CUT_INSET + cut)
        edge = channel_side(box, grid_column, EXTENSION - 50)
        shapes["met4"].insert(db.Box(min(box.left, edge), box.bottom, max(box.right, edge), box.top))
        for low in range(box.bottom + 500, box.top - 500 - cut + 1, 2000):
            shapes["via3"].insert(db.Box(min(inner, outer), low, max(inner, outer), low + cut))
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
        for x, top in ends:
            shapes["met2"].insert(db.Box(x - TRACK // 2, centre_y - BAR // 2, x + TRACK // 2, top))
            shapes["met2"].insert(db.Box(x - 250, centre_y - BAR // 2, x + 250, centre_y + BAR // 2))
            for low in (centre_y - 300, centre_y + 100):
                shapes["via2"].insert(db.Box(x - 100, low, x + 100, low + cut))
        xs = [x for x, _ in ends]
        bar = db.Box(min(xs) - 250, centre_y - BAR // 2, max(xs) + 250, centre_y + BAR // 2)
        shapes["met3"].insert(bar)
        pins[f"{unit_name}{unit}"] = ("met3", bar)

    # VTOP straps and bar over the array
    top = grid_rows * pitch_y - gap + TOP_GAP
    strap_columns = sorted({grid_column for _, grid_column in active})
    strap_boxes = []
    for grid_column in strap_columns:
        lowest = min(grid_row for grid_row, column in active if column == grid_column)
        middle_point = centre(capm_box(lowest, grid_column))
        strap_boxes.append(db.Box(middle_point.x - STRAP // 2, middle_point.y - STRAP // 2, middle_point.x + STRAP // 2, top + TOP_BAR))
        shapes["met5"].insert(strap_boxes[-1])
    top_bar = db.Box(strap_boxes[0].left, top, strap_boxes[-1].right, top + TOP_BAR)
    shapes["met5"].insert(top_bar)
    pins["VTOP"] = ("met5", top_bar)
    if ring:
        corner = centre(capm_box(0, 0))
        pins["VSS"] = ("met4", db.Box(corner.x - RING_BAND // 2, corner.y - RING_BAND // 2, corner.x + RING_BAND // 2, corner.y + RING_BAND // 2))

    # Port labels on metal in the top cell
    for net, (metal, box) in pins.items():
        cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(net, db.Trans(centre(box))))
    return Array(cell, pins, places, halves, dummy_boxes)
