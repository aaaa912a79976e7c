"""Hand estimates of the charge that DAC1's top-plate switches move into VX

The settling row of the specification counts every charge that reaches VX after the transfer. Two such charges
are estimated here from the kit's model card of nfet_01v8 in its 1 um to 3 um bin (nshort_model.32 of the
continuous model set, which both MDUMP and its dummy fall in), for the hand checks of the DAC1 datasheet:

- the step when a switch's gate falls: half its channel charge and its overlap charge on the VX side,
- the charge that VTOP's dip in PH1 couples into VX through a capacitance between the two nets.
"""

import numbers

EPSILON_OXIDE = 3.9 * 8.854e-12        # F/m
TOXE = 4.148e-9                        # m, toxe of nshort_model.32
OVERLAP = 2.449068e-10                 # F/m, cgso = cgdo of nshort_model.32 at tt
DLC = 9.87908e-9                       # m, dlc of nshort_model.32: the gate length of the charge model is L - 2 dlc

# Threshold of MDUMP at tt with its source at VCMI, from the parts worked in the guide "DAC1 charge path time
# constant": binned vth0 0.4429 V, body effect and lateral doping 0.340 V, narrow width and short channel 0.003 V,
# temperature 0.002 V
THRESHOLD_TT = 0.788


class ChargeError(ValueError):
    """A size or voltage that the estimate can't take."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value > 0:
        raise ChargeError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def channel_fc(width_um, length_um, overdrive_v):
    """Channel charge of an on nfet in fC: C_ox W (L - 2 dlc) (V_GS - V_th)."""
    width, length = _positive("width", width_um) * 1e-6, _positive("length", length_um) * 1e-6
    overdrive = _positive("overdrive", overdrive_v)
    if length <= 2 * DLC:
        raise ChargeError(f"length {length_um} um is not longer than 2 dlc")
    return EPSILON_OXIDE / TOXE * width * (length - 2 * DLC) * overdrive * 1e15


def overlap_fc(width_um, swing_v):
    """Charge through one overlap of an nfet's gate whose gate swings by swing_v, in fC."""
    return OVERLAP * _positive("width", width_um) * 1e-6 * _positive("swing", swing_v) * 1e15


def switch_step_fc(width_um, length_um, overdrive_v, swing_v):
    """Charge that a switch between VX and a capacitor leaves in VX as its gate falls, in fC: half its channel
    charge and the charge through its overlap on the VX side."""
    return channel_fc(width_um, length_um, overdrive_v) / 2 + overlap_fc(width_um, swing_v)


def dummy_step_fc(width_um, length_um, overdrive_v, swing_v):
    """Charge that a dummy with source and drain on VX takes from VX as its gate rises, in fC: all of its channel
    charge and the charge through both overlaps."""
    return channel_fc(width_um, length_um, overdrive_v) + 2 * overlap_fc(width_um, swing_v)


def coupled_fc(farads, dip_v):
    """Charge that a dip of dip_v on one net couples through farads into a net held fixed, in fC."""
    return _positive("capacitance", farads) * _positive("dip", dip_v) * 1e15
