"""Layout matching of capacitor arrays"""

import argparse
import collections
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from ..tech import DBU_UM, LABELS, LAYERS

# Tolerances in nm
CENTROID_LIMIT = 100      # a unit's centroid from the array centre
CONTACT_REACH = 1000      # from any point of a guard ring's band to its nearest licon or mcon
ARRAY_REACH = 10000       # capm closer than this belong to one array
PLATE_REACH = 1000        # met3 of a plate's own net within this of its capm counts as the plate
MARGIN_SPREAD = 1000000   # nm2 between two units' plate areas under VTOP met4, or under VTOP met5, beyond their capm

# Nets that the dummies and a p-tap ring must sit on, and that an n-tap ring must sit on
SUPPLY = "VSS"
WELL_SUPPLY = "VDD"

# Metal levels, for what lies under what; capm sits between met3 and met4
LEVELS = {"met1": 1, "met2": 2, "met3": 3, "capm": 3.5, "met4": 4, "met5": 5}
WIRES = ("met1", "met2", "met3", "met4")
TOP_METALS = ("capm", "met4", "met5")

# Built layouts: GDS name, top cell, arrays, units in each, guard ring
BUILT = (
    ("dac1_array", "dac1_array", 1, 12, False),
    ("dac1", "dac1", 1, 12, True),
    ("dac2_array", "dac2_array", 1, 4, False),
    ("dac2", "dac2", 1, 4, True),
)


class CheckError(Exception):
    """The check could not run on its input."""


@dataclasses.dataclass
class Slot:
    """One capm with the cluster numbers of its top and bottom plates' nets."""

    box: db.Box
    top: int
    bottom: int
    place: tuple = None

    @property
    def dummy(self):
        return self.top == self.bottom


@dataclasses.dataclass
class Unit:
    name: str
    slots: list
    centroid: tuple
    distance: float
    margin: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Array:
    """One array's findings: its slots, units, grid, worst unit and every failure, in nm."""

    label: str
    slots: list
    units: list
    rows: list
    columns: list
    centre: tuple
    failures: list
    worst: Unit = None
    dummy_net: int = None


def um(value):
    return f"{value / 1000:.3f}"


def read(path, cell=None):
    """The layout and its top cell, refusing a missing, unreadable or empty file."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, so name the cell to check")
        top = tops[0]
    elif not layout.has_cell(cell):
        raise CheckError(f"{path}: no cell {cell}")
    else:
        top = layout.cell(cell)

    # Take ports from the top cell's labels only, as LVS does, so a label inside a sub-cell names nothing
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in LABELS.values():
            for child in layout.each_cell():
                if child.cell_index() != top.cell_index():
                    child.shapes(index).clear()

    # Work in 1 nm units on one flat cell, so that every net is the top cell's own
    if layout.dbu != DBU_UM:
        layout.transform(db.ICplxTrans(layout.dbu / DBU_UM))
        layout.dbu = DBU_UM
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def trace(layout, cell):
    """Nets of met1 to met5 and capm, named by the labels; via3 over capm reaches the top plate, elsewhere met3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5", "capm")}
    via3_plate = layers["via3"] - layers["capm"]
    via3_top = layers["via3"] & layers["capm"]
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_top, "via3_top")
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in (("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"), ("met4", "via4"),
                         ("via4", "met5")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met3"], via3_plate)
    l2n.connect(via3_plate, layers["met4"])
    l2n.connect(layers["capm"], via3_top)
    l2n.connect(via3_top, layers["met4"])
    for metal, number in LABELS.items():
        if metal in layers:
            l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*number), f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, layers


def clusters(boxes):
    """Groups of capm boxes closer to each other than ARRAY_REACH, each group one array."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(boxes)):
        grown = boxes[first].enlarged(ARRAY_REACH, ARRAY_REACH)
        for second in range(first + 1, len(boxes)):
            if grown.overlaps(boxes[second]):
                parent[root(first)] = root(second)
    groups = collections.defaultdict(list)
    for index, box in enumerate(boxes):
        groups[root(index)].append(box)
    return sorted(groups.values(), key=lambda group: (min(box.bottom for box in group), min(box.left for box in group)))


def symmetric(values):
    return list(values) == list(reversed(values))


def signature(slot, layers, mirrored, plate):
    """The slot's capm size, met3 plate and the metal above its capm, moved to the origin and unmirrored."""
    box = slot.box
    found = [(box.width(), box.height())]
    for name in ("met3", "via3", "met4", "via4", "met5"):
        if name == "met3":
            region = plate.dup()
        else:
            region = (layers[name] & db.Region(box)).merged()
        region.transform(db.Trans(-box.left, -box.bottom))
        if mirrored:
            region.transform(db.Trans(db.Trans.M90, box.width(), 0))
        found.append(tuple(sorted(str(polygon) for polygon in region.each())))
    return tuple(found)


