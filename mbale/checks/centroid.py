"""Gate centroids of MOS pairs and mirrors"""

import argparse
import collections
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from .. import testcells
from ..tech import LABELS, LAYERS
from .matching import CheckError, inner_point, read, um

# A device's centroid from the centre of the active gates, on each axis, in nm
CENTROID_LIMIT = 5

EXPECTATIONS = ("common", "interdigitated")
FAMILIES = ("pair", "mirror")
CONDUCTORS = ("tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
STACK = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))
LABELLED = ("li1", "met1", "met2", "met3")


@dataclasses.dataclass
class Gate:
    box: db.Box
    dummy: bool
    device: str = None
    along: int = 1       # the axis the finger runs along, 0 for x and 1 for y


@dataclasses.dataclass
class Device:
    name: str
    gates: list
    area: float
    centroid: tuple
    offset: tuple = (0.0, 0.0)
    along: int = 1

    @property
    def spread(self):
        return max(abs(self.offset[0]), abs(self.offset[1]))


@dataclasses.dataclass
class Result:
    name: str
    family: str
    expectation: str
    gates: list
    devices: list
    centre: tuple
    failures: list
    worst: Device = None


def place(box):
    return f"({um((box.left + box.right) / 2)}, {um((box.bottom + box.top) / 2)}) um"


def what(gate):
    return "dummy" if gate.dummy else gate.device


