"""Matched MOS pair"""

from ..devices import mos
from ..tech import LayoutError
from . import fingers

PATTERNS = ("ABAB", "ABBA")


def name_of(kind, width, length, fingers_each, pattern, shared_source=True, ring=None):
    """Cell name from the parameters."""
    def text(value):
        return f"{value:g}".replace(".", "p")
    name = f"pair_{kind}_{pattern.lower()}_w{text(width)}_l{text(length)}_f{fingers_each}"
    name += "" if shared_source else "_sep"
    return name + (f"_{ring}" if ring else "")


def rows(fingers_each, pattern):
    """Device letters of the two-finger groups in each row.

    ABAB alternates the devices along one row. ABBA puts k groups of each device in each of two rows, the second
    row being the first with A and B exchanged, so both centroids fall on the centre for any k."""
    if pattern not in PATTERNS:
        raise LayoutError(f"no pair pattern {pattern!r}, only {', '.join(PATTERNS)}")
    if isinstance(fingers_each, bool) or not isinstance(fingers_each, int) or fingers_each < 2:
        raise LayoutError(f"each device needs a whole number of 2 or more fingers, not {fingers_each!r}")
    if fingers_each % 2:
        raise LayoutError(f"{fingers_each} fingers per device don't make two-finger groups around a drain, so "
                          "the devices can't share sources symmetrically")
    groups = fingers_each // 2
    if pattern == "ABAB":
        return [list("AB" * groups)]
    if groups % 2:
        raise LayoutError(f"{fingers_each} fingers per device don't split into equal halves of two-finger groups "
                          "over two rows; ABBA needs a multiple of 4")
    each = groups // 2
    first = list("ABBA" * (each // 2) + "AB" * (each % 2))
    second = ["B" if letter == "A" else "A" for letter in first]
    return [first, second]


def draw(layout, kind="nfet", width=1.0, length=0.15, fingers_each=2, pattern="ABAB", shared_source=True,
         ring=None, ring_width=0.41, name=None, labels=True):
    """A matched pair of fingers_each fingers of width x length um per device, in two-finger groups.

    Pins on met3: DA, DB, GA, GB, the source S (SA and SB when shared_source is False) and the body B, plus
    VSS or VDD for a ring that is not of the body's own tap kind."""
    mos.check(kind, width, length, 1)
    pattern_rows = rows(fingers_each, pattern)
    name = name or name_of(kind, width, length, fingers_each, pattern, shared_source, ring)
    sources = {"A": "S", "B": "S"} if shared_source else {"A": "SA", "B": "SB"}
    order = ["GA", "GB", "DA", "DB"] + list(dict.fromkeys(sources.values())) + ["B"]
    return fingers.assemble(layout, name, kind, width, length, pattern_rows, {"A": "GA", "B": "GB"},
                            {"A": "DA", "B": "DB"}, sources, "B", order, ring, ring_width, labels)