def grid_of(slots, failures):
    """Rows and columns held by two halves or more; a half on neither is reported off the grid."""
    lefts = collections.Counter(slot.box.left for slot in slots)
    bottoms = collections.Counter(slot.box.bottom for slot in slots)
    columns = sorted(value for value, count in lefts.items() if count > 1)
    rows = sorted(value for value, count in bottoms.items() if count > 1)
    if not columns or not rows:
        failures.append(f"no grid: {len(slots)} capm with no two in one row or column")
        return rows, columns
    for slot in slots:
        if slot.box.left in columns and slot.box.bottom in rows:
            slot.place = (rows.index(slot.box.bottom), columns.index(slot.box.left))
            continue
        column = min(range(len(columns)), key=lambda index: abs(columns[index] - slot.box.left))
        row = min(range(len(rows)), key=lambda index: abs(rows[index] - slot.box.bottom))
        failures.append(f"grid: capm at ({um(slot.box.left)}, {um(slot.box.bottom)}) um lies off the grid, "
                        f"{um(slot.box.left - columns[column])} um from column {column} and "
                        f"{um(slot.box.bottom - rows[row])} um from row {row}")
    return rows, columns


def check_array(label, slots, nets, layers, l2n, units_expected=None, supply=SUPPLY):
    """Judge one array: its grid, identical halves, dummy ring, unit centroids and the routes under VTOP."""
    failures = []
    rows, columns = grid_of(slots, failures)
    placed = {slot.place: slot for slot in slots if slot.place is not None}
    for row in range(len(rows)):
        for column in range(len(columns)):
            if (row, column) not in placed:
                failures.append(f"grid: slot ({row}, {column}) holds no capm")
    for name, starts in (("row", rows), ("column", columns)):
        spacings = [high - low for low, high in zip(starts, starts[1:])]
        if not symmetric(spacings):
            failures.append(f"pitch: {name} spacings {', '.join(um(value) for value in spacings)} um "
                            f"are not the same from both ends")

    # Array centre from every capm, dummies included
    whole = db.Box()
    for slot in slots:
        whole += slot.box
    centre = (whole.left + whole.right) / 2, (whole.bottom + whole.top) / 2

    # Plates: met3 of each half's bottom net near its capm
    plates = {}
    for slot in slots:
        near = db.Region(slot.box.enlarged(PLATE_REACH, PLATE_REACH))
        plates[id(slot)] = (l2n.shapes_of_net(nets[slot.bottom], layers["met3"], True) & near).merged()
    own = db.Region()
    for plate in plates.values():
        own += plate
    own.merge()

    # Identical halves, mirrored about the array's middle
    signatures = {id(slot): signature(slot, layers, slot.box.center().x * 2 > whole.left + whole.right,
                                      plates[id(slot)]) for slot in slots}
    common, _ = collections.Counter(signatures.values()).most_common(1)[0]
    for slot in slots:
        if signatures[id(slot)] != common:
            parts = ("capm size", "met3 plate", "via3", "met4", "via4", "met5")
            differ = [part for part, mine, other in zip(parts, signatures[id(slot)], common) if mine != other]
            failures.append(f"shape: the half at {where(slot)} differs from the others in {', '.join(differ)} "
                            f"(capm {um(slot.box.width())} x {um(slot.box.height())} um)")

    # One top plate over every active half
    active = [slot for slot in slots if not slot.dummy]
    dummies = [slot for slot in slots if slot.dummy]
    tops = {slot.top for slot in active}
    if not active:
        failures.append("units: no active half, every capm has its plates tied together")
    elif len(tops) > 1:
        names = sorted(nets[top].expanded_name() for top in tops)
        failures.append(f"units: the active halves sit on {len(tops)} top-plate nets ({', '.join(names)})")
    bottoms = {slot.bottom for slot in active}
    for slot in dummies:
        if slot.bottom in bottoms or slot.top in tops:
            failures.append(f"units: the dummy at {where(slot)} is tied to a unit's plate")

    # Dummies on the supply, so that none floats or carries a signal
    dummy_nets = sorted({slot.top for slot in dummies})
    if len(dummy_nets) > 1:
        failures.append(f"units: the dummies sit on {len(dummy_nets)} nets")
    for key in dummy_nets:
        if nets[key].name != supply:
            found = [slot for slot in dummies if slot.top == key]
            failures.append(f"units: {len(found)} dummies, the first at {where(found[0])}, sit on "
                            f"{nets[key].name or 'a net with no label'}, not on {supply}")

    # Neighbours on all four sides of every active half
    for slot in active:
        if slot.place is None:
            continue
        row, column = slot.place
        missing = [side for side, (step_row, step_column) in
                   (("below", (-1, 0)), ("above", (1, 0)), ("left", (0, -1)), ("right", (0, 1)))
                   if (row + step_row, column + step_column) not in placed]
        if missing:
            failures.append(f"ring: the active half at {where(slot)} has no neighbour {', '.join(missing)}")

    # Centroid of each unit
    groups = collections.defaultdict(list)
    for slot in active:
        groups[slot.bottom].append(slot)
    units = []
    for key, members in groups.items():
        net = nets[key]
        area = sum(slot.box.area() for slot in members)
        x = sum(slot.box.area() * (slot.box.left + slot.box.right) / 2 for slot in members) / area
        y = sum(slot.box.area() * (slot.box.bottom + slot.box.top) / 2 for slot in members) / area
        members.sort(key=lambda slot: (slot.box.bottom, slot.box.left))
        name = net.name or f"unit at {where(members[0])}"
        units.append(Unit(name, members, (x, y), math.hypot(x - centre[0], y - centre[1])))
    units.sort(key=lambda unit: (unit.slots[0].box.bottom, unit.slots[0].box.left))
    worst = max(units, key=lambda unit: unit.distance) if units else None
    for unit in units:
        if unit.distance > CENTROID_LIMIT:
            failures.append(f"centroid: {unit.name} lies {um(unit.distance)} um from the array centre, "
                            f"more than {um(CENTROID_LIMIT)} um")
    if units_expected is not None and len(units) != units_expected:
        failures.append(f"units: {len(units)} units, not {units_expected}")

    # Wires of other nets under VTOP metal inside the array, the plates and the dummies' supply aside
    if len(tops) == 1:
        top = nets[active[0].top]
        inside = db.Region(whole.enlarged(PLATE_REACH, PLATE_REACH))
        found = {}
        for wire_name in WIRES:
            wire = (layers[wire_name] & inside) - l2n.shapes_of_net(top, layers[wire_name], True)
            if wire_name == "met3":
                wire -= own
            for top_name in TOP_METALS:
                if LEVELS[top_name] <= LEVELS[wire_name] or wire.is_empty():
                    continue
                under = (wire & l2n.shapes_of_net(top, layers[top_name], True)).merged()
                for polygon in under.each():
                    net = l2n.probe_net(layers[wire_name], inner_point(polygon))
                    if net is not None and net.cluster_id in dummy_nets:
                        continue
                    name = net_label(net, groups, nets)
                    area, extent = found.get((name, wire_name, top_name), (0, db.Box()))
                    found[(name, wire_name, top_name)] = (area + polygon.area(), extent + polygon.bbox())
        for (name, wire_name, top_name), (area, extent) in sorted(found.items()):
            failures.append(f"route: {name}'s {wire_name} lies under VTOP {top_name} inside the array, "
                            f"{um(area / 1000)} um2 within {um(extent.width())} x {um(extent.height())} um")

        # VTOP met4 and met5 over each unit's plate beyond its capm, alike for every unit
        for metal in ("met4", "met5"):
            above = l2n.shapes_of_net(top, layers[metal], True).merged()
            for unit in units:
                halves = db.Region([slot.box for slot in unit.slots])
                margins = db.Region()
                for slot in unit.slots:
                    margins += plates[id(slot)]
                unit.margin[metal] = ((margins.merged() - halves) & above).area()
            if units:
                least = min(units, key=lambda unit: unit.margin[metal])
                most = max(units, key=lambda unit: unit.margin[metal])
                if most.margin[metal] - least.margin[metal] > MARGIN_SPREAD:
                    failures.append(f"margin: VTOP {metal} covers {um(most.margin[metal] / 1000)} um2 of {most.name}'s "
                                    f"plate beyond its capm and {um(least.margin[metal] / 1000)} um2 of "
                                    f"{least.name}'s, more than {um(MARGIN_SPREAD / 1000)} um2 apart")
    return Array(label, slots, units, rows, columns, centre, failures, worst, dummy_nets[0] if dummy_nets else None)


