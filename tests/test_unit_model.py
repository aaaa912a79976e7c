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


def figures(folder, capsys, *options):
    status = unit_model.main([*options, str(folder)])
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


# Code linearity

def full_scale(folder):
    return float(rows(folder / "codes.txt")[12][1]) - float(rows(folder / "codes.txt")[0][1])


def add_to_codes(folder, shape):
    """Add shape(code) fC to every code charge."""
    for code in range(13):
        scale(folder / "codes.txt", code, add=shape(code))


def bow(peak_ppm, full):
    """A parabola through codes 0 and 12 that peaks at code 6 with peak_ppm of full."""
    return lambda code: peak_ppm * 1e-6 * full * code * (12 - code) / 36


@pytest.mark.parametrize("peak", [15.1, 14.9, -15.1])
def test_bow_reads_its_peak(tmp_path, capsys, peak):
    folder = case(tmp_path)
    full = full_scale(folder)
    add_to_codes(folder, bow(peak, full))
    status, found = figures(folder, capsys)
    assert status == 0

    # The bow moves full scale by nothing, so the peak is the same in ppm of the new full scale
    assert found["code_linearity_ppm"] == pytest.approx(abs(peak), rel=1e-6)


def test_bow_sign_is_named(tmp_path, capsys):
    folder = case(tmp_path)
    add_to_codes(folder, bow(-20.0, full_scale(folder)))
    unit_model.main([str(folder)])
    assert "worst code 6 at -20.000 ppm" in capsys.readouterr().out


@pytest.mark.parametrize("first, last", [(1.5, -1.0), (-1.0, 1.5)])
def test_worst_code_first_or_last(tmp_path, capsys, first, last):
    folder = case(tmp_path)
    full = full_scale(folder)
    scale(folder / "codes.txt", 1, add=first)
    scale(folder / "codes.txt", 11, add=last)
    unit_model.main([str(folder)])
    output = capsys.readouterr().out
    found = {name: float(value) for name, value in FIGURE.findall(output)}
    expected = max(abs(first), abs(last)) / full * 1e6
    assert found["code_linearity_ppm"] == pytest.approx(expected, rel=1e-6)
    assert f"worst code {1 if abs(first) > abs(last) else 11} " in output


def test_gain_error_is_not_nonlinearity(tmp_path, capsys):
    folder = case(tmp_path)
    add_to_codes(folder, lambda code: 0.3 * code)
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["code_linearity_ppm"] == pytest.approx(0, abs=1e-6)
    assert found["code_deviation_fc"] == pytest.approx(3.6, abs=1e-6)


def test_unit_mismatch_counts_only_at_the_end_points(tmp_path, capsys):
    # Unit 0 alone and in every code is 1 fC larger, so only the fixed-order end-point figure sees it, with
    # the 0.2 fF that the case already gives unit 0 to VX
    folder = case(tmp_path)
    full = full_scale(folder) + 1.0
    scale(folder / "units.txt", 0, add=1.0)
    add_to_codes(folder, lambda code: 1.0 if code >= 1 else 0.0)
    status, found = figures(folder, capsys)
    assert status == 0
    assert found["code_linearity_ppm"] == pytest.approx(0, abs=1e-6)
    assert found["code_endpoint_ppm"] == pytest.approx(1e6 * 1.2 * 11 / 12 / full, rel=1e-6)


