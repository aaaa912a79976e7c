"""DAC2 capacitor array and switch array"""

from ..primitives import cap_array, dac_switches
from ..tech import mim_side
from .dac1 import unit_farads

# Four of DAC1's units, their eight half-units in a 4 x 2 core
UNITS, ROWS, COLUMNS = 4, 2, 4

# DAC1's top-plate switches but for three. The narrow VX switch and its dummy are half as wide, because at a
# third of DAC1's charge the glitch of their opening at the end of PH2 reached past 0.01 % of the period's
# charge. The VCMI switch has twice the fingers, so that VTOP dips less in PH1 when the plates return.
RESET_SWITCH = (5.0, 0.15, 6)
DUMP_SWITCH = (1.25, 0.15, 1)
DUMMY_SWITCH = (0.7, 0.15, 1)


def dac2_array(layout):
    side = mim_side(unit_farads() / 2)
    drawn = cap_array.draw(layout, "dac2_array", UNITS, ROWS, COLUMNS, side)
    drawn.unit_farads = unit_farads()
    return drawn


def dac2(layout):
    """The whole DAC2, drawn as DAC1 with four units: array, switch row, top-plate switches and a p-tap ring."""
    drawn = dac_switches.draw(layout, "dac2", UNITS, ROWS, COLUMNS, mim_side(unit_farads() / 2), reset=RESET_SWITCH,
                              dump=DUMP_SWITCH, dummy=DUMMY_SWITCH)
    drawn.unit_farads = unit_farads()
    return drawn
