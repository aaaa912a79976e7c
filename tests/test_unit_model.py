"""Unit charges against the MIM model"""

import re
import shutil
from pathlib import Path

import pytest

from mbale.checks import unit_model

CASE = Path(__file__).resolve().parent / "cases" / "unit_model"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Hand values of the case: two 10 um halves, 1 fF to VTOP, and 0.2 fF more to VX on unit 0
HALF_TYPICAL_FF = 2.0 * 10.15 * 10.15
HALF_HIGH_FF = 2.23 * 10.245 * 10.245
UNIT_FF = 2 * HALF_TYPICAL_FF + 1.0


def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def rows(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def scale(path, index, factor=None, add=None):
    table = rows(path)
    value = float(table[index][1])
    table[index][1] = repr(value * factor if factor else value + add)
    path.write_text("".join(f" {index}  {value} \n" for index, value in table))


def figures(folder, capsys):
    status = unit_model.main([str(folder)])
    output = capsys.readouterr().out
    print(output)
    return status, {name: float(value) for name, value in FIGURE.findall(output)}


def test_case_matches_its_model(tmp_path, capsys):
    status, found = figures(case(tmp_path), capsys)
    assert status == 0
    assert found["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["code_deviation_fc"] == pytest.approx(0, abs=1e-4)
    assert found["offset_fc"] == pytest.approx(0.5)
    assert found["ph2_code_deviation_fc"] == pytest.approx(0, abs=1e-4)


def test_high_corner_by_hand(tmp_path, capsys):
    folder = case(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("parameters_cap_nom", "parameters_cap_high"))
    status, found = figures(folder, capsys)
    assert status == 0

    # Unit 11 has no VX wiring, so it is the plain unit against the high model
    expected = 100 * (UNIT_FF / (2 * HALF_HIGH_FF + 1.0) - 1)
    assert found["model_error_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("high, low", [(0, 11), (11, 0)])
def test_worst_unit_in_either_order(tmp_path, capsys, high, low):
    folder = case(tmp_path)
    model = [UNIT_FF + (0.2 if unit == 0 else 0.0) for unit in range(12)]
    scale(folder / "units.txt", high, add=0.001 * model[high])
    scale(folder / "units.txt", low, add=-0.002 * model[low])
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["model_error_pct"] == pytest.approx(-0.2, rel=1e-3)


@pytest.mark.parametrize("up, down", [(3, 10), (10, 3)])
def test_widest_code_in_either_order(tmp_path, capsys, up, down):
    folder = case(tmp_path)
    scale(folder / "codes.txt", up, add=1.0)
    scale(folder / "codes.txt", down, add=-2.0)
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["code_deviation_fc"] == pytest.approx(-2.0, abs=1e-3)


def test_deviation_before_the_switch_opens(tmp_path, capsys):
    folder = case(tmp_path)
    scale(folder / "ph2_codes.txt", 7, add=-3.0)
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["ph2_code_deviation_fc"] == pytest.approx(-3.0, abs=1e-3)
    assert found["code_deviation_fc"] == pytest.approx(0, abs=1e-4)


def test_missing_ph2_file_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "ph2_codes.txt").unlink()
    assert figures(folder, capsys)[0] == 2


def test_garbled_charge_row_fails(tmp_path, capsys):
    folder = case(tmp_path)
    units = folder / "units.txt"
    units.write_text(units.read_text().replace("1.000000000000e+00", "one", 1))
    assert figures(folder, capsys)[0] == 2


def test_short_charge_file_fails(tmp_path, capsys):
    folder = case(tmp_path)
    codes = folder / "codes.txt"
    codes.write_text("".join(codes.read_text().splitlines(keepends=True)[:12]))
    assert figures(folder, capsys)[0] == 2


def test_missing_charge_file_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "units.txt").unlink()
    assert figures(folder, capsys)[0] == 2


@pytest.mark.parametrize("text", ["* no corner\n", ".include a/parameters_cap_low.spice\n.include b/parameters_cap_high.spice\n"])
def test_unknown_capacitor_corner_fails(tmp_path, capsys, text):
    folder = case(tmp_path)
    (folder / "run.sp").write_text(text)
    assert figures(folder, capsys)[0] == 2


def test_unit_without_a_mim_fails(tmp_path, capsys):
    folder = case(tmp_path)
    cells = folder / "cells.spice"
    kept = [line for line in cells.read_text().splitlines() if not re.search(r"\bbot5 sky130", line)]
    cells.write_text("\n".join(kept) + "\n")
    assert figures(folder, capsys)[0] == 2


def test_unit_past_the_count_fails(tmp_path, capsys):
    folder = case(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace(".ends dac1", "X99 vtop bot12 sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends dac1"))
    assert figures(folder, capsys)[0] == 2
    assert "bot12" in capsys.readouterr().out


def test_pieces_of_a_net_count_as_the_net(tmp_path, capsys):
    # Magic names the pieces of a net with resistance NET__..., as in an rc netlist
    folder = case(tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("X0 vtop bot0 ", "X0 vtop__a_1 bot0__a_2 "))
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["model_error_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_folder_fails(tmp_path, capsys):
    assert figures(tmp_path / "absent", capsys)[0] == 2
