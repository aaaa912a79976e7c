"""MIM capacitor cap_mim_m3_1"""

import dataclasses

import klayout.db as db

from ..tech import LAYERS, RULES, LayoutError, at_least, nm, rule_nm

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Extra distance from the capm edge to the via3 grid, beyond capm.4 and m4.3, in nm
CONTACT_INSET = 160


@dataclasses.dataclass
class Mim:
    """One drawn capacitor: its cell, and its capm and met3 plate boxes in nm."""

    cell: db.Cell
    capm: db.Box
    plate: db.Box
    width: float
    length: float


def via_grid(box, size, space, inset):
    """Cut boxes of a centred grid inside box, at most one cut per size + space."""
    pitch = size + space
    columns = (box.width() - 2 * inset - size) // pitch + 1
    rows = (box.height() - 2 * inset - size) // pitch + 1
    if columns < 1 or rows < 1:
        raise LayoutError(f"no {size} nm cut fits in {box.width()} by {box.height()} nm with {inset} nm inset")
    left = box.left + (box.width() - (columns - 1) * pitch - size) // 2
    bottom = box.bottom + (box.height() - (rows - 1) * pitch - size) // 2
    left -= left % 5
    bottom -= bottom % 5
    return [db.Box(left + c * pitch, bottom + r * pitch, left + c * pitch + size, bottom + r * pitch + size)
            for c in range(columns) for r in range(rows)]


def check(width, length, enclosure, via_pitch):
    """Refuse illegal sizes before anything is drawn."""
    for value, what in ((width, "capm width"), (length, "capm length")):
        nm(value, what)
        at_least(value, "capm.1", what)
    for value in enclosure:
        nm(value, "plate enclosure")
        at_least(value, "capm.3", "plate enclosure")
    nm(via_pitch, "via3 pitch")
    at_least(via_pitch, "via3.1", "via3 pitch")
    least_pitch = RULES["via3.1"] + RULES["via3.2"]
    if via_pitch < least_pitch - 1e-9:
        raise LayoutError(f"via3 pitch of {via_pitch} um is below via3.1 plus via3.2 ({least_pitch:g} um)")
    if min(width, length) < 2 * RULES["capm.4"] + RULES["via3.1"] - 1e-9:
        raise LayoutError(f"a capm of {width} by {length} um holds no via3 inside capm.4")


def draw(layout, name, width, length, enclosure=(0.2, 0.2, 0.2, 0.2), via_pitch=2.0):
    """One capacitor with its plate, via3 grid and met4 top plate. enclosure is left, bottom, right, top in um."""
    check(width, length, enclosure, via_pitch)
    cell = layout.create_cell(name)
    capm = db.Box(0, 0, nm(width), nm(length))
    left, bottom, right, top = (nm(value) for value in enclosure)
    plate = db.Box(-left, -bottom, capm.right + right, capm.top + top)

    # Plates
    cell.shapes(layout.layer(*LAYERS["met3"])).insert(plate)
    cell.shapes(layout.layer(*LAYERS["capm"])).insert(capm)
    cell.shapes(layout.layer(*LAYERS["met4"])).insert(capm)

    # Top plate contacts
    size = rule_nm("via3.1")
    inset = max(rule_nm("capm.4"), rule_nm("m4.3")) + CONTACT_INSET
    cuts = layout.layer(*LAYERS["via3"])
    for cut in via_grid(capm, size, nm(via_pitch) - size, inset):
        cell.shapes(cuts).insert(cut)
    return Mim(cell, capm, plate, width, length)