def inner_point(polygon):
    """A point inside a polygon: the mean corner of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    corners = list(piece.each_point())
    return db.Point(sum(point.x for point in corners) // len(corners), sum(point.y for point in corners) // len(corners))


def net_label(net, groups, nets):
    """A net's label, or for an unlabelled unit the slot of its lower half."""
    if net is None:
        return "an unknown net"
    if net.name:
        return net.name
    if net.cluster_id in groups:
        return f"unit at {where(groups[net.cluster_id][0])}"
    return net.expanded_name()


def where(slot):
    if slot.place is not None:
        return f"slot {slot.place}"
    return f"({um(slot.box.left)}, {um(slot.box.bottom)}) um"


def check_ring(layout, cell, l2n, layers, dummy_net=None, supply=SUPPLY, well_supply=WELL_SUPPLY):
    """Failures of the guard ring around a cell: closed in tap, li1 and met1, with contacts along all of it."""

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    taps = region("tap")
    if taps.is_empty():
        return ["ring: no tap shape, so no guard ring"]
    ring = max(taps.each(), key=lambda polygon: polygon.bbox().area())
    band = db.Region(ring)
    failures = []
    if ring.holes() == 0:
        failures.append(f"ring: the guard ring's tap is open, {um(ring.bbox().width())} x "
                        f"{um(ring.bbox().height())} um with no enclosed hole")
    else:
        hole = db.Region()
        for index in range(ring.holes()):
            hole += db.Region(db.Polygon(list(ring.each_point_hole(index))))
        inside = taps - band
        for name in ("diff", "poly", "capm"):
            inside += region(name)
        stray = inside - hole
        if not stray.is_empty():
            failures.append(f"ring: shapes reach outside the guard ring, over {um(stray.bbox().width())} x "
                            f"{um(stray.bbox().height())} um")

    # Implant and well under the tap
    p_tap, n_tap = (band - region("psdm")).is_empty(), (band - region("nsdm")).is_empty()
    if not (p_tap or n_tap):
        failures.append("ring: the guard ring's tap is not wholly under psdm or wholly under nsdm")
    elif p_tap and not (band & region("nwell")).is_empty():
        failures.append("ring: n-well lies over the p-tap guard ring")
    elif n_tap and not (band - region("nwell")).is_empty():
        failures.append("ring: the n-tap guard ring is not wholly inside n-well")

    # Metal over the band, closed and tied to the supply
    metal = (region("met1") & band).merged()
    wanted = well_supply if n_tap and not p_tap else supply
    if not metal.is_empty():
        net = l2n.probe_net(layers["met1"], inner_point(next(metal.each())))
        name = net.name if net is not None else ""
        if name != wanted:
            failures.append(f"ring: the guard ring's met1 is on {name or 'a net with no label'}, not on {wanted}")
        elif wanted == supply and dummy_net is not None and net.cluster_id != dummy_net:
            failures.append(f"ring: the guard ring and the dummies are on two separate nets named {supply}")
    for name in ("li1", "met1"):
        cover = (region(name) & band).merged()
        if not any(polygon.holes() for polygon in cover.each()):
            failures.append(f"ring: the guard ring's {name} is open")
    licon = region("licon") & band
    for name, cuts in (("licon", licon), ("mcon", region("mcon") & band)):
        bare = band - cuts.sized(CONTACT_REACH)
        if not bare.is_empty():
            extent = bare.bbox()
            failures.append(f"ring: the guard ring has no {name} within {um(CONTACT_REACH)} um of its band over "
                            f"{um(extent.width())} x {um(extent.height())} um at ({um(extent.left)}, "
                            f"{um(extent.bottom)}) um")
    return failures


