"""Layouts for the matching check's tests"""

import klayout.db as db

from mbale.primitives import cap_array, guard_ring
from mbale.tech import LABELS, LAYERS

# A small array: 4 units in a 4 x 2 core of 6 um halves, ringed by 20 dummies
UNITS, ROWS, COLUMNS, SIDE = 4, 2, 4, 6.0


class Case:
    """A drawn array, optionally inside a guard ring, with edits applied before it is written."""

    def __init__(self, ring=False, dummies=True, kind="ptap", ring_label=True, ring_net=None, tie=True, room=0):
        """An array, and with ring a guard ring around it with room nm more below, its dummies tied to a p-tap
        ring when tie is set."""
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.array = cap_array.draw(self.layout, "case_array", UNITS, ROWS, COLUMNS, SIDE, ring=dummies)
        self.top = self.array.cell
        self.ring = None
        if ring:
            self.top = self.layout.create_cell("case")
            self.top.insert(db.CellInstArray(self.array.cell.cell_index(), db.Trans()))
            inside = self.top.bbox()
            inside.bottom -= room
            self.ring = guard_ring.draw(self.layout, inside, kind, 0.6, name="case_ring", labels=ring_label,
                                        net=ring_net)
            self.top.insert(db.CellInstArray(self.ring.cell.cell_index(), db.Trans()))
            if kind == "ptap" and tie:
                self.tie_dummies()
            self.lift_labels(self.top)

    def lift_labels(self, top):
        """Copy the labels of every cell below top into top, where the check reads ports."""
        for number in LABELS.values():
            layer = self.layout.layer(*number)
            found = top.begin_shapes_rec(layer)
            texts = []
            while not found.at_end():
                if found.shape().is_text() and found.cell().cell_index() != top.cell_index():
                    texts.append(found.shape().text.transformed(found.trans()))
                found.next()
            for text in texts:
                top.shapes(layer).insert(text)

    def tie_dummies(self):
        """Join the dummies' VSS band on met4 to the guard ring's met1 at its bottom side."""
        pin = self.array.pins["VSS"][1]
        band = self.ring.tap
        x = pin.center().x
        shapes = {name: self.top.shapes(self.layout.layer(*LAYERS[name])) for name in LAYERS}
        shapes["met4"].insert(db.Box(x - 500, band.bottom, x + 500, pin.top))
        for name in ("via", "met2", "via2", "met3", "via3"):
            shapes[name].insert(db.Box(x - 200, band.bottom + 100, x + 200, band.bottom + 500))

    def wrap(self, trans, lift=True):
        """Place the case in a new top cell with trans, a db.Trans or db.ICplxTrans, and copy its labels up."""
        wrapper = self.layout.create_cell("wrapper")
        wrapper.insert(db.CellInstArray(self.top.cell_index(), trans))
        self.top = wrapper
        if lift:
            self.lift_labels(wrapper)

    def relabel(self, old, new):
        """Rename every label old of the top cell to new."""
        for number in LABELS.values():
            for shape in self.top.shapes(self.layout.layer(*number)).each():
                if shape.is_text() and shape.text.string == old:
                    shape.text = db.Text(new, shape.text.trans)

    def top_under_stub(self, box):
        """Draw met4 under the met5 that lies over one half's plate beyond its capm."""
        layer = self.layout.layer(*LAYERS["met5"])
        margin = db.Region(box.enlarged(500, 200)) - db.Region(box)
        under = db.Region(self.array.cell.shapes(layer)) & margin
        self.array.cell.shapes(self.layout.layer(*LAYERS["met4"])).insert(under)
        return under.area()

    def split_ring(self):
        """Draw a contacted p-tap bar across the ring below the array, with a diffusion in the lower part."""
        tap, array = self.ring.tap, self.array.cell.bbox()
        y = array.bottom - 2000
        for name in ("tap", "psdm", "li1", "met1"):
            self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(tap.left, y - 300, tap.right, y + 300))
        for x in range(tap.left + 500, tap.right - 500, 500):
            for name in ("licon", "mcon"):
                self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(x, y - 85, x + 170, y + 85))
        self.add("diff", db.Box(tap.left + 3000, tap.bottom + 1500, tap.left + 5000, y - 1500))

    def half(self, unit, which=0):
        return self.array.halves[unit][which]

    def instance(self, box):
        """The half-unit instance whose capm is box."""
        found = [instance for instance in self.array.cell.each_inst() if instance.bbox().contains(box.center())]
        assert len(found) == 1, box
        return found[0]

    def move(self, box, dx, dy=0):
        """Move one half-unit by dx, dy nm, leaving its via4, met5 and tab where they were."""
        instance = self.instance(box)
        instance.trans = db.Trans(dx, dy) * instance.trans

    def grow(self, box, step):
        """Draw one half-unit with its capm step nm longer upwards."""
        instance = self.instance(box)
        copy = self.layout.create_cell(f"grown_{box.left}_{box.bottom}")
        copy.copy_tree(instance.cell)
        capm = copy.shapes(self.layout.layer(*LAYERS["capm"]))
        boxes = [shape.box for shape in capm.each()]
        capm.clear()
        for found in boxes:
            capm.insert(db.Box(found.left, found.bottom, found.right, found.top + step))
        instance.cell_index = copy.cell_index()

    def remove(self, box):
        self.instance(box).delete()

    def twin(self, gap):
        """Place a second copy of the array gap nm to the right of the first, both in a new top cell."""
        width = self.array.cell.bbox().width()
        wrapper = self.layout.create_cell("twins")
        for x in (0, width + gap):
            wrapper.insert(db.CellInstArray(self.array.cell.cell_index(), db.Trans(x, 0)))
        self.top = wrapper
        self.lift_labels(wrapper)

    def cut_plate(self, box, hole):
        """Draw one half-unit with a square hole of hole nm in its met3 plate, under the middle of its capm."""
        instance = self.instance(box)
        copy = self.layout.create_cell(f"holed_{box.left}_{box.bottom}")
        copy.copy_tree(instance.cell)
        plate = copy.shapes(self.layout.layer(*LAYERS["met3"]))
        middle = copy.bbox_per_layer(self.layout.layer(*LAYERS["capm"])).center()
        kept = db.Region(plate) - db.Region(db.Box(middle.x - hole // 2, middle.y - hole // 2, middle.x + hole // 2,
                                                     middle.y + hole // 2))
        plate.clear()
        plate.insert(kept)
        instance.cell_index = copy.cell_index()

    def widen_top(self, box, width):
        """Carry the met4 top plate of one left half width nm beyond the right edge of its capm."""
        self.array.cell.shapes(self.layout.layer(*LAYERS["met4"])).insert(
            db.Box(box.right - 100, box.bottom, box.right + width, box.top))

    def isolate_dummy(self, box):
        """Cut the met4 that ties one dummy to the others, 0.7 um to 1.2 um from its capm on every side."""
        shapes = self.array.cell.shapes(self.layout.layer(*LAYERS["met4"]))
        kept = db.Region(shapes) - (db.Region(box.enlarged(1200, 1200)) - db.Region(box.enlarged(700, 700)))
        shapes.clear()
        shapes.insert(kept)

    def label(self, metal, text, box):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(box.center())))

    def drop_labels(self, metal):
        self.array.cell.shapes(self.layout.layer(*LABELS[metal])).clear()

    def gap_under_bridge(self, unit):
        """The row gap above one half of a unit, across the 1.6 um VTOP bridge of its column."""
        box = self.half(unit)
        middle = box.center().x
        return db.Box(middle - 1500, box.top + 300, middle + 1500, box.top + 900)

    def shift_column(self, column_left, dx):
        """Move every half-unit whose capm starts at column_left."""
        boxes = [box for pair in self.array.halves.values() for box in pair] + self.array.dummies
        for box in boxes:
            if box.left == column_left:
                self.move(box, dx)

    def route_under(self, unit, overlap):
        """Carry the unit's first met2 tab overlap nm in under its own capm."""
        box = self.half(unit)
        middle = box.center().y
        left_half = box.center().x * 2 < self.array.cell.bbox().center().x * 2
        if left_half:
            wire = db.Box(box.left - 300, middle - 150, box.left + overlap, middle + 150)
        else:
            wire = db.Box(box.right - overlap, middle - 150, box.right + 300, middle + 150)
        self.array.cell.shapes(self.layout.layer(*LAYERS["met2"])).insert(wire)

    def cut_ring(self, layers, low, high):
        """Cut the ring's left side from low to high nm above its lower edge, on the given layers."""
        outer = self.ring.cell.bbox()
        cut = db.Box(outer.left, outer.bottom + low, self.ring.tap.left + 2000, outer.bottom + high)
        for name in layers:
            shapes = self.ring.cell.shapes(self.layout.layer(*LAYERS[name]))
            kept = db.Region(shapes).merged() - db.Region(cut)
            shapes.clear()
            shapes.insert(kept)

    def left_contacts(self, name):
        """The ring's cuts of one layer on its left side, bottom first."""
        shapes = self.ring.cell.shapes(self.layout.layer(*LAYERS[name]))
        edge = self.ring.tap.left + 1000
        return sorted((shape for shape in shapes.each() if shape.box.right < edge), key=lambda shape: shape.box.bottom)

    def drop_contacts(self, name, count, nudge=0):
        """Remove count neighbouring cuts from the middle of the ring's left side and move the cut above the gap
        up by nudge nm; return the gap left, in nm."""
        cuts = self.left_contacts(name)
        first = len(cuts) // 2 - count // 2
        below, above = cuts[first - 1].box, cuts[first + count].box
        shapes = self.ring.cell.shapes(self.layout.layer(*LAYERS[name]))
        for shape in cuts[first:first + count]:
            shapes.erase(shape)
        cuts[first + count].box = above.moved(0, nudge)
        return above.bottom + nudge - below.top

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def write(self, path, dbu=0.001):
        """Write the layout, in database units of dbu um."""
        if dbu != self.layout.dbu:
            self.layout.transform(db.ICplxTrans(self.layout.dbu / dbu))
            self.layout.dbu = dbu
        self.layout.write(str(path))
        return path


def no_array(path):
    """A GDS with one met1 box and nothing else."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path
