"""DAC1 capacitor array and switch array"""

from .. import theory
from ..primitives import cap_array, dac_switches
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


def dac1(layout):
    """The whole DAC1: array, switch row below it, top-plate switches at its top right, and a p-tap ring."""
    drawn = dac_switches.draw(layout, "dac1", UNITS, ROWS, COLUMNS, mim_side(unit_farads() / 2))
    drawn.unit_farads = unit_farads()
    return drawn
