"""Gate centroid check"""

import importlib.util
from pathlib import Path

import pytest

from mbale import testcells
from mbale.checks import centroid

# Load the case writer under a name of its own, since other checks' tests also have a make_case
SPEC = importlib.util.spec_from_file_location("centroid_case",
                                              Path(__file__).parent / "cases" / "centroid" / "make_case.py")
make_case = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_case)

COMMON = ("dABBAd", "dBAABd")
A, B = "GA (DA, S)", "GB (DB, S)"


def check(case, tmp_path, family="pair", expectation="common", turn=False):
    path = case.write(tmp_path / "case.gds", turn=turn)
    result = centroid.check_layout(path, family, expectation)
    print("\n".join(centroid.report(result)))
    return result, "\n".join(result.failures)


def device(name, offset, gates=4):
    return centroid.Device(name, [None] * gates, 1.0, offset, offset)


# Layouts drawn right

def test_common_centroid_pair_passes(tmp_path):
    result, text = check(make_case.Case(COMMON), tmp_path)
    assert text == ""
    assert [(item.name, len(item.gates)) for item in result.devices] == [(A, 8), (B, 8)]
    assert [item.offset for item in result.devices] == [(0, 0), (0, 0)]
    assert sum(gate.dummy for gate in result.gates) == 4


def test_turned_pair_passes(tmp_path):
    result, text = check(make_case.Case(COMMON), tmp_path, turn=True)
    assert text == ""
    assert {gate.box.width() for gate in result.gates} == {1000}
    assert [item.offset for item in result.devices] == [(0, 0), (0, 0)]


def test_interdigitated_pair(tmp_path):
    result, text = check(make_case.Case(("dABABd",)), tmp_path, expectation="interdigitated")
    assert text == ""
    _, text = check(make_case.Case(("dABABd",)), tmp_path, expectation="common")
    assert "centroid: GA (DA, S) lies (-0.600, 0.000) um from the centre, more than 0.005 um on an axis" in text
    assert "centroid: GB (DB, S) lies (0.600, 0.000) um" in text


def test_interdigitated_offset_is_half_a_group_pitch(tmp_path):
    # Groups of two 0.6 um fingers make a 1.2 um group pitch, and A's groups sit first and third of four, so A's
    # centroid lies 0.6 um left of the centre and B's 0.6 um right
    result, _ = check(make_case.Case(("dABABd",)), tmp_path, expectation="interdigitated")
    offsets = {item.name: item.offset for item in result.devices}
    assert offsets[A] == pytest.approx((-600, 0))
    assert offsets[B] == pytest.approx((600, 0))
    assert result.worst.name == A


def test_mirror_one_to_two_passes(tmp_path):
    result, text = check(make_case.Case(("dBABd",), family="mirror"), tmp_path, family="mirror")
    assert text == ""
    assert [(item.name, len(item.gates)) for item in result.devices] == [("D0 (D0, S)", 2), ("D0 (D1, S)", 4)]


def test_unequal_counts_fail_a_pair_only(tmp_path):
    _, text = check(make_case.Case(("dABABAd",)), tmp_path)
    assert text.splitlines() == ["count: GA (DA, S) has 6 gates and GB (DB, S) has 4",
                                 "neighbours: no mirror exchanges GA (DA, S) and GB (DB, S), so they don't have the "
                                 "same neighbours"]
    _, text = check(make_case.Case(("dABABAd",), family="mirror"), tmp_path, family="mirror")
    assert text == ""


def test_dummy_found_by_its_body_gate(tmp_path):
    _, text = check(make_case.Case(("dABABd",), edge="X"), tmp_path, expectation="interdigitated")
    assert text == ""
    _, text = check(make_case.Case(("dABABd",), edge="X", taps=False), tmp_path, expectation="interdigitated")
    assert "devices: 3 devices" in text


# Broken symmetry

def test_gate_moved_5nm(tmp_path):
    case = make_case.Case(COMMON)
    case.move(case.finger(0, 1), 5)
    _, text = check(case, tmp_path)
    assert "symmetry: the GA (DA, S) gate at (1.130, 0.500) um has no image about the vertical axis x = 3.225" in text
    assert "no image about the horizontal axis y = -1.250 um" in text


