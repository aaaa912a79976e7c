"""DAC2 benches on an ideal stand-in"""

import math
import re

import pytest

import test_benches
from test_benches import (PH2_ON_NS, REFERENCE_OHMS, ROOT, STEP, SWITCH_OHMS, UNIT, VCMI_OHMS, dwa_model, failed,
                          ratio_error_pct, run_bench, vtop_dip_v)

STANDIN = ROOT / "tests" / "cases" / "units" / "ideal_dac2.spice"
UNITS = 4
SEQUENCE = [0, 1, 1, 1, 1, 0, 4, 0, 3, 2, 4, 1, 3, 0, 2, 3]


def run_deck(bench, folder, caps=None, rises=None, top=1.0, standin=STANDIN):
    return run_bench(bench, folder, caps=caps or [UNIT] * UNITS, rises=rises, top=top, standin=standin)


# Units bench
def test_meter_reads_two_percent(tmp_path):
    caps = [UNIT] * UNITS
    caps[1] = 1.02 * UNIT
    run = run_deck("dac2_units.sp", tmp_path, caps=caps)
    assert run.returncode == 0, run.output[-2000:]
    units = run.charges("units.txt")
    assert len(units) == UNITS
    reference = (units[0] + units[2] + units[3]) / 3
    assert units[1] / reference == pytest.approx(1.02, abs=10e-6)
    assert reference == pytest.approx(1e15 * UNIT * STEP, rel=10e-6)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-4)


def test_codes_are_sums_of_units(tmp_path):
    caps = [UNIT * (1 + 0.01 * unit) for unit in range(UNITS)]
    run = run_deck("dac2_units.sp", tmp_path, caps=caps)
    assert run.returncode == 0, run.output[-2000:]
    codes = run.charges("codes.txt")
    before = run.charges("ph2_codes.txt")
    assert len(codes) == len(before) == UNITS + 1
    for code, (charge, early) in enumerate(zip(codes, before)):
        expected = 1e15 * STEP * sum(caps[:code])
        assert charge == pytest.approx(expected, abs=1e-5 * 1e15 * UNIT + 1e-5 * expected)
        assert early == pytest.approx(expected, abs=1e-5 * 1e15 * UNIT + 1e-5 * expected)


@pytest.mark.parametrize("high, low", [(0, 3), (3, 0)])
def test_worst_unit_first_and_last(tmp_path, high, low):
    caps = [UNIT] * UNITS
    caps[high] = 1.02 * UNIT
    caps[low] = 0.99 * UNIT
    run = run_deck("dac2_units.sp", tmp_path, caps=caps)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-4)


def test_ratio_error_just_past_the_limit(tmp_path):
    # Set one unit 0.27 % over the other three, which is 0.2024 % over the mean of all 4
    caps = [UNIT] * UNITS
    caps[2] = 1.0027 * UNIT
    run = run_deck("dac2_units.sp", tmp_path, caps=caps)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-3)
    assert run.figures["ratio_error_pct"] > 0.2


def test_units_fails_on_a_missing_cell(tmp_path):
    run = run_deck("dac2_units.sp", tmp_path, standin=tmp_path / "absent.spice")
    assert failed(run, "ratio_error_pct")


# Settle bench
def settle_ns(rise, top):
    ohms = REFERENCE_OHMS + (rise + SWITCH_OHMS) / UNITS + top + SWITCH_OHMS
    return PH2_ON_NS - 210.0 + math.log(1e4) * ohms * UNITS * UNIT * 1e9


@pytest.mark.parametrize("rise, top", [(15999.0, 99.0), (1599.0, 2999.0)])
def test_settle_time_against_the_time_constant(tmp_path, rise, top):
    run = run_deck("dac2_settle.sp", tmp_path, rises=[rise] * UNITS, top=top)
    assert run.figures["settle_ns"] == pytest.approx(settle_ns(rise, top), rel=0.02)
    assert run.figures["ph2_charge_fc"] == pytest.approx(1e15 * UNITS * UNIT * STEP, rel=10e-6)


def test_settle_time_just_past_the_limit(tmp_path):
    # Choose the VREFP switches for a 22.2 ns time constant, whose 9.2 of them end just past 200 ns
    rise = UNITS * (22.2e-9 / (UNITS * UNIT) - REFERENCE_OHMS - 2 * SWITCH_OHMS) - SWITCH_OHMS
    run = run_deck("dac2_settle.sp", tmp_path, rises=[rise] * UNITS)
    assert settle_ns(rise, 1.0) == pytest.approx(PH2_ON_NS - 210.0 + math.log(1e4) * 22.2)
    assert run.figures["settle_ns"] == pytest.approx(settle_ns(rise, 1.0), rel=0.02)
    assert run.figures["settle_ns"] > 200


# VTOP's dip as the plates return, with the deck's own VCMI resistance and a larger one
@pytest.mark.parametrize("vcmi_ohms", [None, 300.0])
def test_vtop_dip_follows_the_vcmi_resistance(tmp_path, vcmi_ohms):
    top = 999.0
    values = {"rcmi": vcmi_ohms} if vcmi_ohms else None
    run = run_bench("dac2_settle.sp", tmp_path, caps=[10 * UNIT] * UNITS, top=top, standin=STANDIN, values=values)
    expected = 0.4 - vtop_dip_v(top, units=UNITS, vcmi_ohms=vcmi_ohms or VCMI_OHMS)
    assert run.figures["vtop_min_v"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("deck", ["settle.sp", "dac2_settle.sp"])
def test_settle_decks_drive_vcmi_through_the_datasheet_resistance(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(rf"^\.param .*\brcmi={VCMI_OHMS:g}\s*$", text, re.M)


# DWA bench
def run_dwa(tmp_path, caps, patch=None):
    return test_benches.run_dwa(tmp_path, caps, patch, bench="dac2_dwa.sp", standin=STANDIN)


def test_dwa_level_error_by_hand(tmp_path):
    caps = [0.99 * UNIT, 1.01 * UNIT, 1.02 * UNIT, 1.00 * UNIT]
    run = run_dwa(tmp_path, caps)
    assert run.returncode == 0

    # Check the code, selection and charge of every period
    rows = (run.folder / "dwa.txt").read_text().splitlines()[1:]
    model = dwa_model(caps, SEQUENCE)
    assert len(rows) == len(model) == 16
    for row, (code, selected, charge) in zip(rows, model):
        values = [float(value) for value in row.split()]
        assert int(values[1]) == code
        assert tuple(unit for unit in range(UNITS) if values[3 + unit]) == selected
        assert values[2] == pytest.approx(charge, abs=1e-5 * 1e15 * UNIT * UNITS)

    # Periods 9 and 14 select units 3 and 0 (1.99 pF) and units 1 and 2 (2.03 pF), each pair 0.02 pF off
    # two mean units of 1.005 pF
    assert run.figures["level_error_units"] == pytest.approx(0.02 / 1.005, abs=2e-5)
    assert run.figures["usage_spread"] == 1


def test_dwa_catches_the_wrap_fault(tmp_path):
    # Code 4 in period 6 starts from position 4 of 8, which selects no unit at all
    run = run_dwa(tmp_path, [UNIT] * UNITS, patch="tests/faults/dwa_wrap.patch")
    assert run.figures["level_error_units"] == pytest.approx(4.0, abs=1e-3)
    assert run.figures["usage_spread"] == 1
