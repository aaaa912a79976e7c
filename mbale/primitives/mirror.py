"""Current mirror 1:N"""

from ..devices import mos
from ..tech import LayoutError
from . import fingers


def name_of(kind, width, length, ratio, units, ring=None):
    """Cell name from the parameters."""
    def text(value):
        return f"{value:g}".replace(".", "p")
    name = f"mirror_{kind}_1to{ratio}_u{units}_w{text(width)}_l{text(length)}"
    return name + (f"_{ring}" if ring else "")


def spread(count, length):
    """Indices of count places spread evenly over length."""
    return {int((index + 0.5) * length / count) for index in range(count)}


def pattern(ratio, units):
    """Letters of the two-finger groups in one row, R for the reference and O for the output, as a palindrome so
    both centroids sit on the row's centre. A count that allows no palindrome is refused."""
    for value, what in ((ratio, "ratio"), (units, "reference unit count")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise LayoutError(f"the {what} must be a whole number of 1 or more, not {value!r}")
    reference, output = units, ratio * units
    if reference % 2 and output % 2:
        raise LayoutError(f"{reference} reference and {output} output units are both odd, so no order of them is "
                          "symmetric about its centre; use an even unit count")
    half = (reference + output) // 2
    places = spread(reference // 2, half) if reference // 2 else set()
    left = ["R" if index in places else "O" for index in range(half)]
    middle = ["R"] if reference % 2 else (["O"] if output % 2 else [])
    return left + middle + left[::-1]


def draw(layout, kind="nfet", width=1.0, length=0.15, ratio=2, units=1, ring=None, ring_width=0.41, name=None,
         labels=True):
    """A 1:ratio mirror of two-finger unit groups of width x length um fingers in one row, units groups in the
    diode-connected reference and ratio x units in the output, with a common source.

    Pins on met3: D0 (the reference's drain and every gate), D1, S and B, plus VSS or VDD for a ring that is not of
    the body's own tap kind."""
    mos.check(kind, width, length, 1)
    letters = pattern(ratio, units)
    name = name or name_of(kind, width, length, ratio, units, ring)
    return fingers.assemble(layout, name, kind, width, length, [letters], {"R": "D0", "O": "D0"},
                            {"R": "D0", "O": "D1"}, {"R": "S", "O": "S"}, "B", ["D0", "D1", "S", "B"], ring,
                            ring_width, labels)