def test_gate_5nm_longer(tmp_path):
    case = make_case.Case(COMMON)
    case.lengthen(case.finger(0, 1), 5)
    _, text = check(case, tmp_path)
    assert "is 0.155 x 1.000 um, where most gates are 0.150 x 1.000 um" in text


def test_gate_on_the_wrong_device(tmp_path):
    case = make_case.Case(COMMON)
    case.finger(0, 1).head.labels = ["GB"]
    _, text = check(case, tmp_path)
    assert ("symmetry: the GA (DA, S) gate at (5.325, 0.500) um lands on GB (DA, S) about the vertical axis "
            "x = 3.225 um, where the other gates of GA (DA, S) land on GA (DA, S)") in text
    assert "symmetry: GA (DA, S) and GB (DA, S) both land on GA (DA, S) about the vertical axis" in text


def test_group_on_the_wrong_device(tmp_path):
    # Rewire the first A group of the top row as B, gates and drain, leaving two devices
    case = make_case.Case(COMMON)
    for index in (1, 2):
        case.finger(0, index).head.labels = ["GB"]
    case.slot(0, 2).labels = ["DB"]
    result, text = check(case, tmp_path)
    assert len(result.devices) == 2
    assert ("symmetry: the GB (DB, S) gate at (1.125, 0.500) um lands on GA (DA, S) about the vertical axis "
            "x = 3.225 um, where the other gates of GB (DB, S) land on GB (DB, S)") in text


def test_dummy_in_place_of_an_active_gate(tmp_path):
    case = make_case.Case(COMMON)
    case.finger(0, 8).head.labels = ["VSS"]
    _, text = check(case, tmp_path)
    assert ("symmetry: the GA (DA, S) gate at (1.125, 0.500) um lands on the dummy gate at (5.325, 0.500) um about "
            "the vertical axis") in text


def test_devices_apart_along_the_fingers_are_not_interdigitated(tmp_path):
    # A over A, B over B in two rows is symmetric, but A and B sit a row apart along their fingers
    result, text = check(make_case.Case(("dAAd", "dBBd")), tmp_path, expectation="interdigitated")
    assert "centroid: GA (DA, S) lies 1.750 um from the centre along its fingers" in text
    _, text = check(make_case.Case(("dAAd", "dBBd")), tmp_path, expectation="interdigitated", turn=True)
    assert "um from the centre along its fingers" in text


def test_one_row_abba_pair_has_unlike_neighbours(tmp_path):
    # A's groups end the row beside the dummies and B's sit together in the middle
    result, text = check(make_case.Case(("dABBAd",)), tmp_path)
    assert [item.offset for item in result.devices] == [(0, 0), (0, 0)]
    assert text == "neighbours: no mirror exchanges GA (DA, S) and GB (DB, S), so they don't have the same neighbours"
    _, text = check(make_case.Case(("dABBAd",)), tmp_path, family="mirror")
    assert text == ""


# Judging the offsets

@pytest.mark.parametrize("offset, fails", [(5, False), (6, True)])
def test_centroid_limit(offset, fails):
    for shift in ((offset, 0), (0, -offset), (-offset, offset)):
        found = centroid.judge([device("A", shift), device("B", (-shift[0], -shift[1]))], "pair", "common")
        assert bool(found) == fails

        # Across the fingers an interdigitated pair may lie apart, along them it may not
        across = [device("A", (shift[0] * 100, shift[1])), device("B", (-shift[0] * 100, -shift[1]))]
        assert bool(centroid.judge(across, "pair", "interdigitated")) == (fails and shift[1] != 0)
        turned = [centroid.Device(item.name, item.gates, 1.0, (0, 0), (item.offset[1], item.offset[0]), along=0)
                  for item in across]
        assert bool(centroid.judge(turned, "pair", "interdigitated")) == (fails and shift[1] != 0)


@pytest.mark.parametrize("first, second, worst", [((300, 0), (0, -500), "B"), ((0, -500), (300, 0), "A")])
def test_worst_offset_in_both_orders(first, second, worst):
    found = centroid.worst([device("A", first), device("B", second)])
    assert found.name == worst and found.spread == 500


# Inputs the check can't judge

