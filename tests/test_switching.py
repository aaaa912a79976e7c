"""Switch timing check on synthetic waveforms"""

import numpy as np
import pytest

from mbale.checks import switching

VDD = 1.8
NS = 1e-9
CLOCK_EDGE = 1.0
GATE_EDGE = 0.001

# Phase windows in ns, from the start of the rise to the start of the fall
PH1 = [(10, 30), (70, 90), (130, 150)]
PH2 = [(40, 60), (100, 120)]
END = 160


def middle(start, ramp):
    return start + ramp / 2


def pulses(windows, ramp, low=0.0, high=VDD):
    knots = [(0.0, low)]
    for start, stop in windows:
        knots += [(start, low), (start + ramp, high), (stop, high), (stop + ramp, low)]
    knots.append((END, low))
    return knots


def selected(unit, phase):
    return unit % 2 == phase % 2


def build(delays=None, overlaps=None, units=12):
    """Knots of every column, with the gates placed by their delays after each phase's 50 % rise."""
    delays = {"p2": 2.0, "hold": 2.0, "p1": 2.0, **(delays or {})}
    overlaps = overlaps or {}
    columns = {
        "ph1": pulses(PH1, CLOCK_EDGE),
        "ph2": pulses(PH2, CLOCK_EDGE),
        "xdut.vtop": [(0.0, 0.4), (END, 0.4)],
    }
    for unit in range(units):
        # Change SEL in the middle of each PH1
        level = VDD if selected(unit, 0) else 0.0
        sel = [(0.0, level)]
        for phase, (start, stop) in enumerate(PH1[1:]):
            instant = (start + stop) / 2
            level_next = VDD if selected(unit, phase + 1) else 0.0
            sel += [(instant, level), (instant + CLOCK_EDGE, level_next)]
            level = level_next
        sel.append((END, level))
        columns[f"sel{unit}"] = sel

        def delay(kind, phase):
            value = delays[kind]
            return value[unit][phase] if isinstance(value, dict) else value

        # Turn each gate on after its delay and off at its phase's fall
        gp_on, gn_on = [], []
        for phase, (start, stop) in enumerate(PH2):
            edge = middle(start, CLOCK_EDGE)
            if selected(unit, phase):
                gp_on.append((edge + delay("p2", phase), stop))
                extra = overlaps.get(unit)
                if extra:
                    # Turn MN on together with MP for the overlap
                    switch_on = edge + delay("p2", phase)
                    gn_on.append((switch_on, switch_on + extra))
            else:
                gn_on.append((edge + delay("hold", phase), stop))
        for phase, (start, stop) in enumerate(PH1):
            gn_on.append((middle(start, CLOCK_EDGE) + delay("p1", phase), stop))
        columns[switching.gate(unit, "gp")] = pulses(
            [(start - GATE_EDGE / 2, stop) for start, stop in gp_on], GATE_EDGE, VDD, 0.0
        )
        columns[switching.gate(unit, "gn")] = pulses(
            sorted((start - GATE_EDGE / 2, stop) for start, stop in gn_on), GATE_EDGE
        )

    # Sample on the union of every knot and a 0.05 ns grid, so the arrays are exact
    instants = set(np.arange(0.0, END, 0.05))
    for knots in columns.values():
        instants.update(instant for instant, _ in knots)
    time = np.array(sorted(instants))
    waves = {"time": time * NS}
    for name, knots in columns.items():
        waves[name] = np.interp(time, [instant for instant, _ in knots], [value for _, value in knots])
    return waves


def figures(waves):
    result = switching.measure(waves, VDD, report=lambda line: None)
    print(", ".join(f"{name} {value:.4f}" for name, value in result.items()))
    return result


