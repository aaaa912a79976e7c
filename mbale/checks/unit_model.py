"""Unit charges against the MIM model"""

import dataclasses
import math
import re
import sys
from pathlib import Path

from ..tech import MIM_CORNERS
from ..theory import DESIGN_VREFN, DESIGN_VREFP
from . import run_arguments, widest
from .coupling import NetlistError, element_nodes, net_of, parse_value, read_cell, read_lines, unit_count

UNITS = 12
CODES = UNITS + 1
PROG = "python3 -m mbale.checks.unit_model"
DESCRIPTION = "Compares the unit charges of a units run with 2 Ca (w + dw)(l + dw) plus each unit's wiring."
MIM = "sky130_fd_pr__cap_mim_m3_1"
TOP, VX = "vtop", "VX"
CAP_FILE = re.compile(r"parameters_cap_(nom|high|low)\.spice")
CAP_CORNER = {"nom": "typical", "high": "high", "low": "low"}
MICRONS = re.compile(r"([wl])=(\S+)", re.IGNORECASE)


class ChargeError(ValueError):
    pass


def read_charges(path, count):
    """The second column of a two-column wrdata file, exactly count rows."""
    try:
        rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    except OSError as error:
        raise ChargeError(f"cannot read {path}: {error}") from None
    if len(rows) != count:
        raise ChargeError(f"{path} holds {len(rows)} rows, expected {count}")
    values = []
    for number, row in enumerate(rows, start=1):
        try:
            index, value = float(row[0]), float(row[1])
        except (IndexError, ValueError):
            raise ChargeError(f"{path} line {number} is not 'index charge': {' '.join(row)}") from None
        if len(row) != 2 or index != number - 1 or not math.isfinite(value):
            raise ChargeError(f"{path} line {number} is not 'index charge': {' '.join(row)}")
        values.append(value)
    return values


def cap_corner(deck):
    """The capacitor corner of a run, from the kit's parameter file that its deck includes."""
    try:
        found = set(CAP_FILE.findall(Path(deck).read_text()))
    except OSError as error:
        raise ChargeError(f"cannot read {deck}: {error}") from None
    if len(found) != 1:
        raise ChargeError(f"{deck} includes {len(found)} capacitor parameter files, expected 1")
    return CAP_CORNER[found.pop()]


def mim_farads(cells, corner, units=UNITS):
    """Model capacitance of the MIMs between VTOP and each unit's bottom plate, by unit."""
    area_farads, delta = MIM_CORNERS[corner]
    farads = {}
    for number, card in read_lines(cells):
        fields = card.split()
        if not fields or fields[0][0] not in "xX" or MIM not in fields:
            continue
        sizes = dict((key.lower(), parse_value(value)) for key, value in MICRONS.findall(card))
        if set(sizes) != {"w", "l"}:
            raise ChargeError(f"{cells} line {number}: a MIM without both w and l")
        nets = {net_of(node) for node in element_nodes(fields)}
        bottoms = [net for net in nets if re.fullmatch(r"bot\d+", net)]
        if TOP not in nets or len(bottoms) != 1:
            continue
        unit = int(bottoms[0][3:])
        farads[unit] = farads.get(unit, 0.0) + area_farads * (sizes["w"] + delta) * (sizes["l"] + delta)
    beyond = sorted(unit for unit in farads if unit >= units)
    if beyond:
        raise ChargeError(f"{cells} has a MIM from {TOP} to bot{beyond[0]}, past the {units} units")
    missing = [unit for unit in range(units) if unit not in farads]
    if missing:
        raise ChargeError(f"{cells} has no MIM from {TOP} to bot{missing[0]}")
    return farads


def compare(folder, count=UNITS):
    folder = Path(folder)
    corner = cap_corner(folder / "run.sp")
    mims = mim_farads(folder / "cells.spice", corner, count)
    _, _, _, between = read_cell(folder / "cells.spice")
    units = read_charges(folder / "units.txt", count)
    codes = read_charges(folder / "codes.txt", count + 1)

    # Model of each unit, with its wiring to VTOP and to VX, in fC
    step = DESIGN_VREFP - DESIGN_VREFN
    model = []
    for unit in range(count):
        wiring = sum(between.get(frozenset((f"bot{unit}", net)), 0.0) for net in (TOP, VX))
        model.append(1e15 * step * (mims[unit] + wiring))

    # Take the code-0 charge out of every unit, as the loop does
    offset = codes[0]
    weights = [charge - offset for charge in units]
    errors = [weight / expected - 1 for weight, expected in zip(weights, model)]
    worst = widest(errors)
    deviations = code_deviations(units, codes)

    # The same before the VX switch opens at the end of PH2
    ph2 = code_deviations(read_charges(folder / "ph2_units.txt", count),
                          read_charges(folder / "ph2_codes.txt", count + 1))
    return Comparison(corner, model, weights, errors, worst, deviations[widest(deviations)], ph2[widest(ph2)], offset,
                      units, codes)


