"""Units and settle benches on an ideal DAC1"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "units" / "ideal_dac1.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

UNIT = 1e-12
STEP = 1.0                  # VREFP - VREFN
REFERENCE_OHMS = 100.0
VCMI_OHMS = 16.0            # VCMI's source resistance in the settle decks
SWITCH_OHMS = 1.0           # ron of the stand-in's switches
PH2_ON_NS = 210.5           # PH2 crosses the switches' 0.9 V threshold
PLATE_READ_NS = 397.0       # middle of the bench's window at the end of PH2


class Run:
    def __init__(self, returncode, output, folder):
        self.returncode = returncode
        self.output = output
        self.folder = folder
        self.figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def charges(self, name):
        rows = (self.folder / name).read_text().split("\n")
        return [float(row.split()[1]) for row in rows if row.strip()]


def run_bench(bench, folder, caps=None, rises=None, top=1.0, options=None, standin=STANDIN, logic=None, values=None):
    """Run a bench deck on the stand-in, as signoff would with the cell in place of the extracted dac1."""
    caps = caps or [UNIT] * 12
    rises = rises or [1.0] * len(caps)
    text = (BENCHES / bench).read_text()

    # Give the deck's own parameters other values, as signoff sim --at does
    for name, value in (values or {}).items():
        text, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
        assert count == 1, f"{bench} has no parameter {name}"

    # Link the compiled pointer logic into the run folder, as signoff does
    if logic:
        (folder / "dwa.vvp").symlink_to(logic)
        text = text.replace(f"$ROOT/build/rtl/{logic.name}", "./dwa.vvp")
    lines = text.splitlines()
    parameters = [".param vdd=1.8", f".param top={top}"]
    parameters += [f".param cap{unit}={value}" for unit, value in enumerate(caps)]
    parameters += [f".param rise{unit}={value}" for unit, value in enumerate(rises)]
    body = lines[1:]

    # Add solver options after the bench's own
    if options:
        index = next(number for number, line in enumerate(body) if line.startswith("option "))
        body.insert(index + 1, f"option {options}")
    deck = [lines[0], *parameters, f".include {standin}", *body]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")

    print(f"running {bench} in {folder}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return Run(done.returncode, done.stdout + done.stderr, folder)


def ratio_error_pct(caps):
    mean = sum(caps) / len(caps)
    return 100 * max(abs(value / mean - 1) for value in caps)


def failed(run, figure):
    return run.returncode != 0 or figure not in run.figures


# Meter proof on capacitors of exactly 1.02 times the reference
@pytest.mark.parametrize("options", [None, "reltol=1e-5 maxord=1"])
def test_meter_reads_two_percent(tmp_path, options):
    caps = [UNIT] * 12
    caps[3] = 1.02 * UNIT
    run = run_bench("units.sp", tmp_path, caps=caps, options=options)
    assert run.returncode == 0, run.output[-2000:]
    units = run.charges("units.txt")
    assert len(units) == 12
    reference = sum(units[:3] + units[4:]) / 11
    assert units[3] / reference == pytest.approx(1.02, abs=10e-6)
    assert reference == pytest.approx(1e15 * UNIT * STEP, rel=10e-6)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-4)


def test_codes_are_sums_of_units(tmp_path):
    caps = [UNIT * (1 + 0.01 * unit) for unit in range(12)]
    run = run_bench("units.sp", tmp_path, caps=caps)
    assert run.returncode == 0, run.output[-2000:]
    codes = run.charges("codes.txt")
    before = run.charges("ph2_codes.txt")
    assert len(codes) == len(before) == 13
    for code, (charge, early) in enumerate(zip(codes, before)):
        expected = 1e15 * STEP * sum(caps[:code])
        assert charge == pytest.approx(expected, abs=1e-5 * 1e15 * UNIT + 1e-5 * expected)
        assert early == pytest.approx(expected, abs=1e-5 * 1e15 * UNIT + 1e-5 * expected)


# The worst unit is found wherever it sits and whichever way it errs
@pytest.mark.parametrize("high, low", [(0, 11), (11, 0), (2, 9), (9, 2)])
def test_worst_unit_in_either_order(tmp_path, high, low):
    caps = [UNIT] * 12
    caps[high] = 1.01 * UNIT
    caps[low] = 0.98 * UNIT
    run = run_bench("units.sp", tmp_path, caps=caps)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-4)


def test_ratio_error_just_past_the_limit(tmp_path):
    # A unit 0.2 % over the others' mean sits just past 0.2 % when taken against all 12
    caps = [UNIT] * 12
    caps[5] = 1.00219 * UNIT
    run = run_bench("units.sp", tmp_path, caps=caps)
    assert run.figures["ratio_error_pct"] == pytest.approx(ratio_error_pct(caps), rel=1e-3)
    assert run.figures["ratio_error_pct"] > 0.2


# Plate settling error against a single RC by hand
@pytest.mark.parametrize("slow", [0, 11])
def test_plate_error_of_a_slow_switch(tmp_path, slow):
    rises = [1.0] * 12
    rises[slow] = 100e3
    run = run_bench("units.sp", tmp_path, rises=rises)
    tau_ns = (rises[slow] + SWITCH_OHMS + REFERENCE_OHMS) * UNIT * 1e9

    # The worst plate is the slow one at code 12, where the other 11 plates pull VREFP down for
    # 100 ohm * 11 pF and so start it that much later
    late_ns = REFERENCE_OHMS * 11 * UNIT * 1e9
    expected_uv = 1e6 * STEP * math.exp(-(PLATE_READ_NS - PH2_ON_NS - late_ns) / tau_ns)
    assert run.figures["plate_error_uv"] == pytest.approx(expected_uv, rel=0.01)


def test_plate_error_of_ideal_switches(tmp_path):
    run = run_bench("units.sp", tmp_path)
    assert 0 <= run.figures["plate_error_uv"] < 1


# Refused inputs
def test_units_fails_on_a_cell_without_its_ports(tmp_path):
    standin = tmp_path / "short.spice"
    standin.write_text(STANDIN.read_text().replace(" SEL11 PH1", " PH1", 1))
    run = run_bench("units.sp", tmp_path, standin=standin)
    assert failed(run, "ratio_error_pct")


def test_units_fails_on_a_missing_cell(tmp_path):
    run = run_bench("units.sp", tmp_path, standin=tmp_path / "absent.spice")
    assert failed(run, "ratio_error_pct")


def test_settle_fails_on_a_missing_cell(tmp_path):
    run = run_bench("settle.sp", tmp_path, standin=tmp_path / "absent.spice")
    assert failed(run, "settle_ns")


# Settling against 9.2 time constants of the whole path
@pytest.mark.parametrize("rise, top", [(1199.0, 99.0), (1199.0, 399.0), (5999.0, 99.0)])
def test_settle_time_against_the_time_constant(tmp_path, rise, top):
    run = run_bench("settle.sp", tmp_path, rises=[rise] * 12, top=top)
    ohms = REFERENCE_OHMS + (rise + SWITCH_OHMS) / 12 + top + SWITCH_OHMS
    tau_ns = ohms * 12 * UNIT * 1e9
    expected = PH2_ON_NS - 210.0 + math.log(1e4) * tau_ns
    assert run.figures["settle_ns"] == pytest.approx(expected, rel=0.02)
    assert run.figures["ph2_charge_fc"] == pytest.approx(12e3 * STEP, rel=10e-6)


def test_settle_time_just_past_the_limit(tmp_path):
    # 22.2 ns of time constant puts 9.2 of them just past 200 ns
    rise = 12 * (22.2e-9 / (12 * UNIT) - REFERENCE_OHMS - 2 * SWITCH_OHMS) - SWITCH_OHMS
    run = run_bench("settle.sp", tmp_path, rises=[rise] * 12)
    expected = PH2_ON_NS - 210.0 + math.log(1e4) * 22.2
    assert run.figures["settle_ns"] == pytest.approx(expected, rel=0.02)
    assert run.figures["settle_ns"] > 200


def vtop_dip_v(top, units=12, vcmi_ohms=VCMI_OHMS):
    """VTOP's step as the plates return, from the divider of the reset path and the reference path."""
    reset = top + SWITCH_OHMS + vcmi_ohms
    return STEP * reset / (REFERENCE_OHMS + SWITCH_OHMS / units + reset)