def check_layout(path, cell=None, units=None, arrays=None, ring=False, supply=SUPPLY, well_supply=WELL_SUPPLY):
    """Every array of one layout, and its guard ring when it has one."""
    layout, top = read(path, cell)
    l2n, layers = trace(layout, top)
    capm = layers["capm"].merged()
    boxes = []
    for polygon in capm.each():
        if not polygon.is_box():
            raise CheckError(f"{path}: a capm of {um(polygon.bbox().width())} x {um(polygon.bbox().height())} um "
                             f"is not a rectangle")
        boxes.append(polygon.bbox())
    groups = clusters(boxes)
    if not groups:
        raise CheckError(f"{path}: {top.name} holds no capacitor array")
    found = []
    for index, group in enumerate(groups):
        slots, nets = [], {}
        for box in group:
            under = (layers["met3"] & db.Region(box)).merged()
            if under.is_empty():
                raise CheckError(f"{path}: the capm at ({um(box.left)}, {um(box.bottom)}) um has no met3 plate")
            top_net = l2n.probe_net(layers["capm"], box.center())
            bottom_net = l2n.probe_net(layers["met3"], inner_point(next(under.each())))
            nets.update({top_net.cluster_id: top_net, bottom_net.cluster_id: bottom_net})
            slots.append(Slot(box, top_net.cluster_id, bottom_net.cluster_id))
        label = f"{Path(path).name} {top.name}" + (f" array {index}" if len(groups) > 1 else "")
        found.append(check_array(label, slots, nets, layers, l2n, units, supply))
    if arrays is not None and len(found) != arrays:
        found[0].failures.append(f"arrays: {len(found)} capacitor arrays, not {arrays}")
    if ring:
        found[0].failures.extend(check_ring(layout, top, l2n, layers, found[0].dummy_net, supply, well_supply))
    return found