@dataclasses.dataclass
class Comparison:
    """What one units run gives against the model, charges in fC."""

    corner: str
    model: list
    weights: list
    errors: list
    worst: int
    deviation: float
    ph2_deviation: float
    offset: float
    units: list
    codes: list


def full_scale(codes):
    """Q(N) - Q(0) of N units, which must be positive."""
    full = codes[-1] - codes[0]
    if not full > 0:
        raise ChargeError(f"the full-scale charge is {full:.4g} fC, not positive")
    return full


def off_line(values):
    """Each value less the straight line through the first and the last."""
    last = len(values) - 1
    return [(values[index] - values[0] - index * (values[last] - values[0]) / last) for index in range(len(values))]


def code_linearity(units, codes):
    """Each code's deviation from the sum of its units, less the straight line through the deviations of codes 0
    and N, in ppm of the full-scale charge Q(N) - Q(0). The line is a gain error of every unit alike."""
    full = full_scale(codes)
    return [1e6 * value / full for value in off_line(code_deviations(units, codes))]


def endpoint_linearity(codes):
    """Each code charge against the line through codes 0 and N, in ppm of the full-scale charge. It holds the
    mismatch of the units in the bench's fixed order as well as any charge that depends on the code alone."""
    full = full_scale(codes)
    return [1e6 * value / full for value in off_line(codes)]


def code_deviations(units, codes):
    """Each code's charge less the code-0 charge and less its units 0 to n - 1, each without the code-0 charge."""
    offset = codes[0]
    return [codes[code] - offset - sum(charge - offset for charge in units[:code]) for code in range(len(codes))]


def main(argv=None):
    def options(parser):
        parser.add_argument("--units", type=unit_count, default=UNITS, metavar="N",
                            help=f"the number of units of the array (default {UNITS})")

    arguments = run_arguments(PROG, DESCRIPTION, argv, options)
    folder = arguments.folder

    try:
        found = compare(folder, arguments.units)
        linearity = code_linearity(found.units, found.codes)
        endpoint = endpoint_linearity(found.codes)
    except (ChargeError, NetlistError) as error:
        print(f"unit_model FAIL: {error}")
        return 2

    # Print one row per unit and per code, then the figures
    print(f"capacitor corner {found.corner}")
    print(f"{'unit':>4}  {'model_fc':>10}  {'measured_fc':>11}  {'error_ppm':>9}")
    for unit in range(arguments.units):
        print(f"{unit:>4}  {found.model[unit]:10.3f}  {found.weights[unit]:11.3f}  {1e6 * found.errors[unit]:9.1f}")
    deviations = code_deviations(found.units, found.codes)
    print(f"{'code':>4}  {'charge_fc':>11}  {'deviation_fc':>12}  {'linearity_ppm':>13}  {'endpoint_ppm':>12}")
    for code in range(arguments.units + 1):
        print(f"{code:>4}  {found.codes[code]:11.3f}  {deviations[code]:12.4f}  {linearity[code]:13.2f}  "
              f"{endpoint[code]:12.2f}")
    worst_code = widest(linearity)
    print(f"offset_fc = {found.offset:.4f}")
    print(f"model_error_pct = {100 * found.errors[found.worst]:.5f}")
    print(f"code_deviation_fc = {found.deviation:.4f}")
    print(f"ph2_code_deviation_fc = {found.ph2_deviation:.4f}")
    print(f"code_linearity_ppm = {abs(linearity[worst_code]):.3f}")
    print(f"code_endpoint_ppm = {abs(endpoint[widest(endpoint)]):.3f}")
    print(f"worst unit {found.worst}, worst code {worst_code} at {linearity[worst_code]:+.3f} ppm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