def test_vtop_dip_just_past_the_limit(tmp_path):
    # 10 pF units slow the dip's decay against the bench's grid
    top = 140.0
    run = run_bench("settle.sp", tmp_path, caps=[10 * UNIT] * 12, top=top)
    expected = 0.4 - vtop_dip_v(top)
    assert expected < -0.2
    assert run.figures["vtop_min_v"] == pytest.approx(expected, abs=3e-3)
    assert run.figures["vtop_min_v"] < -0.2


def test_vtop_dip_when_the_plates_return(tmp_path):
    # A slow top-plate path keeps the dip's decay long against the bench's 0.05 ns grid
    top = 999.0
    run = run_bench("settle.sp", tmp_path, top=top)
    assert run.figures["vtop_min_v"] == pytest.approx(0.4 - vtop_dip_v(top), rel=0.01)


# VCMI's source resistance lies in the reset path, so it deepens the dip. 10 pF units slow the dip's decay against the
# bench's grid.
@pytest.mark.parametrize("vcmi_ohms", [0.001, 300.0])
def test_vtop_dip_follows_the_vcmi_resistance(tmp_path, vcmi_ohms):
    top = 155.0
    run = run_bench("settle.sp", tmp_path, caps=[10 * UNIT] * 12, top=top, values={"rcmi": vcmi_ohms})
    assert run.figures["vtop_min_v"] == pytest.approx(0.4 - vtop_dip_v(top, vcmi_ohms=vcmi_ohms), abs=3e-3)


