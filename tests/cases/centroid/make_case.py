"""Layouts for the centroid check's tests"""

import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from mbale.tech import LABELS, LAYERS

# Sizes in nm. Every letter of a row pattern is a group of two fingers around its own drain, and a d is one dummy
# finger, so a group pitch is two finger pitches.
WIDTH = 1000
LENGTH = 150
PITCH = 600
ROW_PITCH = 3500
CUT = 170
PAD = 230
HEAD = 290

# Gate and drain nets of each letter
PAIR = {"A": ("GA", "DA"), "B": ("GB", "DB")}
MIRROR = {"A": ("D0", "D0"), "B": ("D0", "D1"), "C": ("D0", "D2")}
SOURCE = "S"
BODY = "VSS"


@dataclasses.dataclass
class Contact:
    """A licon, li1, mcon and met1 stack at x, y with the labels on its met1."""

    x: int
    y: int
    labels: list


@dataclasses.dataclass
class Finger:
    """A poly finger crossing the diffusion, with a contacted poly head above it."""

    box: db.Box
    head: Contact


class Case:
    """A drawn pair or mirror, one row of diffusion per pattern, top row first, edited before it is written."""

    def __init__(self, rows=("dABBAd", "dBAABd"), family="pair", length=LENGTH, pitch=PITCH, edge=SOURCE,
                 taps=True):
        self.nets = PAIR if family == "pair" else MIRROR
        self.length, self.pitch = length, pitch
        self.diffusions, self.taps, self.extra = [], [], []
        self.rows, self.slots = [], []
        for index, pattern in enumerate(rows):
            self.draw_row(pattern, -index * ROW_PITCH, edge, taps)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def draw_row(self, pattern, base, edge, taps):
        """Record the fingers, slots and tap of one row whose diffusion starts at y = base."""
        gates, drains = [], []
        for letter in pattern:
            if letter == "d":
                gates.append(BODY)
            else:
                gate, drain = self.nets[letter]
                gates += [gate, gate]
                drains.append(drain)
        slot = self.pitch - self.length
        nets, drain = [edge], iter(drains)
        for letter in pattern:
            nets += [SOURCE] if letter == "d" else [next(drain), SOURCE]
        nets[-1] = edge
        fingers = []
        for index, gate in enumerate(gates):
            left = index * self.pitch + slot
            box = db.Box(left, base - 130, left + self.length, base + WIDTH + 130)
            fingers.append(Finger(box, Contact(left + self.length // 2, base + WIDTH + 330, [gate])))
        self.rows.append(fingers)
        self.slots.append([Contact(index * self.pitch + slot // 2, base + WIDTH // 2, [net])
                           for index, net in enumerate(nets)])
        right = len(gates) * self.pitch + slot
        self.diffusions.append(db.Box(0, base, right, base + WIDTH))
        if taps:
            self.taps.append((db.Box(0, base - 800, right, base - 400), Contact(right // 2, base - 600, [BODY])))

    def finger(self, row, index):
        return self.rows[row][index]

    def slot(self, row, index):
        return self.slots[row][index]

    def move(self, finger, dx, dy=0):
        """Move one finger and its head."""
        finger.box.move(dx, dy)
        finger.head.x += dx
        finger.head.y += dy

    def lengthen(self, finger, step):
        """Make one gate step nm longer, to the right."""
        finger.box.right += step

    def notch(self, finger):
        """Add a poly tab on the right of one finger, over the diffusion, so its gate is no rectangle."""
        box = finger.box
        self.extra.append(("poly", db.Box(box.right, box.bottom + 400, box.right + 50, box.bottom + 700)))

    def draw(self, name, box):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def stack(self, contact):
        """Draw one contact stack and its labels."""
        x, y = contact.x, contact.y
        half = CUT // 2
        for name in ("licon", "mcon"):
            self.draw(name, db.Box(x - half, y - half, x + half, y + half))
        self.draw("li1", db.Box(x - half, y - half - 80, x + half, y + half + 80))
        self.draw("met1", db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))
        for text in contact.labels:
            self.top.shapes(self.layout.layer(*LABELS["met1"])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path, turn=False):
        """Draw every record into the top cell and write it, turned by 90 degrees when asked."""
        for box in self.diffusions:
            self.draw("diff", box)
        for fingers in self.rows:
            for finger in fingers:
                self.draw("poly", finger.box)
                head = finger.head
                self.draw("poly", db.Box(head.x - HEAD // 2, finger.box.top, head.x + HEAD // 2, head.y + 185))
                self.stack(head)
        for contacts in self.slots:
            for contact in contacts:
                self.stack(contact)
        for box, contact in self.taps:
            self.draw("tap", box)
            self.stack(contact)
        for name, box in self.extra:
            self.draw(name, box)
        if turn:
            self.layout.transform(db.Trans(db.Trans.R90, 0, 0))
        self.layout.write(str(path))
        return Path(path)


# Cells that pass, as the check's command line takes them: name, rows, family, expectation
PASSING = (
    ("pair_common", ("dABBAd", "dBAABd"), "pair", "common"),
    ("pair_interdigitated", ("dABABd",), "pair", "interdigitated"),
    ("mirror_1to2", ("dBABd",), "mirror", "common"),
)


def main(folder):
    """Write the passing cells into folder. Run it from the repository root with PYTHONPATH=. set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, rows, family, expectation in PASSING:
        path = Case(rows, family).write(folder / f"{name}.gds")
        print(f"wrote {path} ({family}, {expectation})", flush=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/centroid_cases")
