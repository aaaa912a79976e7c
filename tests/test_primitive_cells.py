"""Test cell table of the primitives guide"""

import importlib.util
import json
from pathlib import Path

import pytest

from mbale import testcells

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("primitive_cells", ROOT / "doc" / "primitive_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    testcells.build(folder)
    return folder


def report(skip=(), checks=("drc", "lvs", "pex")):
    names = [name for name in testcells.cells() if name not in skip]
    return {"verdict": "OPEN", "figures": {f"{name}.area_um2": 1.5 for name in names},
            "checks": {check: {"items": [{"name": name, "status": "pass"} for name in names]} for check in checks}}


def write(tmp_path, content):
    guide = tmp_path / "guide.md"
    guide.write_text(f"# Guide\n\n{generator().START}\nold\n{generator().END}\ntail\n")
    path = tmp_path / "report.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return guide, path


def test_table_lists_every_cell_with_its_checks(tmp_path, built):
    guide, path = write(tmp_path, report(skip=["pair_nfet_abab_w0p42_l0p15_f2"]))
    assert generator().main(["a test run", str(path), str(guide), str(built)]) == 0
    text = guide.read_text()
    assert "old" not in text and text.endswith("tail\n") and "From a test run, verdict OPEN." in text
    for name in testcells.cells():
        assert f"| {name} |" in text
    line, = [line for line in text.splitlines() if line.startswith("| pair_nfet_abab_w0p42_l0p15_f2 |")]
    assert "NOT RUN | NOT RUN | NOT RUN | none" in line and "worst offset 0.480 um (interdigitated)" in line
    line, = [line for line in text.splitlines() if line.startswith("| mirror_nfet_1to2_u1_w0p42_l0p15 |")]
    assert "1 reference unit of" in line and "PASS | PASS | PASS | 1.5 | centroid PASS" in line


@pytest.mark.parametrize("content", ["{not json", report(checks=("drc", "lvs"))])
def test_garbled_or_short_report_fails(tmp_path, built, content):
    guide, path = write(tmp_path, content)
    with pytest.raises((ValueError, KeyError)):
        generator().main(["a test run", str(path), str(guide), str(built)])
    assert "old" in guide.read_text()


def test_guide_without_markers_fails(tmp_path, built):
    guide, path = write(tmp_path, report())
    guide.write_text("# Guide\n")
    assert generator().main(["a test run", str(path), str(guide), str(built)]) == 1
    assert generator().main([]) == 1
