"""SKY130 layers and rules"""

import math

GRID_NM = 5
DBU_UM = 0.001

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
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
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# Rules in um that the drawing uses, each under the kit's rule name
RULES = {
    "nwell.1": 0.84,     # nwell width
    "nwell.2a": 1.27,    # nwell spacing
    "difftap.1": 0.15,   # diffusion and tap width
    "difftap.2": 0.42,   # transistor width
    "difftap.3": 0.27,   # diffusion and tap spacing
    "difftap.8": 0.18,   # nwell enclosure of p-diffusion
    "difftap.9": 0.34,   # n-diffusion spacing to nwell
    "difftap.10": 0.18,  # nwell enclosure of n-tap
    "difftap.11": 0.13,  # p-tap spacing to nwell
    "poly.1a": 0.15,     # poly width, the least gate length
    "poly.2": 0.21,      # poly spacing
    "poly.4": 0.075,     # poly spacing to diffusion
    "poly.7": 0.25,      # diffusion extension beyond a gate
    "poly.8": 0.13,      # poly extension beyond diffusion
    "licon.1": 0.17,     # licon size, exact
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diffusion enclosure of licon
    "licon.5c": 0.06,    # diffusion enclosure of licon in one direction
    "licon.7": 0.12,     # tap enclosure of licon in one direction
    "licon.8": 0.05,     # poly enclosure of licon
    "licon.8a": 0.08,    # poly enclosure of licon in one direction
    "licon.9": 0.235,    # poly licon spacing to p-diffusion, with psdm.5a
    "licon.11": 0.055,   # diffusion licon spacing to a gate
    "licon.14": 0.19,    # poly licon spacing to diffusion
    "npc.1": 0.27,       # npc width
    "npc.2": 0.27,       # npc spacing
    "nsd.1": 0.38,       # implant width, also psd
    "nsd.2": 0.38,       # implant spacing, also psd
    "nsd.5a": 0.125,     # implant enclosure of diffusion or tap
    "li.1": 0.17,        # li1 width
    "li.3": 0.17,        # li1 spacing
    "li.5": 0.08,        # li1 enclosure of licon in one direction
    "li.6": 0.0561,      # li1 area, um2
    "ct.1": 0.17,        # mcon size, exact
    "ct.2": 0.19,        # mcon spacing
    "m1.1": 0.14,        # met1 width
    "m1.2": 0.14,        # met1 spacing
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon in one direction
    "m1.6": 0.083,       # met1 area, um2
    "via.1a": 0.15,      # via size, exact
    "via.2": 0.17,       # via spacing
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via in one direction
    "m2.1": 0.14,        # met2 width
    "m2.2": 0.14,        # met2 spacing
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,       # met2 enclosure of via in one direction
    "m2.6": 0.0676,      # met2 area, um2
    "via2.1a": 0.20,     # via2 size, exact
    "via2.2": 0.20,      # via2 spacing
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.4a": 0.085,    # met2 enclosure of via2 on one of two adjacent sides
    "via2.5": 0.065,     # met3 enclosure of via2
    "m3.1": 0.30,        # met3 width
    "m3.2": 0.30,        # met3 spacing
    "via3.1": 0.20,      # via3 size, exact
    "via3.2": 0.20,      # via3 spacing
    "via3.5": 0.09,      # met3 enclosure of via3 on one of two adjacent sides
    "m3.6": 0.24,        # met3 area, um2
    "m4.4a": 0.24,       # met4 area, um2
    "m4.3": 0.065,       # met4 enclosure of via3
    "via4.1": 0.80,      # via4 size, exact
    "via4.2": 0.80,      # via4 spacing
    "via4.4": 0.19,      # met4 enclosure of via4
    "m5.3": 0.31,        # met5 enclosure of via4
    "m5.1": 1.60,        # met5 width
    "m5.2": 1.60,        # met5 spacing
    "capm.1": 1.0,       # capm width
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


# cap_mim_m3_1 in the kit's continuous models, C = Ca (w + dw)(l + dw), as (Ca in F/um2, dw in um)
MIM_CORNERS = {
    "low": (1.78e-15, 0.055),
    "typical": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
}


def mim_farads(width, length, corner="typical"):
    """Capacitance of one cap_mim_m3_1 of width x length um at a capacitor corner."""
    if corner not in MIM_CORNERS:
        raise LayoutError(f"no capacitor corner {corner!r}, only {', '.join(MIM_CORNERS)}")
    area_farads, delta = MIM_CORNERS[corner]
    return area_farads * (width + delta) * (length + delta)


def mim_side(farads, corner="low"):
    """Least capm side in um, on the grid, of a square capacitor of at least this value at the corner.

    The default is the low-capacitance corner, so the value holds at every corner."""
    if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not farads > 0 or not math.isfinite(farads):
        raise LayoutError(f"a capacitance must be a positive number of farads, not {farads!r}")
    if corner not in MIM_CORNERS:
        raise LayoutError(f"no capacitor corner {corner!r}, only {', '.join(MIM_CORNERS)}")
    area_farads, delta = MIM_CORNERS[corner]
    side = math.sqrt(farads / area_farads) - delta
    return math.ceil(round(side * 1000, 6) / GRID_NM) * GRID_NM / 1000