def trace(layout, cell):
    """Nets from diffusion to met3, named by the labels of li1 to met3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in ("diff",) + CONDUCTORS}
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in CONDUCTORS + ("sd",):
        l2n.connect(layers[name])
    for lower, upper in STACK:
        l2n.connect(layers[lower], layers[upper])
    for metal in LABELLED:
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*LABELS[metal]), f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, layers


def label_sets(layout, cell, l2n, layers):
    """{cluster id: label strings} of every labelled net."""
    found = collections.defaultdict(set)
    for metal in LABELLED:
        for shape in cell.shapes(layout.layer(*LABELS[metal])).each():
            if shape.is_text():
                net = l2n.probe_net(layers[metal], db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    found[net.cluster_id].add(shape.text.string)
    return found


def touching(box, sd):
    """{side: probe point} of every gate edge that the source/drain diffusion continues past."""
    strips = {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }
    points = {}
    for side, strip in strips.items():
        part = sd & db.Region(strip)
        if part.is_empty():
            continue
        extent = part.bbox()
        if side in ("left", "right"):
            x = box.left - 1 if side == "left" else box.right + 1
            points[side] = db.Point(x, (extent.bottom + extent.top) // 2)
        else:
            y = box.bottom - 1 if side == "bottom" else box.top + 1
            points[side] = db.Point((extent.left + extent.right) // 2, y)
    return points


def find_gates(layout, cell, l2n, layers, failures):
    """Every rectangular gate with its nets, and the failures of the gates and nets."""
    flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in ("diff", "poly", "tap")}
    sd = flat["diff"] - flat["poly"]
    labels = label_sets(layout, cell, l2n, layers)
    reported = set()

    def title(net):
        return ",".join(sorted(labels.get(net.cluster_id, ()))) or net.expanded_name()

    def labelled(net, role, box):
        words = sorted(labels.get(net.cluster_id, ()))
        if net.cluster_id not in reported:
            reported.add(net.cluster_id)
            if not words:
                failures.append(f"net: the {role} net of the gate at {place(box)} has no label")
            elif len(words) > 1:
                failures.append(f"net: the {role} net of the gate at {place(box)} has {len(words)} labels, "
                                f"{' and '.join(words)}")
        return title(net)

    # Find the body nets from the taps
    bodies = set()
    for polygon in flat["tap"].merged().each():
        net = l2n.probe_net(layers["tap"], inner_point(polygon))
        if net is not None:
            bodies.add(title(net))

    gates = []
    found = sorted((flat["poly"] & flat["diff"]).merged().each(), key=lambda item: (-item.bbox().top, item.bbox().left))
    for polygon in found:
        extent = polygon.bbox()
        if not polygon.is_box():
            failures.append(f"gate: the gate of {um(extent.width())} x {um(extent.height())} um at {place(extent)} "
                            f"is not a rectangle")
            continue

        # Probe the gate inside and the source/drain just past the two edges facing diffusion
        points = touching(extent, sd)
        if set(points) not in ({"left", "right"}, {"bottom", "top"}):
            failures.append(f"gate: the gate at {place(extent)} has source/drain diffusion on "
                            f"{', '.join(points) or 'no side'}, not on two opposite sides")
            continue
        gate_net = l2n.probe_net(layers["poly"], extent.center())
        side_nets = [l2n.probe_net(layers["sd"], point) for point in points.values()]
        if gate_net is None or None in side_nets:
            raise CheckError(f"the gate at {place(extent)} lost its nets in tracing")

        # Compare nets by their labels, so that separate pads of one label count as one net. Only an active
        # gate's nets must be labelled, since a dummy's nets name no device.
        along = 1 if "left" in points else 0
        if title(gate_net) in bodies or title(side_nets[0]) == title(side_nets[1]):
            gates.append(Gate(extent, True, along=along))
            continue
        gate_name = labelled(gate_net, "gate", extent)
        sides = tuple(sorted(labelled(net, "source/drain", extent) for net in side_nets))
        gates.append(Gate(extent, False, f"{gate_name} ({sides[0]}, {sides[1]})", along))
    return gates


def tally(gates):
    """Devices with their area-weighted centroids and offsets, and the centre of the active gates."""
    groups = collections.defaultdict(list)
    for gate in gates:
        if not gate.dummy:
            groups[gate.device].append(gate)
    devices = []
    for name, members in sorted(groups.items()):
        area = sum(gate.box.area() for gate in members)
        x = sum(gate.box.area() * (gate.box.left + gate.box.right) / 2 for gate in members) / area
        y = sum(gate.box.area() * (gate.box.bottom + gate.box.top) / 2 for gate in members) / area
        along = collections.Counter(gate.along for gate in members).most_common(1)[0][0]
        devices.append(Device(name, members, area, (x, y), along=along))
    total = sum(device.area for device in devices)
    if not total:
        return devices, (0.0, 0.0)
    centre = (sum(device.area * device.centroid[0] for device in devices) / total,
              sum(device.area * device.centroid[1] for device in devices) / total)
    for device in devices:
        device.offset = (device.centroid[0] - centre[0], device.centroid[1] - centre[1])
    return devices, centre


def symmetry(gates):
    """Failures of the gates' mirror images about the vertical and horizontal lines through their middle, and the
    device that each device lands on about each axis."""
    failures, maps = [], []
    whole = db.Box()
    for gate in gates:
        whole += gate.box
    at = {(gate.box.left, gate.box.bottom, gate.box.right, gate.box.top): gate for gate in gates}
    across, up = whole.left + whole.right, whole.bottom + whole.top
    axes = (
        (f"vertical axis x = {um(across / 2)} um",
         lambda box: (across - box.right, box.bottom, across - box.left, box.top)),
        (f"horizontal axis y = {um(up / 2)} um",
         lambda box: (box.left, up - box.top, box.right, up - box.bottom)),
    )
    for axis, mirrored in axes:
        lands = collections.defaultdict(list)
        for gate in gates:
            image = at.get(mirrored(gate.box))
            if image is None:
                failures.append(f"symmetry: the {what(gate)} gate at {place(gate.box)} has no image about the {axis}")
            elif image.dummy != gate.dummy:
                failures.append(f"symmetry: the {what(gate)} gate at {place(gate.box)} lands on the {what(image)} "
                                f"gate at {place(image.box)} about the {axis}")
            elif not gate.dummy:
                lands[gate.device].append((gate, image.device))

        # Check that each device lands on one device, and no two on the same
        chosen = {}
        for device, pairs in sorted(lands.items()):
            counts = collections.Counter(target for _, target in pairs)
            chosen[device] = counts.most_common(1)[0][0]
            for gate, target in pairs:
                if target != chosen[device]:
                    failures.append(f"symmetry: the {device} gate at {place(gate.box)} lands on {target} about the "
                                    f"{axis}, where the other gates of {device} land on {chosen[device]}")
        maps.append(chosen)
        sources = collections.defaultdict(list)
        for device, target in chosen.items():
            sources[target].append(device)
        for target, found in sorted(sources.items()):
            if len(found) > 1:
                together = "both" if len(found) == 2 else "all"
                failures.append(f"symmetry: {' and '.join(found)} {together} land on {target} about the {axis}")
    return failures, maps


def neighbours(devices, maps):
    """Failures of a pair whose devices no mirror exchanges, so that they can't have the same neighbours."""
    if len(devices) != 2 or any(chosen.get(devices[0].name) == devices[1].name for chosen in maps):
        return []
    return [f"neighbours: no mirror exchanges {devices[0].name} and {devices[1].name}, so they don't have the same "
            "neighbours"]


def sizes(gates):
    active = [gate for gate in gates if not gate.dummy]
    counts = collections.Counter((gate.box.width(), gate.box.height()) for gate in active)
    if len(counts) < 2:
        return []
    width, height = counts.most_common(1)[0][0]
    return [f"size: the {gate.device} gate at {place(gate.box)} is {um(gate.box.width())} x "
            f"{um(gate.box.height())} um, where most gates are {um(width)} x {um(height)} um"
            for gate in active if (gate.box.width(), gate.box.height()) != (width, height)]