def report(array):
    """Lines of one array's table, worst unit and verdict."""
    active = sum(len(unit.slots) for unit in array.units)
    shape = collections.Counter((slot.box.width(), slot.box.height()) for slot in array.slots).most_common(1)[0][0]
    lines = [f"{array.label}: {len(array.units)} units and {len(array.slots) - active} dummies in "
             f"{len(array.rows)} rows x {len(array.columns)} columns, halves {um(shape[0])} x {um(shape[1])} um, "
             f"centre ({um(array.centre[0])}, {um(array.centre[1])}) um",
             "  | unit | halves (row, column) and capm um | centroid x um | y um | distance um | VTOP met4 over "
             "plate margin um2 | VTOP met5 over plate margin um2 |",
             "  |---|---|---|---|---|---|---|"]
    for unit in array.units:
        halves = ", ".join(f"{slot.place if slot.place else '(off grid)'} {um(slot.box.width())} x "
                           f"{um(slot.box.height())}" for slot in unit.slots)
        lines.append(f"  | {unit.name} | {halves} | {um(unit.centroid[0])} | {um(unit.centroid[1])} | "
                     f"{um(unit.distance)} | {um(unit.margin.get('met4', 0) / 1000)} | "
                     f"{um(unit.margin.get('met5', 0) / 1000)} |")
    if array.worst is not None:
        lines.append(f"  worst centroid distance {um(array.worst.distance)} um ({array.worst.name})")
    for failure in array.failures:
        lines.append(f"{array.label}: FAIL {failure}")
    lines.append(f"{array.label}: {'FAIL' if array.failures else 'PASS'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbale.checks.matching",
                                     description="Check the matching of every capacitor array in a layout.")
    parser.add_argument("gds", nargs="*", help="layouts to check (default: every built one in --folder)")
    parser.add_argument("--folder", default="build/gds", help="the built layouts (default build/gds)")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--units", type=int, help="the unit count of each array")
    parser.add_argument("--ring", action="store_true", help="the cell must have a closed guard ring")
    parser.add_argument("--test-cells", action="store_true",
                        help="also check the capacitor array test cells of mbale.testcells in --folder")
    parser.add_argument("--supply", default=SUPPLY, help=f"the net of the dummies and a p-tap ring (default {SUPPLY})")
    parser.add_argument("--well-supply", default=WELL_SUPPLY,
                        help=f"the net of an n-tap ring (default {WELL_SUPPLY})")
    arguments = parser.parse_args(argv)
    supplies = {"supply": arguments.supply, "well_supply": arguments.well_supply}

    if arguments.gds:
        jobs = [(path, arguments.cell, None, arguments.units, arguments.ring) for path in arguments.gds]
    else:
        jobs = [(Path(arguments.folder) / f"{name}.gds", cell, arrays, units, ring)
                for name, cell, arrays, units, ring in BUILT]
        if arguments.test_cells:
            from ..testcells import cap_cells
            jobs += [(Path(arguments.folder) / f"{name}.gds", name, 1, units, False) for name, units in cap_cells()]
    passed = failed = 0
    for path, cell, arrays, units, ring in jobs:
        print(f"checking {path}", flush=True)
        try:
            found = check_layout(path, cell, units, arrays, ring, **supplies)
        except CheckError as error:
            print(f"check-layout: cannot check {error}")
            failed += 1
            continue
        for array in found:
            print("\n".join(report(array)), flush=True)
            if array.failures:
                failed += 1
            else:
                passed += 1
    print(f"check-layout: {passed} arrays passed, {failed} failed")
    if failed:
        print("check-layout failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
