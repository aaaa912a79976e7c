"""Unit to top-plate coupling"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FEMTOFARAD = 1e-15

SCALES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
# Try "meg" ahead of "m", which is milli in SPICE and not mega
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?",
    re.IGNORECASE,
)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Coupling:
    top: str
    coupling_ff: dict
    mean_ff: float
    deviation_ff: dict
    worst_unit: str
    worst_deviation_ff: float


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise NetlistError(f"{text!r} is not a SPICE number")
    mantissa, scale = match.groups()
    value = float(mantissa) * (SCALES[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not a finite number")
    return value


def net_of(node):
    return node.split("__", 1)[0]


def read_lines(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    # Join continuation lines so that a split card is read whole
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))
    return cards


def element_nodes(fields):
    kind = fields[0][0].lower()
    if kind in "crl":
        return fields[1:3]
    if kind == "x":
        # Subcircuit pins run up to the model name, which precedes any parameter
        positional = [field for field in fields[1:] if "=" not in field]
        return positional[:-1]
    return []


def read_cell(path):
    subckt = None
    ports = []
    nets = set()
    between = {}
    stray = None
    state = "before"

    for number, card in read_lines(path):
        fields = card.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()

        # Take the ports of the cell
        if keyword == ".subckt":
            if subckt is not None:
                raise NetlistError(f"line {number}: a second .subckt, the netlist must be flat")
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            subckt = fields[1]
            ports = [net_of(port) for port in fields[2:]]
            nets.update(ports)
            state = "inside"
            continue

        # Track the end of the cell and of the deck
        if keyword == ".ends":
            if state == "before":
                raise NetlistError(f"line {number}: .ends before any .subckt line")
            if state != "inside":
                raise NetlistError(f"line {number}: a second .ends")
            if len(fields) > 2:
                raise NetlistError(
                    f"line {number}: .ends takes at most the cell name: {' '.join(fields)}"
                )
            state = "ended"
            continue
        if keyword == ".end":
            if state == "done":
                raise NetlistError(f"line {number}: a second .end")
            if state != "ended":
                raise NetlistError(f"line {number}: .end comes before the .ends line")
            state = "done"
            continue
        if state in ("ended", "done"):
            raise NetlistError(f"line {number}: {fields[0]} follows the .ends line")

        # Allow control cards such as .option ahead of the cell, but no element.
        # A stray element is reported after the whole deck is read, so that a
        # deck without any .subckt line is reported as such.
        if state == "before":
            if not keyword.startswith(".") and stray is None:
                stray = (number, fields[0])
            continue

        # Refuse a control card inside the cell, which could hide capacitors from this reading
        if keyword.startswith("."):
            raise NetlistError(f"line {number}: {fields[0]} inside the cell is not read")

        nets.update(net_of(node) for node in element_nodes(fields))
        if keyword[0] != "c":
            continue

        # Sum every capacitor by the pair of nets it joins
        if len(fields) != 4:
            raise NetlistError(
                f"line {number}: capacitor {fields[0]} has {len(fields)} fields, expected 4 "
                f"(name, node, node, value): {card}"
            )
        try:
            farads = parse_value(fields[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: capacitor {fields[0]}: {error}") from None
        if farads < 0:
            raise NetlistError(
                f"line {number}: capacitor {fields[0]} has a negative value, {fields[3]}"
            )
        pair = frozenset((net_of(fields[1]), net_of(fields[2])))
        between[pair] = between.get(pair, 0.0) + farads

    if subckt is None:
        raise NetlistError(f"{path} holds no .subckt line")
    if stray is not None:
        raise NetlistError(f"line {stray[0]}: {stray[1]} comes before the .subckt line")
    if state == "inside":
        raise NetlistError(f"{path} has no .ends line and may be cut short")
    return subckt, ports, nets, between


def find_units(subckt, ports, nets, units, prefix):
    unit_name = re.compile(re.escape(prefix) + r"(\d+)")

    # Number every net that carries the unit prefix
    numbers = {}
    for net in sorted(nets):
        match = unit_name.fullmatch(net)
        if match is None:
            continue
        digits = match.group(1)
        if digits != str(int(digits)):
            raise NetlistError(f"unit net {net} is numbered with a leading zero")
        numbers[int(digits)] = net
    if not numbers:
        raise NetlistError(f"no unit nets named {prefix}<n> in {subckt}")
    span = f"{prefix}0..{prefix}{units - 1}"

    # Refuse units past the count
    beyond = [numbers[index] for index in sorted(numbers) if index >= units]
    if beyond:
        raise NetlistError(f"{subckt} has unit nets numbered past {span}: {', '.join(beyond)}")

    # Require each unit exactly once among the ports
    listed = {}
    for port in ports:
        if unit_name.fullmatch(port):
            listed[port] = listed.get(port, 0) + 1
    for index in sorted(numbers):
        count = listed.get(numbers[index], 0)
        if count > 1:
            raise NetlistError(
                f"{numbers[index]} is listed {count} times among the ports of {subckt}"
            )
    missing = [f"{prefix}{index}" for index in range(units) if index not in numbers]
    if missing:
        raise NetlistError(
            f"{subckt} holds {len(numbers)} of the {units} units {span}, "
            f"missing {', '.join(missing)}"
        )
    unlisted = [numbers[index] for index in range(units) if numbers[index] not in listed]
    if unlisted:
        raise NetlistError(f"unit nets missing from the ports of {subckt}: {', '.join(unlisted)}")
    return [numbers[index] for index in range(units)]


def measure(path, units, top="VTOP", prefix="BOT"):
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise ValueError(f"the unit count must be a whole number of 2 or more, not {units!r}")
    if re.fullmatch(re.escape(prefix) + r"\d+", top):
        raise NetlistError(f"top net {top} also matches the unit prefix {prefix}")

    subckt, ports, nets, between = read_cell(path)
    names = find_units(subckt, ports, nets, units, prefix)
    if top not in nets:
        raise NetlistError(f"top net {top} does not appear in {subckt}")

    # Add up each unit against the top net
    coupling_ff = {}
    for unit in names:
        farads = between.get(frozenset((unit, top)))
        if farads is None:
            raise NetlistError(f"{unit} has no capacitor to {top}")
        coupling_ff[unit] = farads / FEMTOFARAD

    # Refuse sums that a working array cannot give
    empty = [unit for unit, value in coupling_ff.items() if value <= 0]
    if empty:
        raise NetlistError(f"coupling to {top} is 0 fF or less on {', '.join(empty)}")
    mean_ff = sum(coupling_ff.values()) / len(coupling_ff)
    huge = [unit for unit, value in coupling_ff.items() if not math.isfinite(value)]
    if huge or not math.isfinite(mean_ff):
        where = ", ".join(huge) or "the mean"
        raise NetlistError(f"coupling to {top} overflows a double on {where}")

    deviation_ff = {unit: value - mean_ff for unit, value in coupling_ff.items()}
    worst_unit = max(deviation_ff, key=lambda unit: abs(deviation_ff[unit]))
    return Coupling(
        top=top,
        coupling_ff=coupling_ff,
        mean_ff=mean_ff,
        deviation_ff=deviation_ff,
        worst_unit=worst_unit,
        worst_deviation_ff=deviation_ff[worst_unit],
    )


def unit_count(text):
    if re.fullmatch(r"0|[1-9][0-9]*", text) is None or int(text) < 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of 2 or more")
    return int(text)


def limit_value(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a finite limit of 0 fF or more")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mbale.checks.coupling",
        description="Wiring capacitance from each unit net to the top plate net of an extracted netlist.",
    )
    parser.add_argument("netlist", help="flat SPICE netlist written by Magic")
    parser.add_argument(
        "--units", type=unit_count, required=True, metavar="N",
        help="number of units in the array, named PREFIX0 to PREFIX(N-1)",
    )
    parser.add_argument("--top", default="VTOP", help="top plate net (default VTOP)")
    parser.add_argument("--prefix", default="BOT", help="unit net prefix (default BOT)")
    parser.add_argument(
        "--limit", type=limit_value,
        help="largest allowed distance of a unit from the mean, in fF (without it, only measure)",
    )
    arguments = parser.parse_args(argv)
    if not arguments.prefix:
        parser.error("--prefix must not be empty")

    try:
        result = measure(arguments.netlist, arguments.units, arguments.top, arguments.prefix)
    except NetlistError as error:
        print(f"coupling FAIL: {error}")
        return 2

    # Print one row per unit
    width = max(len("unit"), *(len(unit) for unit in result.coupling_ff))
    print(f"{'unit':<{width}}  {'coupling_ff':>12}  {'deviation_ff':>12}")
    for unit, value in result.coupling_ff.items():
        print(f"{unit:<{width}}  {value:12.3f}  {result.deviation_ff[unit]:+12.3f}")
    print(f"mean_ff = {result.mean_ff:.3f}")
    print(f"worst_deviation_ff = {result.worst_deviation_ff:+.3f} ({result.worst_unit})")

    # Judge only when a limit is given
    if arguments.limit is None:
        print(f"coupling measured over {len(result.coupling_ff)} units, no limit given")
        return 0
    if abs(result.worst_deviation_ff) > arguments.limit:
        print(
            f"coupling FAIL: {result.worst_unit} lies {abs(result.worst_deviation_ff):.3f} fF "
            f"from the mean of {len(result.coupling_ff)} units, limit {arguments.limit:.3f} fF"
        )
        return 1
    print("coupling PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