def test_missing_file(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds"), "--family", "pair", "--expect", "common"]) == 1
    out = capsys.readouterr().out
    assert "none: FAIL cannot check" in out and "no such file" in out
    assert out.rstrip().endswith("check-centroid: 0 cells passed, 1 failed")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert centroid.main([str(path), "--family", "pair", "--expect", "common"]) == 1
    assert "not a readable layout" in capsys.readouterr().out


def test_two_top_cells(tmp_path):
    case = make_case.Case(COMMON)
    case.layout.create_cell("stray")
    with pytest.raises(centroid.CheckError, match="2 top cells"):
        check(case, tmp_path)


@pytest.mark.parametrize("family, expectation", [("pair", "centred"), ("pair", None), ("diode", "common")])
def test_unknown_expectation_or_family(tmp_path, capsys, family, expectation):
    path = make_case.Case(COMMON).write(tmp_path / "case.gds")
    with pytest.raises(centroid.CheckError, match="neither"):
        centroid.check_layout(path, family, expectation)
    argv = [str(path), "--family", family] + (["--expect", expectation] if expectation else [])
    assert centroid.main(argv) == 1
    assert "case: FAIL cannot check" in capsys.readouterr().out


def test_gate_not_a_rectangle(tmp_path):
    case = make_case.Case(COMMON)
    case.notch(case.finger(0, 3))
    _, text = check(case, tmp_path)
    assert "gate: the gate of 0.200 x 1.000 um at (2.350, 0.500) um is not a rectangle" in text


def test_diffusion_ending_at_a_gate(tmp_path):
    case = make_case.Case(COMMON)
    case.diffusions[0].left = case.finger(0, 0).box.left
    _, text = check(case, tmp_path)
    assert "gate: the gate at (0.525, 0.500) um has source/drain diffusion on right, not on two opposite" in text


def test_unlabelled_net(tmp_path):
    case = make_case.Case(COMMON)
    case.slot(0, 2).labels = []
    _, text = check(case, tmp_path)
    assert "net: the source/drain net of the gate at (1.125, 0.500) um has no label" in text


def test_two_labels_on_one_net(tmp_path):
    case = make_case.Case(COMMON)
    case.slot(0, 2).labels.append("X")
    _, text = check(case, tmp_path)
    assert "net: the source/drain net of the gate at (1.125, 0.500) um has 2 labels, DA and X" in text


# Command line

def test_named_layouts(tmp_path, capsys):
    paths = [make_case.Case(COMMON).write(tmp_path / "common.gds"),
             make_case.Case(("dBABd",), family="mirror").write(tmp_path / "mirror.gds")]
    assert centroid.main([str(path) for path in paths] + ["--family", "mirror", "--expect", "common"]) == 0
    out = capsys.readouterr().out
    assert "  | device | gates | gate area um2 | centroid x um | y um | offset x um | y um |" in out
    assert "  | D0 (D1, S) | 4 | 0.600 | 2.625 | 0.500 | 0.000 | 0.000 |" in out
    assert "common: PASS" in out and "mirror: PASS" in out
    assert out.rstrip().endswith("check-centroid: 2 cells passed, 0 failed")


def test_folder_of_listed_cells(tmp_path, monkeypatch, capsys):
    make_case.main(tmp_path)
    listed = [(name, family, expectation) for name, _, family, expectation in make_case.PASSING]
    monkeypatch.setattr(testcells, "centroid_cells", lambda: listed, raising=False)
    assert centroid.main(["--folder", str(tmp_path)]) == 0
    assert "check-centroid: 3 cells passed, 0 failed" in capsys.readouterr().out

    monkeypatch.setattr(testcells, "centroid_cells", lambda: listed + [("absent", "pair", "common")], raising=False)
    assert centroid.main(["--folder", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "absent: FAIL cannot check" in out and "check-centroid: 3 cells passed, 1 failed" in out


def test_empty_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(testcells, "centroid_cells", lambda: [], raising=False)
    assert centroid.main(["--folder", str(tmp_path)]) == 1
    assert "check-centroid: 0 cells passed, 0 failed" in capsys.readouterr().out


def test_no_cell_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delattr(testcells, "centroid_cells", raising=False)
    assert centroid.main(["--folder", str(tmp_path)]) == 1
    assert "cannot list the cells" in capsys.readouterr().out
