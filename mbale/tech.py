"""SKY130 layers and rules"""

import math

GRID_NM = 5
DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABELS = {
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# Rules in um, each under the kit's rule name
RULES = {
    "m2.1": 0.14,        # met2 width
    "m2.2": 0.14,        # met2 spacing
    "via2.1a": 0.20,     # via2 size, exact
    "via2.2": 0.20,      # via2 spacing
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.5": 0.085,     # met3 enclosure of via2 on two adjacent edges
    "m3.1": 0.30,        # met3 width
    "m3.2": 0.30,        # met3 spacing
    "m3.4": 0.065,       # met3 enclosure of via2
    "via3.1": 0.20,      # via3 size, exact
    "via3.2": 0.20,      # via3 spacing
    "via3.4": 0.06,      # met3 enclosure of via3
    "via3.5": 0.09,      # met3 enclosure of via3 on two adjacent edges
    "m4.1": 0.30,        # met4 width
    "m4.2": 0.30,        # met4 spacing
    "m4.3": 0.065,       # met4 enclosure of via3
    "via4.1": 0.80,      # via4 size, exact
    "via4.2": 0.80,      # via4 spacing
    "via4.4": 0.19,      # met4 enclosure of via4
    "m5.1": 1.60,        # met5 width
    "m5.2": 1.60,        # met5 spacing
    "m5.3": 0.31,        # met5 enclosure of via4
    "capm.1": 1.0,       # capm width
    "capm.2a": 0.84,     # capm spacing
    "capm.2b": 1.2,      # spacing of bottom plates, each capm grown by capm.3
    "capm.3": 0.14,      # met3 enclosure of capm
    "capm.4": 0.14,      # capm enclosure of via3
    "capm.5": 0.14,      # capm spacing to via3 outside it
    "capm.8": 0.14,      # capm spacing to via2, as Magic's deck holds it with the via2 enclosure
    # Magic's deck holds capm.11 at 1.34 um against any unrelated met3, where KLayout's asks 0.5 um.
    "capm.11": 1.34,
}


class LayoutError(ValueError):
    """A size that can't be drawn legally."""


def nm(microns, what="a size"):
    """Microns to an integer count of nm, refusing anything off the 5 nm grid."""
    if isinstance(microns, bool) or not isinstance(microns, (int, float)) or not math.isfinite(microns):
        raise LayoutError(f"{what} must be a finite number of um, not {microns!r}")
    value = microns * 1000
    if abs(value - round(value)) > 1e-6 or round(value) % GRID_NM:
        raise LayoutError(f"{what} of {microns} um is off the {GRID_NM} nm grid")
    return round(value)


def rule_nm(name):
    return nm(RULES[name], name)


def at_least(microns, rule, what):
    if microns < RULES[rule] - 1e-9:
        raise LayoutError(f"{what} of {microns} um is below the kit's minimum of {RULES[rule]} um ({rule})")


# cap_mim_m3_1 at the typical corner, from the kit's models: C = CA (w + DW)(l + DW)
MIM_CA = 2e-15        # F/um2
MIM_DW = 0.15         # um


def mim_side(farads):
    """Least capm side in um, on the grid, of a square capacitor of at least this value."""
    if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not farads > 0 or not math.isfinite(farads):
        raise LayoutError(f"a capacitance must be a positive number of farads, not {farads!r}")
    side = math.sqrt(farads / MIM_CA) - MIM_DW
    return math.ceil(round(side * 1000, 6) / GRID_NM) * GRID_NM / 1000
