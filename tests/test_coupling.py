"""Unit to top-plate coupling tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from mbale.checks import coupling

CASES = Path(__file__).parent / "cases" / "coupling"
ROOT = Path(__file__).parent.parent


def run(capsys, name, units, *options):
    code = coupling.main([str(CASES / name), "--units", str(units), *options])
    lines = capsys.readouterr().out.splitlines()
    print(f"{name}: exit {code}, {lines[-1]}")
    return code, lines


def refused(capsys, *arguments):
    with pytest.raises(SystemExit) as stop:
        coupling.main([str(CASES / "clean.spice"), *arguments])
    error = capsys.readouterr().err.strip().splitlines()[-1]
    print(f"{' '.join(arguments)}: exit {stop.value.code}, {error}")
    return stop.value.code, error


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
    result = coupling.measure(CASES / "clean.spice", 4)
    expected = {"BOT0": 10.0, "BOT1": 10.2, "BOT2": 9.9, "BOT3": 9.9}
    assert list(result.coupling_ff) == list(expected)
    for unit, value in expected.items():
        assert result.coupling_ff[unit] == pytest.approx(value, abs=1e-9)
    assert result.mean_ff == pytest.approx(10.0, abs=1e-9)
    assert result.worst_unit == "BOT1"
    assert result.worst_deviation_ff == pytest.approx(0.2, abs=1e-9)

    code, lines = run(capsys, "clean.spice", 4, "--limit", "1.0")
    assert code == 0
    assert lines[0].split() == ["unit", "coupling_ff", "deviation_ff"]
    assert lines[1].split() == ["BOT0", "10.000", "+0.000"]
    assert lines[2].split() == ["BOT1", "10.200", "+0.200"]
    assert lines[3].split() == ["BOT2", "9.900", "-0.100"]
    assert lines[-3] == "mean_ff = 10.000"
    assert lines[-2] == "worst_deviation_ff = +0.200 (BOT1)"
    assert lines[-1] == "coupling PASS"


def test_without_limit_only_measures(capsys):
    code, lines = run(capsys, "high_first.spice", 5)
    assert code == 0
    assert lines[-3] == "mean_ff = 30.000"
    assert lines[-2] == "worst_deviation_ff = +1.200 (BOT0)"
    assert lines[-1] == "coupling measured over 5 units, no limit given"
    assert not any("PASS" in line or "FAIL" in line for line in lines)


def test_just_past_limit_fails(capsys):
    result = coupling.measure(CASES / "limit_over.spice", 3)
    assert result.mean_ff == pytest.approx(20.505, abs=1e-9)
    assert result.worst_deviation_ff == pytest.approx(1.01, abs=1e-9)

    code, lines = run(capsys, "limit_over.spice", 3, "--limit", "1.0")
    assert code == 1
    assert lines[-1].startswith("coupling FAIL: BOT2 lies 1.010 fF")


def test_just_inside_limit_passes(capsys):
    result = coupling.measure(CASES / "limit_under.spice", 3)
    assert result.worst_deviation_ff == pytest.approx(0.99, abs=1e-9)

    code, lines = run(capsys, "limit_under.spice", 3, "--limit", "1.0")
    assert code == 0
    assert lines[-1] == "coupling PASS"


def test_limit_option_is_used(capsys):
    code, lines = run(capsys, "limit_over.spice", 3, "--limit", "1.02")
    assert code == 0
    code, lines = run(capsys, "limit_under.spice", 3, "--limit", "0.98")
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
    result = coupling.measure(CASES / name, 5)
    assert result.mean_ff == pytest.approx(30.0, abs=1e-9)
    assert result.worst_unit == unit
    assert result.worst_deviation_ff == pytest.approx(deviation, abs=1e-9)

    code, lines = run(capsys, name, 5, "--limit", "1.0")
    assert code == 1
    assert lines[-2] == f"worst_deviation_ff = {deviation:+.3f} ({unit})"
    assert lines[-1].startswith(f"coupling FAIL: {unit} lies 1.200 fF")


def test_pieces_are_summed():
    result = coupling.measure(CASES / "pieces.spice", 2)
    assert result.coupling_ff["BOT0"] == pytest.approx(10.0, abs=1e-9)
    assert result.coupling_ff["BOT1"] == pytest.approx(10.0, abs=1e-9)
    assert result.worst_deviation_ff == pytest.approx(0.0, abs=1e-9)


def test_other_capacitors_do_not_count():
    result = coupling.measure(CASES / "excluded.spice", 2)
    assert result.coupling_ff == pytest.approx({"BOT0": 12.0, "BOT1": 11.0}, abs=1e-9)
    assert result.mean_ff == pytest.approx(11.5, abs=1e-9)


def test_unit_ten_is_not_unit_one():
    result = coupling.measure(CASES / "eleven_units.spice", 11)
    assert len(result.coupling_ff) == 11
    assert result.coupling_ff["BOT1"] == pytest.approx(10.0, abs=1e-9)
    assert result.coupling_ff["BOT10"] == pytest.approx(12.0, abs=1e-9)
    assert result.mean_ff == pytest.approx(112.0 / 11, abs=1e-9)
    assert result.worst_unit == "BOT10"


def test_eleven_units_fail_as_twelve(capsys):
    with pytest.raises(coupling.NetlistError, match="missing BOT11$"):
        coupling.measure(CASES / "eleven_units.spice", 12)

    code, lines = run(capsys, "eleven_units.spice", 12)
    assert code == 2
    assert lines == [
        "coupling FAIL: eleven_units holds 11 of the 12 units BOT0..BOT11, missing BOT11"
    ]


def test_top_and_prefix_options(capsys):
    code, lines = run(capsys, "custom_nets.spice", 2, "--top", "TOPPLATE", "--prefix", "UNIT")
    assert code == 0
    assert lines[1].split() == ["UNIT0", "5.000", "-0.250"]
    assert lines[2].split() == ["UNIT1", "5.500", "+0.250"]
    assert lines[-3] == "mean_ff = 5.250"


def test_continuation_line():
    result = coupling.measure(CASES / "continued.spice", 2)
    assert result.coupling_ff["BOT0"] == pytest.approx(8.0, abs=1e-9)


def test_comments_and_end_around_the_cell():
    result = coupling.measure(CASES / "framed.spice", 2)
    assert result.coupling_ff == pytest.approx({"BOT0": 10.0, "BOT1": 11.0}, abs=1e-9)


# Inputs that must fail

@pytest.mark.parametrize(
    "name, units, message",
    [
        ("does_not_exist.spice", 2, "cannot read"),
        (".", 2, "cannot read"),
        ("not_text.spice", 2, "cannot read"),
        ("empty.spice", 2, "no .subckt line"),
        ("no_subckt.spice", 2, "no .subckt line"),
        ("no_ends.spice", 2, "no .ends line"),
        ("fields_short.spice", 2, "has 3 fields"),
        ("fields_long.spice", 2, "has 5 fields"),
        ("value_word.spice", 2, "'ten' is not a SPICE number"),
        ("value_nan.spice", 2, "'nan' is not a SPICE number"),
        ("value_inf.spice", 2, "'inf' is not a SPICE number"),
        ("value_overflow.spice", 2, "'1e999' is not a finite number"),
        ("value_suffix.spice", 2, "'10x' is not a SPICE number"),
        ("gap.spice", 4, "missing BOT2"),
        ("from_one.spice", 4, "missing BOT0"),
        ("leading_zero.spice", 2, "BOT01 is numbered with a leading zero"),
        ("one_unit.spice", 2, "one_unit holds 1 of the 2 units BOT0..BOT1, missing BOT1"),
        ("no_coupling.spice", 3, "BOT2 has no capacitor to VTOP"),
        ("unlisted_unit.spice", 3, "unit nets missing from the ports of unlisted_unit: BOT2"),
        ("no_top.spice", 2, "top net VTOP does not appear"),
        ("no_units.spice", 2, "no unit nets named BOT<n>"),
        # Unit count
        (
            "missing_unit.spice", 12,
            "missing_unit holds 11 of the 12 units BOT0..BOT11, missing BOT11",
        ),
        ("repeated_unit.spice", 12, "BOT10 is listed 2 times among the ports of repeated_unit"),
        ("beyond_count.spice", 4, "beyond_count has unit nets numbered past BOT0..BOT3: BOT4"),
        ("gap.spice", 3, "gap has unit nets numbered past BOT0..BOT2: BOT3"),
        ("unit_not_port.spice", 3, "unit nets missing from the ports of unit_not_port: BOT2"),
        # Values
        ("all_negative.spice", 12, "line 15: capacitor C0 has a negative value, -77f"),
        ("negative_cap.spice", 4, "line 6: capacitor Cw3 has a negative value, -1f"),
        (
            "all_zero.spice", 12,
            "coupling to VTOP is 0 fF or less on "
            "BOT0, BOT1, BOT2, BOT3, BOT4, BOT5, BOT6, BOT7, BOT8, BOT9, BOT10, BOT11",
        ),
        ("one_zero.spice", 12, "coupling to VTOP is 0 fF or less on BOT7"),
        ("value_huge.spice", 2, "coupling to VTOP overflows a double on BOT1"),
        # Deck framing
        ("after_ends.spice", 2, "line 6: Cw2 follows the .ends line"),
        ("before_subckt.spice", 2, "line 2: Cw9 comes before the .subckt line"),
        ("second_ends.spice", 2, "line 6: a second .ends"),
        ("include_inside.spice", 2, "line 4: .include inside the cell is not read"),
        (
            "ends_continued.spice", 2,
            "line 5: .ends takes at most the cell name: .ends ends_continued 5f",
        ),
        ("second_end.spice", 2, "line 7: a second .end"),
        ("end_inside.spice", 2, "line 4: .end comes before the .ends line"),
    ],
)
def test_bad_input_fails(capsys, name, units, message):
    with pytest.raises(coupling.NetlistError, match=re.escape(message)):
        coupling.measure(CASES / name, units)

    code, lines = run(capsys, name, units)
    assert code == 2
    assert len(lines) == 1
    assert lines[0].startswith("coupling FAIL: ")
    assert message in lines[0]


@pytest.mark.parametrize(
    "units",
    [
        "1", "0", "-12", "12.0", "1e1", "+12", " 12", "12 ", "1_2", "012", "0x0c",
        "twelve", "", "\uff11\uff12",
    ],
)
def test_bad_unit_count_is_refused(capsys, units):
    code, error = refused(capsys, "--units", units)
    assert code == 2
    assert error.endswith(f"argument --units: {units!r} is not a whole number of 2 or more")


def test_unit_count_is_required(capsys):
    code, error = refused(capsys, "--limit", "1.0")
    assert code == 2
    assert error.endswith("the following arguments are required: --units")


@pytest.mark.parametrize("units", [1, 0, -3, 2.0, "12", True, None])
def test_measure_refuses_bad_unit_count(units):
    with pytest.raises(ValueError, match="whole number of 2 or more"):
        coupling.measure(CASES / "clean.spice", units)


@pytest.mark.parametrize("limit", ["-1", "nan", "inf", "one"])
def test_bad_limit_is_refused(capsys, limit):
    code, error = refused(capsys, "--units", "4", "--limit", limit)
    assert code == 2
    assert "argument --limit" in error


def test_top_matching_prefix_is_refused():
    with pytest.raises(coupling.NetlistError, match="also matches the unit prefix"):
        coupling.measure(CASES / "clean.spice", 4, top="BOT0")


# Module entry point

@pytest.mark.parametrize(
    "name, options, code, last",
    [
        ("clean.spice", ["--units", "4", "--limit", "1.0"], 0, "coupling PASS"),
        ("clean.spice", ["--units", "4"], 0, "coupling measured over 4 units, no limit given"),
        ("limit_over.spice", ["--units", "3", "--limit", "1.0"], 1, "coupling FAIL: BOT2 lies"),
        ("gap.spice", ["--units", "4", "--limit", "1.0"], 2, "coupling FAIL: gap holds 3"),
        ("repeated_unit.spice", ["--units", "12"], 2, "coupling FAIL: BOT10 is listed 2 times"),
    ],
)
def test_command_line(name, options, code, last):
    finished = subprocess.run(
        [sys.executable, "-m", "mbale.checks.coupling", str(CASES / name), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    lines = finished.stdout.splitlines()
    print(f"{name} {' '.join(options)}: exit {finished.returncode}, {lines[-1] if lines else ''}")
    assert finished.returncode == code
    assert lines[-1].startswith(last)


def test_command_line_needs_units():
    finished = subprocess.run(
        [sys.executable, "-m", "mbale.checks.coupling", str(CASES / "clean.spice"),
         "--limit", "1.0"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    print(f"no --units: exit {finished.returncode}, {finished.stderr.strip().splitlines()[-1]}")
    assert finished.returncode == 2
    assert finished.stdout == ""
    assert "required: --units" in finished.stderr