# A known miss: with 3 pF units the dip decays in about 10 ns, and the bench reads it 3.1 mV shallow
@pytest.mark.xfail(reason="the dip of 3 pF units decays too fast for the bench's steps")
def test_vtop_dip_with_three_picofarad_units(tmp_path):
    top = 155.0
    run = run_bench("settle.sp", tmp_path, caps=[3 * UNIT] * 12, top=top)
    assert run.figures["vtop_min_v"] == pytest.approx(0.4 - vtop_dip_v(top), abs=3e-3)


def test_settle_fails_on_a_garbled_vcmi_resistance(tmp_path):
    run = run_bench("settle.sp", tmp_path, values={"rcmi": "16x{"})
    assert failed(run, "vtop_min_v")


# A step when the VX switch opens counts against the charge at the end of the period
@pytest.mark.parametrize("farads, late", [(0.75e-15, True), (0.55e-15, False)])
def test_settle_counts_the_step_when_the_vx_switch_opens(tmp_path, farads, late):
    # PH2 couples 1.8 V times farads into VX as it falls, 1.35 fC and 0.99 fC, against a band of 1e-4 of 12 pC,
    # or 1.2 fC
    standin = tmp_path / "injecting.spice"
    standin.write_text(STANDIN.read_text().replace("Rdump VX dump {top}\n", f"Rdump VX dump {{top}}\nCinject PH2 dump {farads}\n", 1))
    run = run_bench("settle.sp", tmp_path, standin=standin)
    assert run.figures["step_fc"] == pytest.approx(1.8e15 * farads, rel=0.05)
    assert run.figures["ph2_settle_ns"] < 100
    if late:
        assert run.figures["settle_ns"] > 590
    else:
        assert run.figures["settle_ns"] == pytest.approx(run.figures["ph2_settle_ns"], abs=5)


# PH1 excursion: VTOP's dip while the plates return, coupled into VX, against the dip times the coupling
@pytest.mark.parametrize("sign", [-1, 1])
def test_ph1_excursion_is_the_coupled_dip(tmp_path, sign):
    # sign -1 couples VTOP itself into VX, which pulls the charge down while VTOP dips; sign 1 couples -VTOP through
    # 1 kohm, which pushes it up by as much
    farads = 2e-15
    standin = tmp_path / "coupled.spice"
    coupling = (f"Ecouple mirror VSS VTOP VSS -1\nRcouple mirror coupled 1k\nCcouple coupled VX {farads}\n" if sign > 0
                else f"Ccouple VTOP VX {farads}\n")
    standin.write_text(STANDIN.read_text().replace("* Units\n", coupling + "* Units\n", 1))
    run = run_bench("settle.sp", tmp_path, standin=standin, top=999.0)
    dip = 0.4 - run.figures["vtop_min_v"]
    assert dip == pytest.approx(vtop_dip_v(999.0), rel=0.01)
    assert run.figures["ph1_excursion_fc"] == pytest.approx(1e15 * farads * dip, rel=0.03)


