"""Unit to top-plate coupling tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from mbale.checks import coupling

CASES = Path(__file__).parent / "cases" / "coupling"
ROOT = Path(__file__).parent.parent


def run(capsys, name, *options):
    code = coupling.main([str(CASES / name), *options])
    lines = capsys.readouterr().out.splitlines()
    print(f"{name}: exit {code}, {lines[-1]}")
    return code, lines


# Value parser

@pytest.mark.parametrize(
    "text, farads",
    [
        ("1", 1.0),
        ("-2.5", -2.5),
        ("+.5", 0.5),
        ("5.", 5.0),
        ("1.92679e-14", 1.92679e-14),
        ("7.871E-17", 7.871e-17),
        ("2.5f", 2.5e-15),
        ("2.5F", 2.5e-15),
        ("3p", 3e-12),
        ("4n", 4e-9),
        ("5u", 5e-6),
        ("6m", 6e-3),
        ("6M", 6e-3),
        ("7k", 7e3),
        ("8meg", 8e6),
        ("8MEG", 8e6),
        ("9g", 9e9),
        ("1t", 1e12),
        ("1.5e3f", 1.5e-12),
    ],
)
def test_parse_value(text, farads):
    assert coupling.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize(
    "text",
    ["", "f", "abc", "1x", "1.2.3", "--1", "1e", "1 f", "1megf", "nan", "inf", "-inf", "1e999"],
)
def test_parse_value_rejects(text):
    with pytest.raises(coupling.NetlistError):
        coupling.parse_value(text)


def test_net_of():
    assert coupling.net_of("BOT10__label10xt1") == "BOT10"
    assert coupling.net_of("VTOP__label12xt7__x") == "VTOP"
    assert coupling.net_of("untied_substrate") == "untied_substrate"


# Passing inputs

def test_clean_by_hand(capsys):
    # 10 + 10.2 + 9.9 + 9.9 = 40 fF over four units, so the mean is 10 fF
    result = coupling.measure(CASES / "clean.spice")
    expected = {"BOT0": 10.0, "BOT1": 10.2, "BOT2": 9.9, "BOT3": 9.9}
    assert list(result.coupling_ff) == list(expected)
    for unit, value in expected.items():
        assert result.coupling_ff[unit] == pytest.approx(value, abs=1e-9)
    assert result.mean_ff == pytest.approx(10.0, abs=1e-9)
    assert result.worst_unit == "BOT1"
    assert result.worst_deviation_ff == pytest.approx(0.2, abs=1e-9)

    code, lines = run(capsys, "clean.spice")
    assert code == 0
    assert lines[0].split() == ["unit", "coupling_ff", "deviation_ff"]
    assert lines[1].split() == ["BOT0", "10.000", "+0.000"]
    assert lines[2].split() == ["BOT1", "10.200", "+0.200"]
    assert lines[3].split() == ["BOT2", "9.900", "-0.100"]
    assert lines[-3] == "mean_ff = 10.000"
    assert lines[-2] == "worst_deviation_ff = +0.200 (BOT1)"
    assert lines[-1] == "coupling PASS"


def test_just_past_limit_fails(capsys):
    result = coupling.measure(CASES / "limit_over.spice")
    assert result.mean_ff == pytest.approx(20.505, abs=1e-9)
    assert result.worst_deviation_ff == pytest.approx(1.01, abs=1e-9)

    code, lines = run(capsys, "limit_over.spice", "--limit", "1.0")
    assert code == 1
    assert lines[-1].startswith("coupling FAIL: BOT2 lies 1.010 fF")


def test_just_inside_limit_passes(capsys):
    result = coupling.measure(CASES / "limit_under.spice")
    assert result.worst_deviation_ff == pytest.approx(0.99, abs=1e-9)

    code, lines = run(capsys, "limit_under.spice", "--limit", "1.0")
    assert code == 0
    assert lines[-1] == "coupling PASS"


def test_limit_option_is_used(capsys):
    code, lines = run(capsys, "limit_over.spice", "--limit", "1.02")
    assert code == 0
    code, lines = run(capsys, "limit_under.spice", "--limit", "0.98")
    assert code == 1


@pytest.mark.parametrize(
    "name, unit, deviation",
    [
        ("high_first.spice", "BOT0", 1.2),
        ("high_last.spice", "BOT4", 1.2),
        ("low_first.spice", "BOT0", -1.2),
        ("low_last.spice", "BOT4", -1.2),
    ],
)
def test_worst_whatever_order_and_sign(capsys, name, unit, deviation):
    # Every case sums to 150 fF over five units, so the mean is 30 fF
    result = coupling.measure(CASES / name)
    assert result.mean_ff == pytest.approx(30.0, abs=1e-9)
    assert result.worst_unit == unit
    assert result.worst_deviation_ff == pytest.approx(deviation, abs=1e-9)

    code, lines = run(capsys, name)
    assert code == 1
    assert lines[-2] == f"worst_deviation_ff = {deviation:+.3f} ({unit})"
    assert lines[-1].startswith(f"coupling FAIL: {unit} lies 1.200 fF")


def test_pieces_are_summed():
    result = coupling.measure(CASES / "pieces.spice")
    assert result.coupling_ff["BOT0"] == pytest.approx(10.0, abs=1e-9)
    assert result.coupling_ff["BOT1"] == pytest.approx(10.0, abs=1e-9)
    assert result.worst_deviation_ff == pytest.approx(0.0, abs=1e-9)


def test_other_capacitors_do_not_count():
    result = coupling.measure(CASES / "excluded.spice")
    assert result.coupling_ff == pytest.approx({"BOT0": 12.0, "BOT1": 11.0}, abs=1e-9)
    assert result.mean_ff == pytest.approx(11.5, abs=1e-9)


def test_unit_ten_is_not_unit_one():
    result = coupling.measure(CASES / "eleven_units.spice")
    assert len(result.coupling_ff) == 11
    assert result.coupling_ff["BOT1"] == pytest.approx(10.0, abs=1e-9)
    assert result.coupling_ff["BOT10"] == pytest.approx(12.0, abs=1e-9)
    assert result.mean_ff == pytest.approx(112.0 / 11, abs=1e-9)
    assert result.worst_unit == "BOT10"


def test_top_and_prefix_options(capsys):
    code, lines = run(capsys, "custom_nets.spice", "--top", "TOPPLATE", "--prefix", "UNIT")
    assert code == 0
    assert lines[1].split() == ["UNIT0", "5.000", "-0.250"]
    assert lines[2].split() == ["UNIT1", "5.500", "+0.250"]
    assert lines[-3] == "mean_ff = 5.250"


def test_continuation_line():
    result = coupling.measure(CASES / "continued.spice")
    assert result.coupling_ff["BOT0"] == pytest.approx(8.0, abs=1e-9)


# Inputs that must fail

@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.spice", "cannot read"),
        (".", "cannot read"),
        ("not_text.spice", "cannot read"),
        ("empty.spice", "no .subckt line"),
        ("no_subckt.spice", "no .subckt line"),
        ("no_ends.spice", "no .ends line"),
        ("fields_short.spice", "has 3 fields"),
        ("fields_long.spice", "has 5 fields"),
        ("value_word.spice", "'ten' is not a SPICE number"),
        ("value_nan.spice", "'nan' is not a SPICE number"),
        ("value_inf.spice", "'inf' is not a SPICE number"),
        ("value_overflow.spice", "'1e999' is not a finite number"),
        ("value_suffix.spice", "'10x' is not a SPICE number"),
        ("gap.spice", "missing BOT2"),
        ("from_one.spice", "missing BOT0"),
        ("leading_zero.spice", "BOT01 is numbered with a leading zero"),
        ("one_unit.spice", "only one unit net (BOT0)"),
        ("no_coupling.spice", "BOT2 has no capacitor to VTOP"),
        ("unlisted_unit.spice", "BOT2 has no capacitor to VTOP"),
        ("no_top.spice", "top net VTOP does not appear"),
        ("no_units.spice", "no unit nets named BOT<n>"),
    ],
)
def test_bad_input_fails(capsys, name, message):
    with pytest.raises(coupling.NetlistError, match=re.escape(message)):
        coupling.measure(CASES / name)

    code, lines = run(capsys, name)
    assert code == 2
    assert len(lines) == 1
    assert lines[0].startswith("coupling FAIL: ")
    assert "PASS" not in lines[0]


@pytest.mark.parametrize("limit", ["-1", "nan", "inf", "one"])
def test_bad_limit_is_refused(capsys, limit):
    with pytest.raises(SystemExit) as stop:
        coupling.main([str(CASES / "clean.spice"), "--limit", limit])
    assert stop.value.code != 0


def test_top_matching_prefix_is_refused():
    with pytest.raises(coupling.NetlistError, match="also matches the unit prefix"):
        coupling.measure(CASES / "clean.spice", top="BOT0")


# Module entry point

def test_command_line():
    for name, expected in [("clean.spice", 0), ("limit_over.spice", 1), ("gap.spice", 2)]:
        finished = subprocess.run(
            [sys.executable, "-m", "mbale.checks.coupling", str(CASES / name)],
            cwd=ROOT, capture_output=True, text=True, timeout=60,
        )
        last = finished.stdout.splitlines()[-1]
        print(f"{name}: exit {finished.returncode}, {last}")
        assert finished.returncode == expected
        assert last.startswith("coupling PASS" if expected == 0 else "coupling FAIL: ")