def write(waves, path, names=None):
    names = names or list(waves)
    lines = [" ".join(f"v({name})" if name != "time" else name for name in names)]
    for row in zip(*(waves[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def fails(path, capsys):
    code = switching.main([str(path)], environment={})
    error = capsys.readouterr().err.strip()
    print(f"{path.name}: exit {code}, {error}")
    return code, error


# Interval helpers

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert switching.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25])
    assert switching.crossings(time, values, 0.25, rising=False) == pytest.approx([2.75])


def test_overlap_between_samples():
    # Neither sample has both gates on, yet both are on from 11/9 to 16/9
    time = np.array([1.0, 2.0])
    gp = np.array([1.8, 0.0])
    gn = np.array([1.8, 0.0])
    assert switching.overlap(time, gp, gn, VDD) == pytest.approx(5 / 9)


# Overlap

def test_no_overlap():
    assert figures(build())["overlap_ns"] == 0.0


def test_small_overlap():
    assert figures(build(overlaps={5: 0.1}))["overlap_ns"] == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("overlaps", [{3: 0.6, 7: 0.25}, {3: 0.25, 7: 0.6}])
def test_longest_overlap(overlaps):
    assert figures(build(overlaps=overlaps))["overlap_ns"] == pytest.approx(0.6, abs=2e-3)


# Delays

@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_least_p2_delay(first, second):
    # Unit 0 is selected in the first PH2 and unit 1 in the second
    p2 = {unit: {0: 2.0, 1: 2.0} for unit in range(12)}
    p2[0][0] = first
    p2[1][1] = second
    assert figures(build(delays={"p2": p2}))["p2_delay_ns"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.8, 1.1), (1.1, 0.8)])
def test_least_p1_delay(first, second):
    # Only PH1 rises after a PH2 count, so a short delay in the first PH1 is ignored
    p1 = {unit: {0: 0.1, 1: 2.0, 2: 2.0} for unit in range(12)}
    p1[4][1] = first
    p1[9][2] = second
    assert figures(build(delays={"p1": p1}))["p1_delay_ns"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.2, 1.7), (1.7, 1.2)])
def test_least_hold_delay(first, second):
    hold = {unit: {0: 2.0, 1: 2.0} for unit in range(12)}
    hold[1][0] = first
    hold[0][1] = second
    assert figures(build(delays={"hold": hold}))["hold_delay_ns"] == pytest.approx(1.2, abs=1e-6)


def test_least_of_none():
    with pytest.raises(switching.WaveformError):
        switching.least([], "a delay")


def test_missing_edge():
    waves = build()
    waves[switching.gate(6, "gp")] = np.full_like(waves["time"], VDD)
    with pytest.raises(switching.WaveformError, match="GP of unit 6"):
        figures(waves)


def test_sel_moves_in_ph2():
    waves = build()
    waves["sel4"] = np.where(waves["time"] < 50 * NS, VDD, 0.0)
    with pytest.raises(switching.WaveformError, match="SEL4"):
        figures(waves)


# Files

def test_file_passes(tmp_path, capsys):
    path = write(build(), tmp_path / "switch_check.txt")
    code = switching.main([str(path)], environment={})
    lines = capsys.readouterr().out.splitlines()
    print(f"{path.name}: exit {code}, {lines[-5:]}")
    assert code == 0
    assert "overlap_ns = 0.0000" in lines
    assert "p2_delay_ns = 2.0000" in lines


def test_default_folder(tmp_path, capsys):
    write(build(), tmp_path / switching.FILE_NAME)
    code = switching.main([], environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    print(f"from SIGNOFF_DIR: exit {code}")
    assert code == 0


def test_missing_file(tmp_path, capsys):
    code, error = fails(tmp_path / "absent.txt", capsys)
    assert code != 0 and "cannot read" in error


def test_garbled_line(tmp_path, capsys):
    path = write(build(), tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, error = fails(path, capsys)
    assert code != 0 and "line 41" in error


def test_short_line(tmp_path, capsys):
    path = write(build(), tmp_path / "short.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    code, error = fails(path, capsys)
    assert code != 0 and "line 41" in error


def test_missing_column(tmp_path, capsys):
    waves = build()
    names = [name for name in waves if name != switching.gate(7, "gn")]
    code, error = fails(write(waves, tmp_path / "no_gn7.txt", names), capsys)
    assert code != 0 and "xdut.xsw7.gn" in error


def test_vdd_mismatch(tmp_path, capsys):
    path = write(build(), tmp_path / "switch_check.txt")
    code = switching.main([str(path)], environment={"SIGNOFF_VDD": "1.2"})
    error = capsys.readouterr().err.strip()
    print(f"SIGNOFF_VDD 1.2 against 1.8 V clocks: exit {code}, {error}")
    assert code != 0


def test_extracted_flat_gate_names_read_as_the_schematic_names():
    assert switching.column_name("v(xdut.xsw3_gp)") == "xdut.xsw3.gp"
    assert switching.column_name("V(XDUT.XSW11_GN)") == "xdut.xsw11.gn"
    assert switching.column_name("v(xdut.xsw3.gp)") == "xdut.xsw3.gp"
    assert switching.column_name("v(xdut.xsw3_gpx)") == "xdut.xsw3_gpx"
    assert switching.column_name("v(xdut.bot3_gp)") == "xdut.bot3_gp"