def test_ph1_excursion_without_coupling(tmp_path):
    run = run_bench("settle.sp", tmp_path, top=999.0)
    assert 0 <= run.figures["ph1_excursion_fc"] < 0.01


# DWA bench with the pointer logic compiled from a copy of rtl/, perhaps with a fault patch
def compile_logic(folder, patch=None, elements=12):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=folder, check=True)
    name = f"dwa_pointer_{elements}.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"dwa_pointer.N={elements}", "-s", "dwa_pointer", "-o", name,
                    "rtl/dwa_pointer.v"], cwd=folder, check=True)
    return folder / name


DWA_SEQUENCE = [0] + [1] * 12 + [0, 12, 0, 5, 12, 9, 0, 10, 6, 8, 3, 11]


def dwa_model(caps, sequence=DWA_SEQUENCE):
    """Charge of every period of a bench's sequence, selected from a pointer that wraps at the unit count, in fC."""
    units = len(caps)
    pointer, rows = 0, []
    for code in sequence:
        selected = tuple(unit for unit in range(units) if (unit - pointer) % units < code)
        rows.append((code, selected, 1e15 * STEP * sum(caps[unit] for unit in selected)))
        pointer = (pointer + code) % units
    return rows


def run_dwa(tmp_path, caps, patch=None, bench="dwa.sp", standin=STANDIN):
    logic = compile_logic(tmp_path / "logic", patch, len(caps))
    folder = tmp_path / "run"
    folder.mkdir()
    run = run_bench(bench, folder, caps=caps, logic=logic, standin=standin)
    assert run.returncode == 0, run.output[-2000:]
    post = subprocess.run(["python3", "-m", "mbale.checks.dwa", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    print(post.stdout)
    return Run(post.returncode, post.stdout, folder)


def test_dwa_level_error_by_hand(tmp_path):
    caps = [UNIT * (1 + 0.004 * ((5 * unit) % 12)) for unit in range(12)]
    run = run_dwa(tmp_path, caps)
    assert run.returncode == 0

    # Every period selects the units of the model and moves their charge
    rows = (run.folder / "dwa.txt").read_text().splitlines()[1:]
    model = dwa_model(caps)
    assert len(rows) == len(model)
    for row, (code, selected, charge) in zip(rows, model):
        values = [float(value) for value in row.split()]
        assert int(values[1]) == code
        assert tuple(unit for unit in range(12) if values[3 + unit]) == selected
        assert values[2] == pytest.approx(charge, abs=1e-5 * 1e15 * UNIT * 12)

    mean = 1e15 * STEP * sum(caps) / 12
    expected = max(abs(charge / mean - code) for code, _, charge in model)
    assert run.figures["level_error_units"] == pytest.approx(expected, abs=2e-5)
    assert run.figures["usage_spread"] == 1


def test_dwa_catches_the_wrap_fault(tmp_path):
    # Code 12 from position 12 selects positions 0 to 7 alone, 4 units short
    run = run_dwa(tmp_path, [UNIT] * 12, patch="tests/faults/dwa_wrap.patch")
    assert run.figures["level_error_units"] == pytest.approx(4.0, abs=1e-3)

    # The pointer still visits every unit in turn, so the spread alone would not show the fault
    assert run.figures["usage_spread"] == 1


def test_dwa_fails_on_a_missing_cell(tmp_path):
    logic = compile_logic(tmp_path / "logic")
    folder = tmp_path / "run"
    folder.mkdir()
    run = run_bench("dwa.sp", folder, standin=tmp_path / "absent.spice", logic=logic)
    assert run.returncode != 0 or not (folder / "dwa.txt").exists()
