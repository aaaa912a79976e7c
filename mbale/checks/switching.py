"""Bottom-plate switch timing"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

UNITS = 12
NANOSECOND = 1e-9
FILE_NAME = "switch_check.txt"

# A gate is on once it is 0.4 V past the rail that holds its switch off
GATE_MARGIN = 0.4


class WaveformError(ValueError):
    pass


def column_name(header):
    name = header.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]

    # Take the extracted netlist's flat names, xdut.xsw3_gp, as the schematic's xdut.xsw3.gp
    return re.sub(r"^(xdut\.xsw\d+)_(gp|gn)$", r"\1.\2", name)


def gate(unit, side):
    return f"xdut.xsw{unit}.{side}"


def required_columns(units=UNITS):
    names = ["time", "ph1", "ph2", "xdut.vtop"]
    names += [f"sel{unit}" for unit in range(units)]
    for unit in range(units):
        names += [gate(unit, "gp"), gate(unit, "gn")]
    return names


def read_waveforms(path, units=UNITS):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    # Take the column names from the first line
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path} is empty")
    header_line, header = lines[0]
    names = [column_name(field) for field in header]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"line {header_line}: columns named twice: {', '.join(repeated)}")
    missing = [name for name in required_columns(units) if name not in names]
    if missing:
        raise WaveformError(f"{path} lacks the columns {', '.join(missing)}")

    # Read every data row as numbers
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"line {number}: {len(fields)} fields where the header names {len(names)}"
            )
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"line {number}: {name} reads {field!r}, not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"line {number}: {name} reads {field!r}, not a finite number")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} holds {len(rows)} data rows, too few for a waveform")

    table = np.array(rows)
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError(f"{path}: time does not rise on every row")
    return waves


def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # Interpolate each crossing between the two samples that straddle it
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def intervals_above(time, values, level):
    rises = list(crossings(time, values, level, rising=True))
    falls = list(crossings(time, values, level, rising=False))

    # Open at the first sample or close at the last where the run starts or ends above
    if values[0] > level:
        rises.insert(0, time[0])
    if values[-1] > level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def intervals_below(time, values, level):
    return intervals_above(time, -values, -level)


def intersect(first, second):
    common = []
    for start_first, end_first in first:
        for start_second, end_second in second:
            start = max(start_first, start_second)
            end = min(end_first, end_second)
            if end > start:
                common.append((start, end))
    return common


def longest(intervals):
    return max((end - start for start, end in intervals), default=0.0)


def overlap(time, gp, gn, vdd):
    pmos_on = intervals_below(time, gp, vdd - GATE_MARGIN)
    nmos_on = intervals_above(time, gn, GATE_MARGIN)
    return longest(intersect(pmos_on, nmos_on))


def phases(time, clock, vdd):
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)

    # Close each high phase at its fall, or at the end of the run
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((rise, later[0] if later.size else time[-1]))
    return windows


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def edge_delay(time, values, level, rising, window, what):
    start, stop = window

    # Count a gate already past its level at the phase edge as no delay
    already = value_at(time, values, start)
    if (already > level) if rising else (already <= level):
        return 0.0, True

    edges = crossings(time, values, level, rising)
    edges = edges[(edges > start) & (edges <= stop)]
    if not edges.size:
        direction = "rise" if rising else "fall"
        raise WaveformError(
            f"{what} does not {direction} through {level:.3f} V between "
            f"{start / NANOSECOND:.3f} ns and {stop / NANOSECOND:.3f} ns"
        )
    return float(edges[0] - start), False


def least(delays, what):
    if not delays:
        raise WaveformError(f"no edge gives {what}")
    return min(delays)


def measure(waves, vdd, units=UNITS, report=print):
    time = waves["time"]
    middle = vdd / 2
    first = phases(time, waves["ph1"], vdd)
    second = phases(time, waves["ph2"], vdd)
    if not first:
        raise WaveformError("PH1 never rises through half of VDD")
    if not second:
        raise WaveformError("PH2 never rises through half of VDD")
    report(
        "PH1 rises at " + ", ".join(f"{rise / NANOSECOND:.2f}" for rise, _ in first) + " ns, "
        "PH2 at " + ", ".join(f"{rise / NANOSECOND:.2f}" for rise, _ in second) + " ns"
    )

    # Find the units selected at each PH2 rise, and refuse a SEL that moves while PH2 is high
    selected = [
        {unit for unit in range(units) if value_at(time, waves[f"sel{unit}"], rise) > middle}
        for rise, _ in second
    ]
    for unit in range(units):
        sel = waves[f"sel{unit}"]
        changes = np.concatenate([crossings(time, sel, middle, True), crossings(time, sel, middle, False)])
        for rise, fall in second:
            if np.any((changes > rise) & (changes < fall)):
                raise WaveformError(
                    f"SEL{unit} changes while PH2 is high, from {rise / NANOSECOND:.2f} ns"
                )

    # Time each gate from the rise of its phase
    p2_delays, hold_delays, p1_delays = [], [], []
    unit_rows = {unit: {"p2": [], "hold": [], "p1": []} for unit in range(units)}
    for (rise, fall), chosen in zip(second, selected):
        for unit in range(units):
            if unit in chosen:
                delay, early = edge_delay(
                    time, waves[gate(unit, "gp")], middle, False, (rise, fall),
                    f"GP of unit {unit}, selected in the PH2 rising at {rise / NANOSECOND:.2f} ns",
                )
                key, store = "p2", p2_delays
            else:
                delay, early = edge_delay(
                    time, waves[gate(unit, "gn")], middle, True, (rise, fall),
                    f"GN of unit {unit}, not selected in the PH2 rising at {rise / NANOSECOND:.2f} ns",
                )
                key, store = "hold", hold_delays
            if early:
                report(f"unit {unit} was already on at the PH2 rise at {rise / NANOSECOND:.2f} ns, counted as 0 ns")
            store.append(delay)
            unit_rows[unit][key].append(delay)

    # Time GN from each PH1 that follows a PH2, for the units that PH2 selected
    for rise, fall in first:
        before = [index for index, (rise_two, _) in enumerate(second) if rise_two < rise]
        if not before:
            continue
        for unit in sorted(selected[before[-1]]):
            delay, early = edge_delay(
                time, waves[gate(unit, "gn")], middle, True, (rise, fall),
                f"GN of unit {unit} in the PH1 rising at {rise / NANOSECOND:.2f} ns",
            )
            if early:
                report(f"unit {unit} was already on at the PH1 rise at {rise / NANOSECOND:.2f} ns, counted as 0 ns")
            p1_delays.append(delay)
            unit_rows[unit]["p1"].append(delay)

    # Measure the overlap of each unit
    overlaps = {
        unit: overlap(time, waves[gate(unit, "gp")], waves[gate(unit, "gn")], vdd)
        for unit in range(units)
    }

    # Print one row per unit, in ns
    def shortest(values):
        return f"{min(values) / NANOSECOND:9.3f}" if values else f"{'-':>9}"

    report(f"{'unit':>4}  {'overlap':>9}  {'PH2 on':>9}  {'hold on':>9}  {'PH1 on':>9}")
    for unit in range(units):
        row = unit_rows[unit]
        report(
            f"{unit:>4}  {overlaps[unit] / NANOSECOND:9.3f}  {shortest(row['p2'])}  "
            f"{shortest(row['hold'])}  {shortest(row['p1'])}"
        )

    # Read VTOP after the first reset, since it floats from the operating point until then
    settled = time >= first[0][1]
    if not np.any(settled):
        raise WaveformError("the run ends before the first PH1 falls")

    return {
        "overlap_ns": max(overlaps.values()) / NANOSECOND,
        "p2_delay_ns": least(p2_delays, "the PH2 delay of a selected unit") / NANOSECOND,
        "p1_delay_ns": least(p1_delays, "the PH1 delay of a unit selected before") / NANOSECOND,
        "hold_delay_ns": least(hold_delays, "the PH2 delay of an unselected unit") / NANOSECOND,
        "vtop_min_v": float(np.min(waves["xdut.vtop"][settled])),
    }


def supply(waves, environment):
    peak = float(np.max(waves["ph1"]))
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        if peak <= 0:
            raise WaveformError(f"PH1 never rises above 0 V (peak {peak:.3f} V)")
        return peak, f"taking VDD as {peak:.3f} V, the peak of PH1"
    try:
        vdd = float(text)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise WaveformError(f"SIGNOFF_VDD is not a positive voltage: {text!r}")

    # Refuse clocks that were not fed from the corner's supply
    if abs(peak - vdd) > 0.05 * vdd:
        raise WaveformError(f"PH1 peaks at {peak:.3f} V, but SIGNOFF_VDD is {vdd:.3f} V")
    return vdd, f"taking VDD as {vdd:.3f} V from SIGNOFF_VDD"


def default_path(environment):
    folder = environment.get("SIGNOFF_DIR")
    if folder is None:
        raise WaveformError("give the waveform file, or set SIGNOFF_DIR to the run folder")
    return Path(folder) / FILE_NAME


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mbale.checks.switching",
        description="Overlap and turn-on delays of the DAC1 bottom-plate switches from a wrdata file.",
    )
    parser.add_argument(
        "waveforms", nargs="?",
        help=f"file written by the switch_check bench (default: {FILE_NAME} in $SIGNOFF_DIR)",
    )
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        path = Path(arguments.waveforms) if arguments.waveforms else default_path(environment)
        waves = read_waveforms(path)
        print(f"read {waves['time'].size} samples from {path}")
        vdd, source = supply(waves, environment)
        print(source)
        figures = measure(waves, vdd)
    except WaveformError as error:
        print(f"switching FAIL: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
