"""Array charge bench on hand-written arrays"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "array_charge"


def run_bench(case, folder):
    """The bench deck as signoff runs it, with the case's subcircuit in place of the extracted array."""
    deck = (ROOT / "benches" / "array_charge.sp").read_text().split("\n")
    text = "\n".join([deck[0], f".include {CASES / case}", *deck[1:]])
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    print(f"ran the bench on {case}: exit {done.returncode}")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) += +(\S+)", done.stdout)}
    return done, values


@pytest.mark.parametrize("case, worst", [
    ("equal.spice", 0.0),
    # Mean (1010 + 11 x 1000) / 12 = 1000.833 fC, so 1010 fC is 0.916 % high
    ("high_first.spice", 100 * (1010 / (12010 / 12) - 1)),
    ("high_last.spice", 100 * (1010 / (12010 / 12) - 1)),
    # Mean (990 + 1005 + 10 x 1000) / 12 = 999.583 fC, so 990 fC is 0.959 % low and beats 1005 fC
    ("low_first.spice", 100 * (1 - 990 / (11995 / 12))),
    ("low_last.spice", 100 * (1 - 990 / (11995 / 12))),
])
def test_ratio_error_hand_values(tmp_path, case, worst):
    done, values = run_bench(case, tmp_path)
    assert done.returncode == 0
    assert values["ratio_error_pct"] == pytest.approx(worst, abs=1e-4)
    charges = [values[f"q{unit}"] for unit in range(12)]
    assert values["mean_fc"] == pytest.approx(sum(charges) / 12, rel=1e-6)


def test_one_unit_charge(tmp_path):
    done, values = run_bench("high_first.spice", tmp_path)
    assert values["q0"] == pytest.approx(1010.0, rel=1e-6)
    assert values["q1"] == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize("case", ["wrong_ports.spice", "missing.spice"])
def test_broken_array_fails(tmp_path, case):
    done, values = run_bench(case, tmp_path)
    assert done.returncode != 0 or "error" in (done.stdout + done.stderr).lower()
    assert "ratio_error_pct" not in values
