"""DAC1 capacitor array"""

from .. import theory
from ..primitives import cap_array
from ..tech import mim_side

UNITS, ROWS, COLUMNS = 12, 4, 6
BITS = 16


def unit_farads():
    """Cu from the kT/C budget at the hottest corner, with DAC1's own noise counted."""
    sampling = theory.least_sampling_capacitance_with_dac(theory.DESIGN_FULL_SCALE, BITS, theory.DESIGN_CYCLES,
                                                          theory.DESIGN_TEMPERATURE)
    return theory.unit_capacitance(sampling)


def dac1_array(layout):
    side = mim_side(unit_farads() / 2)
    drawn = cap_array.draw(layout, "dac1_array", UNITS, ROWS, COLUMNS, side)
    drawn.unit_farads = unit_farads()
    return drawn