def judge(devices, family, expectation):
    """Failures of the device offsets and counts."""
    failures = []
    if expectation == "common":
        # Round off the weighted sums' float error, so that an offset of exactly the limit passes
        for device in devices:
            if round(device.spread, 6) > CENTROID_LIMIT:
                failures.append(f"centroid: {device.name} lies ({um(device.offset[0])}, {um(device.offset[1])}) um "
                                f"from the centre, more than {um(CENTROID_LIMIT)} um on an axis")
    if expectation == "interdigitated":
        # The devices may sit apart across their fingers only, never along them
        for device in devices:
            shift = device.offset[device.along]
            if round(abs(shift), 6) > CENTROID_LIMIT:
                failures.append(f"centroid: {device.name} lies {um(shift)} um from the centre along its fingers, "
                                f"more than {um(CENTROID_LIMIT)} um")
    if not devices:
        failures.append("devices: no active gate")
    elif family == "pair" and len(devices) != 2:
        failures.append(f"devices: {len(devices)} devices ({', '.join(device.name for device in devices)}), "
                        f"where a pair has 2")
    elif family == "pair" and len(devices[0].gates) != len(devices[1].gates):
        failures.append(f"count: {devices[0].name} has {len(devices[0].gates)} gates and {devices[1].name} "
                        f"has {len(devices[1].gates)}")
    elif family == "mirror" and len(devices) < 2:
        failures.append(f"devices: only {devices[0].name}, where a mirror has 2 or more")
    return failures


def worst(devices):
    """The device farthest from the centre on either axis, the first of equals."""
    return max(devices, key=lambda device: device.spread) if devices else None


def check_layout(path, family, expectation, cell=None):
    if expectation not in EXPECTATIONS:
        raise CheckError(f"{path}: expectation {expectation!r} is neither {' nor '.join(EXPECTATIONS)}")
    if family not in FAMILIES:
        raise CheckError(f"{path}: family {family!r} is neither {' nor '.join(FAMILIES)}")
    layout, top = read(path, cell)
    l2n, layers = trace(layout, top)
    failures = []
    gates = find_gates(layout, top, l2n, layers, failures)
    if not gates and not failures:
        raise CheckError(f"{path}: {top.name} holds no gate")
    devices, centre = tally(gates)
    mirrored, maps = symmetry(gates)
    failures += mirrored + sizes(gates) + judge(devices, family, expectation)
    if family == "pair":
        failures += neighbours(devices, maps)
    return Result(Path(path).stem, family, expectation, gates, devices, centre, failures, worst(devices))


def report(result):
    """Lines of one cell's table, worst offset and verdict."""
    active = sum(len(device.gates) for device in result.devices)
    lines = [f"{result.name}: {result.family} expected {result.expectation}, {len(result.devices)} devices "
             f"on {active} gates with {len(result.gates) - active} dummies, centre ({um(result.centre[0])}, "
             f"{um(result.centre[1])}) um",
             "  | device | gates | gate area um2 | centroid x um | y um | offset x um | y um |",
             "  |---|---|---|---|---|---|---|"]
    for device in result.devices:
        lines.append(f"  | {device.name} | {len(device.gates)} | {device.area / 1e6:.3f} | {um(device.centroid[0])} | "
                     f"{um(device.centroid[1])} | {um(device.offset[0])} | {um(device.offset[1])} |")
    if result.worst is not None:
        lines.append(f"  worst offset {um(result.worst.spread)} um ({result.worst.name})")
    lines += [f"{result.name}: FAIL {failure}" for failure in result.failures]
    lines.append(f"{result.name}: {'FAIL' if result.failures else 'PASS'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mbale.checks.centroid",
                                     description="Check the gate centroids and symmetry of MOS pairs and mirrors.")
    parser.add_argument("gds", nargs="*", help="layouts to check (default: every centroid test cell in --folder)")
    parser.add_argument("--folder", default="build/gds", help="the built layouts (default build/gds)")
    parser.add_argument("--expect", help="common or interdigitated, for the named layouts")
    parser.add_argument("--family", help="pair or mirror, for the named layouts")
    arguments = parser.parse_args(argv)

    if arguments.gds:
        jobs = [(Path(path), arguments.family, arguments.expect) for path in arguments.gds]
    else:
        try:
            cells = testcells.centroid_cells()
        except AttributeError as error:
            print(f"check-centroid: cannot list the cells ({error})")
            print("check-centroid: 0 cells passed, 1 failed")
            return 1
        jobs = [(Path(arguments.folder) / f"{name}.gds", family, expectation) for name, family, expectation in cells]

    passed = failed = 0
    for path, family, expectation in jobs:
        print(f"checking {path}", flush=True)
        try:
            result = check_layout(path, family, expectation)
        except CheckError as error:
            print(f"{path.stem}: FAIL cannot check {error}")
            print(f"{path.stem}: FAIL", flush=True)
            failed += 1
            continue
        print("\n".join(report(result)), flush=True)
        if result.failures:
            failed += 1
        else:
            passed += 1
    if not jobs:
        print("check-centroid: no cell to check")
    print(f"check-centroid: {passed} cells passed, {failed} failed")
    return 1 if failed or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
