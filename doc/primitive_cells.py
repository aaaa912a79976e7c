"""Table of the primitive test cells"""

import json
import sys
from pathlib import Path

from mbale import testcells
from mbale.checks import centroid, matching

START = "<!-- test cells: written by doc/primitive_cells.py from a sign-off run, do not edit -->"
END = "<!-- end of test cells -->"


def sizes(family, size):
    """The size table's entry in words."""
    if family == "mos":
        kind, width, length, fingers = size
        return f"{kind}, {fingers} x {width} / {length} um"
    if family == "ring":
        kind, box_width, box_height, width, device = size
        return f"{kind} ring of {width} um around {box_width} x {box_height} um, {device[0]} inside"
    if family == "pair":
        kind, width, length, fingers, pattern, shared, ring = size
        text = f"{kind}, {pattern}, {fingers} x {width} / {length} um each"
        return text + ("" if shared else ", separate sources") + (f", {ring} ring" if ring else "")
    if family == "mirror":
        kind, width, length, ratio, units, ring = size
        text = f"{kind}, 1:{ratio}, {units} reference {'unit' if units == 1 else 'units'} of 2 x {width} / {length} um"
        return text + (f", {ring} ring" if ring else "")
    units, rows, columns, side = size
    return f"{units} units in {rows} x {columns} halves of {side} um"


def own_check(name, family, folder):
    """The project's own check of a matched cell, as its worst figure and verdict."""
    path = Path(folder) / f"{name}.gds"
    if family in ("pair", "mirror"):
        expectation = dict((cell, expect) for cell, _, expect in testcells.centroid_cells())[name]
        result = centroid.check_layout(path, family, expectation)
        verdict = "FAIL" if result.failures else "PASS"
        return f"centroid {verdict}, worst offset {result.worst.spread / 1000:.3f} um ({expectation})"
    if family == "cap":
        array, = matching.check_layout(path, cell=name, units=size_of(name)[0], arrays=1)
        verdict = "FAIL" if array.failures else "PASS"
        return f"matching {verdict}, worst centroid {array.worst.distance / 1000:.3f} um"
    return ""


def size_of(name):
    return testcells.cells()[name][1]


def table(report, folder):
    items = {check: {item["name"]: item["status"].upper() for item in report["checks"][check]["items"]}
             for check in ("drc", "lvs", "pex")}
    lines = ["| cell | sizes | drc | lvs | pex | area um2 | own check |", "|---|---|---|---|---|---|---|"]
    for name, (family, size) in testcells.cells().items():
        verdicts = [items[check].get(name, "NOT RUN") for check in ("drc", "lvs", "pex")]
        area = report["figures"].get(f"{name}.area_um2")
        area = f"{area:g}" if area is not None else "none"
        lines.append(f"| {name} | {sizes(family, size)} | {' | '.join(verdicts)} | {area} | "
                     f"{own_check(name, family, folder)} |")
    return lines


def main(argv):
    if len(argv) < 1:
        print("usage: doc/primitive_cells.py 'WHICH RUN' [REPORT] [GUIDE] [GDS FOLDER]")
        return 1
    run = argv[0]
    report_path = Path(argv[1] if len(argv) > 1 else "build/signoff/primitives/report.json")
    guide = Path(argv[2] if len(argv) > 2 else "doc/primitives.md")
    folder = argv[3] if len(argv) > 3 else "build/gds"
    report = json.loads(report_path.read_text())
    text = guide.read_text()
    if START not in text or END not in text:
        print(f"{guide}: no test cell markers")
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join([START, f"From {run}, verdict {report['verdict']}.", ""] + table(report, folder)
                     + [END])
    guide.write_text(head + body + tail)
    print(f"wrote {len(testcells.cells())} test cells into {guide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
