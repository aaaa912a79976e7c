"""Build every GDS"""

import sys
from pathlib import Path

import klayout.db as db

from .blocks import dac1, dac2

CELLS = {"dac1_array": dac1.dac1_array, "dac1": dac1.dac1, "dac2_array": dac2.dac2_array, "dac2": dac2.dac2}


def build(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = CELLS[name](layout)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path), db.SaveLayoutOptions())
    return path, layout, drawn


def main(argv):
    folder = Path(argv[0] if argv else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:] or CELLS:
        path, layout, drawn = build(name, folder)
        box = drawn.cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {len(drawn.pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
