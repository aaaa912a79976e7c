"""Sign-off configurations against the locked limits"""

import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def load(name):
    with open(SIGNOFF / name, "rb") as handle:
        return tomllib.load(handle)


def row(config, name):
    rows = [spec for spec in config.get("spec", []) if spec["name"] == name]
    assert len(rows) == 1, f"{name}: {len(rows)} rows"
    return rows[0]


# The wire-resistance view carries its own copy of the settling row, which the lock does not hold
def test_wire_resistance_view_has_the_locked_corners():
    assert load("dac1_rc.toml")["corner"] == load("dac1.limits.toml")["corner"]


def test_wire_resistance_settling_row_is_the_locked_one():
    locked = row(load("dac1.limits.toml"), "settling")
    copied = row(load("dac1_rc.toml"), "settling_rc")
    for key in ("figure", "max", "unit", "cell"):
        assert copied[key] == locked[key], key
    assert "min" not in copied and "samples" not in copied and not copied.get("stretch", False)


# DAC2 is signed off on the netlist with wire resistance alone
def test_dac2_cells_are_extracted_with_wire_resistance():
    cells = {cell["name"]: cell["parasitics"] for cell in load("dac2.toml")["cell"]}
    assert cells == {"dac2_array": "rc", "dac2": "rc"}