@pytest.mark.parametrize("name", ["codes.txt", "units.txt"])
def test_code_figures_need_both_files(tmp_path, capsys, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    status = unit_model.main([str(folder)])
    assert status == 2
    assert "code_linearity_ppm" not in capsys.readouterr().out


def test_garbled_code_row_fails(tmp_path, capsys):
    folder = case(tmp_path)
    codes = folder / "codes.txt"
    lines = codes.read_text().splitlines(keepends=True)
    lines[6] = " 6.000000000000e+00  nan \n"
    codes.write_text("".join(lines))
    assert figures(folder, capsys)[0] == 2


def test_reversed_full_scale_fails(tmp_path, capsys):
    folder = case(tmp_path)
    codes = folder / "codes.txt"
    table = rows(codes)
    table[0][1], table[12][1] = table[12][1], table[0][1]
    codes.write_text("".join(f" {index}  {value} \n" for index, value in table))
    assert figures(folder, capsys)[0] == 2


# The code table of the first drawing at tt (DAC1 datasheet, Unit and code charges), in fC
TABLE_CODES = [0.15, 2095.52, 4190.70, 6285.66, 8380.50, 10475.21, 12569.54, 14663.98, 16758.62, 18853.23,
               20947.71, 23041.88, 25135.18]
TABLE_SUMS = [0.15, 2095.52, 4191.22, 6286.95, 8382.69, 10478.39, 12573.76, 14669.31, 16765.14, 18861.03,
              20956.91, 23052.74, 25148.28]


def test_datasheet_table_by_hand(tmp_path, capsys):
    folder = case(tmp_path)

    # Each unit is the step of the sums, plus the code-0 charge, as the bench reads it alone
    units = [TABLE_SUMS[unit + 1] - TABLE_SUMS[unit] + TABLE_CODES[0] for unit in range(12)]
    (folder / "units.txt").write_text("".join(f" {unit}  {value!r} \n" for unit, value in enumerate(units)))
    (folder / "codes.txt").write_text("".join(f" {code}  {value!r} \n" for code, value in enumerate(TABLE_CODES)))
    status, found = figures(folder, capsys)
    assert status == 0

    # By hand: full scale 25135.18 - 0.15 = 25135.03 fC. Code 12 is 25135.18 - 25148.28 = -13.10 fC short of
    # its units, code 6 is 12569.54 - 12573.76 = -4.22 fC short, which is -4.22 + 6/12 * 13.10 = 2.33 fC off
    # the line through codes 0 and 12, or 92.70 ppm, the widest. Against its own end-point line code 5 is
    # 10475.06 - 5/12 * 25135.03 = 2.131 fC, or 84.78 ppm, the widest of that figure.
    assert found["code_linearity_ppm"] == pytest.approx(92.70, abs=0.02)
    assert found["code_endpoint_ppm"] == pytest.approx(84.78, abs=0.02)
    assert "worst code 6 " in capsys.readouterr().out


# Four units, as DAC2 runs the post script

FOUR = CASE / "dac2"


def four_case(tmp_path):
    folder = tmp_path / "dac2"
    shutil.copytree(FOUR, folder)
    return folder


def table(output, header, count):
    """The count rows under a printed table header, as numbers."""
    lines = output.splitlines()
    start = lines.index(header) + 1
    return [[float(value) for value in line.split()] for line in lines[start:start + count]], lines[start + count]


def resize(path, count):
    """Cut a charge file to count rows, or repeat its last charge to fill it."""
    kept = rows(path)[:count]
    kept += [[str(index), kept[-1][1]] for index in range(len(kept), count)]
    path.write_text("".join(f" {index}  {value} \n" for index, value in kept))


def test_four_units_by_hand(tmp_path, capsys):
    status, found = figures(four_case(tmp_path), capsys, "--units", "4")
    assert status == 0
    output = capsys.readouterr().out

    # Model: 2 * 2.0 fF/um2 * (9.85 + 0.15)^2 = 400 fF of MIM and 1 fF to VTOP, 401 fF a unit at 1 V, and
    # 0.5 fF more to VX on unit 3. Less the 0.5 fC code-0 charge the units read 401.401, 400.198, 401.000 and
    # 401.9015 fC, which is +1000, -2000, 0 and +1000 ppm.
    units, after = table(output, "unit    model_fc  measured_fc  error_ppm", 4)
    assert [row[0] for row in units] == [0, 1, 2, 3]
    assert [row[1] for row in units] == pytest.approx([401.0, 401.0, 401.0, 401.5])
    assert [row[3] for row in units] == pytest.approx([1000.0, -2000.0, 0.0, 1000.0], abs=0.05)
    assert after.startswith("code ")
    assert found["model_error_pct"] == pytest.approx(-0.2, rel=1e-6)
    assert found["offset_fc"] == pytest.approx(0.5)

    # Codes 0 to 4 lie 0, 0.1, 0.8, 0.1 and -0.4 fC off their sums. The line through codes 0 and 4 falls
    # 0.1 fC a code, which leaves 0, 0.2, 1.0, 0.4 and 0 fC. Full scale is 1604.6005 - 0.5 = 1604.1005 fC,
    # so code 2 is 1.0 / 1604.1005 = 623.40 ppm off. Against the end-point line (401.025 fC a code) code 1
    # is 401.501 - 401.025 = 0.476 fC, or 296.66 ppm.
    codes, after = table(output, "code    charge_fc  deviation_fc  linearity_ppm  endpoint_ppm", 5)
    assert [row[0] for row in codes] == [0, 1, 2, 3, 4]
    assert [row[3] for row in codes] == pytest.approx([0.0, 124.68, 623.40, 249.36, 0.0], abs=0.01)
    assert after.startswith("offset_fc = ")
    assert found["code_deviation_fc"] == pytest.approx(0.8, abs=1e-4)
    assert found["code_linearity_ppm"] == pytest.approx(623.40, abs=0.01)
    assert found["code_endpoint_ppm"] == pytest.approx(296.66, abs=0.01)
    assert "worst unit 1, worst code 2 at +623.402 ppm" in output

    # The PH2 codes of the case lie on their sums
    assert found["ph2_code_deviation_fc"] == pytest.approx(0, abs=1e-4)


def test_four_units_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(four_case(tmp_path)))
    assert unit_model.main(["--units", "4"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "code_linearity_ppm = 623.402" in output


def test_twelve_units_by_name_print_the_same(tmp_path, capsys):
    folder = case(tmp_path)
    scale(folder / "codes.txt", 6, add=0.37)
    assert unit_model.main([str(folder)]) == 0
    default = capsys.readouterr().out
    assert unit_model.main(["--units", "12", str(folder)]) == 0
    assert capsys.readouterr().out == default


@pytest.mark.parametrize("count", [3, 5])
def test_four_units_need_four_unit_rows(tmp_path, capsys, count):
    folder = four_case(tmp_path)
    resize(folder / "units.txt", count)
    assert figures(folder, capsys, "--units", "4")[0] == 2
    assert f"holds {count} rows, expected 4" in capsys.readouterr().out


@pytest.mark.parametrize("count", [4, 6, 13])
def test_four_units_need_five_code_rows(tmp_path, capsys, count):
    folder = four_case(tmp_path)
    resize(folder / "codes.txt", count)
    assert figures(folder, capsys, "--units", "4")[0] == 2
    assert f"holds {count} rows, expected 5" in capsys.readouterr().out


def test_four_units_refuse_a_mim_to_bot4(tmp_path, capsys):
    folder = four_case(tmp_path)
    cells = folder / "cells.spice"
    extra = "X99 vtop bot4 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85\n"
    cells.write_text(cells.read_text().replace(".ends dac2", extra + ".ends dac2"))
    assert figures(folder, capsys, "--units", "4")[0] == 2
    assert "to bot4, past the 4 units" in capsys.readouterr().out


def test_four_units_need_a_bot3_mim(tmp_path, capsys):
    folder = four_case(tmp_path)
    cells = folder / "cells.spice"
    kept = [line for line in cells.read_text().splitlines() if not re.search(r"\bbot3 sky130", line)]
    cells.write_text("\n".join(kept) + "\n")
    assert figures(folder, capsys, "--units", "4")[0] == 2
    assert "no MIM from vtop to bot3" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["1", "0", "x"])
def test_unit_count_is_refused(tmp_path, capsys, text):
    with pytest.raises(SystemExit) as stop:
        unit_model.main(["--units", text, str(four_case(tmp_path))])
    assert stop.value.code != 0
    error = capsys.readouterr().err
    print(error)
    assert f"argument --units: '{text}' is not a whole number of 2 or more" in error
