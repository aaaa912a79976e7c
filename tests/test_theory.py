"""kT/C sizing tests."""

import math
import pathlib
import re

import pytest

from mbale import theory

PICOFARAD = 1e-12
DESIGN_TEMPERATURE = 398.15


def test_resolution_of_paper_loop():
    # G = 61·60·59/6 = 35990, log2(35990) = 15.135, plus 3 quantizer bits
    assert theory.input_gain(61) == 35990
    assert theory.resolution_bits(61, 3) == pytest.approx(18.135, abs=0.001)


def test_paper_case():
    resolution = theory.resolution_bits(61, 3)

    printed = theory.printed_sampling_capacitance(3.3, resolution, 300.0)
    assert printed / PICOFARAD == pytest.approx(252, abs=1)

    exact = theory.least_sampling_capacitance(3.3, resolution, 61, 300.0)
    assert exact / PICOFARAD == pytest.approx(7.57, abs=0.02)


def test_design_at_16_bits():
    alone = theory.least_sampling_capacitance(1.0, 16, 61, DESIGN_TEMPERATURE)
    assert alone / PICOFARAD == pytest.approx(5.67, abs=0.02)

    # DAC1 adds 3kT/Cs to the input's 2kT/Cs, so the bound grows by 5/2
    counted = theory.least_sampling_capacitance_with_dac(1.0, 16, 61, DESIGN_TEMPERATURE)
    assert counted / PICOFARAD == pytest.approx(14.2, abs=0.05)
    assert counted / alone == pytest.approx(2.5, rel=1e-12)


def test_unit_is_an_eighth():
    unit = theory.unit_capacitance(14.2 * PICOFARAD)
    assert unit / PICOFARAD == pytest.approx(14.2 / 8, rel=1e-12)


def test_three_cycles_by_hand():
    # N = 3: G = 1, and only i = 1 is non-zero, [(2·1)/2]^2 = 1.
    # v^2 = 2kT/Cs = 2 · 1.380649e-23 · 300 / 1e-12 = 8.283894e-9 V^2 at 1 pF.
    # Summing from i = 0 would add 9, and running to i = N+1 would add 1.
    assert theory.input_gain(3) == 1
    assert theory.noise_weight_sum(3) == 1
    noise = theory.input_noise_power(1 * PICOFARAD, 3, 300.0)
    assert noise / 1e-9 == pytest.approx(8.283894, rel=1e-6)

    # With S/G^2 = 1 the exact bound reduces to equation (8) as printed
    exact = theory.least_sampling_capacitance(1.0, 10, 3, 300.0)
    printed = theory.printed_sampling_capacitance(1.0, 10, 300.0)
    assert exact / printed == pytest.approx(1.0, rel=1e-12)


def test_four_cycles_by_hand():
    # N = 4: G = 4, terms 3^2 + 1^2 + 0 + 0 = 10
    assert theory.input_gain(4) == 4
    assert theory.noise_weight_sum(4) == 10


def test_least_capacitance_gives_half_lsb():
    capacitance = theory.least_sampling_capacitance(1.0, 16, 61, DESIGN_TEMPERATURE)
    rms = math.sqrt(theory.input_noise_power(capacitance, 61, DESIGN_TEMPERATURE))
    assert rms / theory.lsb_voltage(1.0, 16) == pytest.approx(0.5, rel=1e-12)


def test_dac_noise_scales_with_charge():
    capacitance = 10 * PICOFARAD
    alone = theory.input_noise_power(capacitance, 61, 300.0)
    dac = theory.dac_noise_power(1.5 * capacitance, capacitance, 61, 300.0)
    assert dac / alone == pytest.approx(1.5, rel=1e-12)


def test_cycle_bound():
    with pytest.raises(ValueError, match="n_cycles"):
        theory.input_gain(2)
    assert theory.input_gain(3) == 1


def test_temperature_bound():
    with pytest.raises(ValueError, match="temperature"):
        theory.input_noise_power(PICOFARAD, 61, 0.0)
    with pytest.raises(ValueError, match="temperature"):
        theory.printed_sampling_capacitance(1.0, 16, -1.0)
    assert theory.input_noise_power(PICOFARAD, 61, 1e-3) > 0


def test_full_scale_bound():
    with pytest.raises(ValueError, match="full_scale"):
        theory.least_sampling_capacitance(0.0, 16, 61, 300.0)
    with pytest.raises(ValueError, match="full_scale"):
        theory.printed_sampling_capacitance(-1.0, 16, 300.0)


def test_capacitance_and_bits_bounds():
    with pytest.raises(ValueError, match="sampling_capacitance"):
        theory.input_noise_power(0.0, 61, 300.0)
    with pytest.raises(ValueError, match="sampling_capacitance"):
        theory.unit_capacitance(-1 * PICOFARAD)
    with pytest.raises(ValueError, match="dac_capacitance"):
        theory.dac_noise_power(0.0, PICOFARAD, 61, 300.0)
    with pytest.raises(ValueError, match="bits"):
        theory.lsb_voltage(1.0, 0)
    with pytest.raises(ValueError, match="quantizer_bits"):
        theory.resolution_bits(61, -3)


@pytest.mark.parametrize("cycles", [61.5, 61.0, "61", None, math.nan, math.inf, True])
def test_garbled_cycles(cycles):
    with pytest.raises(ValueError, match="n_cycles"):
        theory.resolution_bits(cycles, 3)


@pytest.mark.parametrize("value", ["1.0", None, math.nan, math.inf, -math.inf, True, False])
def test_garbled_numbers(value):
    with pytest.raises(ValueError, match="full_scale"):
        theory.lsb_voltage(value, 16)
    with pytest.raises(ValueError, match="temperature"):
        theory.least_sampling_capacitance(1.0, 16, 61, value)
    with pytest.raises(ValueError, match="sampling_capacitance"):
        theory.input_noise_power(value, 61, 300.0)
    with pytest.raises(ValueError, match="bits"):
        theory.printed_sampling_capacitance(1.0, value, 300.0)
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.least_sampling_capacitance_with_dac(1.0, 16, 61, 300.0, dac_ratio=value)


def test_sizing_table():
    rows = {row["case"]: row for row in theory.sizing_table()}
    design = rows["design, 16 bits"]
    paper = rows["paper"]

    assert design["exact"] / PICOFARAD == pytest.approx(5.67, abs=0.02)
    assert design["with_dac"] / PICOFARAD == pytest.approx(14.2, abs=0.05)
    assert design["with_dac"] / design["unit"] == pytest.approx(8, rel=1e-12)
    assert rows["design, equation (5)"]["bits"] == pytest.approx(18.135, abs=0.001)
    assert paper["printed"] / PICOFARAD == pytest.approx(252, abs=1)
    assert paper["exact"] / PICOFARAD == pytest.approx(7.57, abs=0.02)


def test_main_prints_table(capsys):
    theory.main()
    output = capsys.readouterr().out
    assert "14.17 pF" in output
    assert "6.273 pF" in output


def test_weight_sums():
    # N = 61: S = 38 862 002 and S/G^2 = 38862002 / 35990^2 = 0.0300
    assert theory.noise_weight_sum(61) == 38862002
    assert theory.noise_factor(61) == pytest.approx(0.0300, abs=5e-5)

    # N = 5: input weights 6, 3, 1, 0, 0 give 36 + 9 + 1 = 46,
    # and equation (10) gives 3, 1, 0, 0 for DAC1, so 9 + 1 = 10
    assert theory.noise_weight_sum(5) == 46
    assert theory.dac_weight_sum(5) == 10
    assert theory.dac_weight_sum(4) == 1


def test_unit_from_references():
    # Cu = Cs V_FS / (8 (VREFP - VREFN)) = Cs 1.0 / (8 · 1.0)
    assert theory.DESIGN_FULL_SCALE == 1.0
    assert theory.DESIGN_VREFP == 1.3
    assert theory.DESIGN_VREFN == 0.3
    assert theory.DAC1_STEPS == 8
    unit = theory.unit_capacitance(16 * PICOFARAD)
    assert unit / PICOFARAD == pytest.approx(2.0, rel=1e-12)

    # Doubling V_FS doubles Cu, halving the reference span doubles it again
    unit = theory.unit_capacitance(16 * PICOFARAD, full_scale=2.0, reference_high=0.8,
                                   reference_low=0.3)
    assert unit / PICOFARAD == pytest.approx(8.0, rel=1e-12)
    sampling = theory.sampling_capacitance_for_unit(2 * PICOFARAD)
    assert sampling / PICOFARAD == pytest.approx(16.0, rel=1e-12)


def test_unit_as_dac1_asks_for_it():
    sampling = theory.least_sampling_capacitance_with_dac(
        theory.DESIGN_FULL_SCALE, 16, theory.DESIGN_CYCLES, theory.DESIGN_TEMPERATURE)
    unit = theory.unit_capacitance(sampling)
    assert sampling / PICOFARAD == pytest.approx(14.17, abs=0.005)
    assert unit / PICOFARAD == pytest.approx(1.771, abs=0.0005)


@pytest.mark.parametrize("reference_high, reference_low", [(0.3, 0.3), (0.3, 1.3), (1.3, -0.1)])
def test_reference_bounds(reference_high, reference_low):
    with pytest.raises(ValueError, match="reference"):
        theory.unit_capacitance(PICOFARAD, reference_high=reference_high,
                                reference_low=reference_low)


@pytest.mark.parametrize("steps", [0, 8.0, "8", True, None])
def test_garbled_steps(steps):
    with pytest.raises(ValueError, match="steps"):
        theory.unit_capacitance(PICOFARAD, steps=steps)


def test_row_at_equation_5():
    rows = {row["case"]: row for row in theory.sizing_table()}
    row = rows["design, equation (5)"]
    assert row["printed"] / PICOFARAD == pytest.approx(3645.6, abs=0.05)
    assert row["exact"] / PICOFARAD == pytest.approx(109.38, abs=0.005)
    assert row["with_dac"] / PICOFARAD == pytest.approx(273.44, abs=0.005)
    assert row["unit"] / PICOFARAD == pytest.approx(34.18, abs=0.005)

    # 34.18 / 1.771 = 19.3
    ratio = row["unit"] / rows["design, 16 bits"]["unit"]
    assert ratio == pytest.approx(19.3, abs=0.05)


def test_paper_row_with_dac():
    paper = {row["case"]: row for row in theory.sizing_table()}["paper"]
    assert paper["with_dac"] / PICOFARAD == pytest.approx(18.92, abs=0.005)
    assert paper["unit"] / PICOFARAD == pytest.approx(2.36, abs=0.005)
    assert paper["with_dac"] / paper["exact"] == pytest.approx(2.5, rel=1e-12)


PAPER_READINGS = {
    "equation (8) as printed": 252.238,
    "exact sum, i = 1 to N": 7.568,
    "exact sum, i = 1 to N-1": 7.568,
    "sum over i = 0 to N-1": 8.220,
    "sum over i = 2 to N": 6.958,
    "sum approximated as N^5/20": 8.224,
    "sum approximated as (N-1)^5/20": 7.571,
    "kT/Cs per cycle instead of 2kT/Cs": 3.784,
    "R = 18.14 bits": 7.617,
    "R = 18 bits": 6.273,
    "27 °C (300.15 K)": 7.572,
    "25 °C (298.15 K)": 7.521,
}


def test_every_paper_reading_is_listed():
    assert [label for label, _ in theory.paper_readings()] == list(PAPER_READINGS)


@pytest.mark.parametrize("label, hand", PAPER_READINGS.items())
def test_paper_reading(label, hand):
    readings = dict(theory.paper_readings())
    assert readings[label] / PICOFARAD == pytest.approx(hand, abs=0.0005)


def test_late_dac_weighting():
    # Equation (10) keeps 35729102 of 38862002, so the DAC share falls by 8.06 %
    assert theory.dac_weight_sum(61) == 35729102
    assert theory.dac_share_reduction(61) == pytest.approx(0.0806, abs=5e-5)

    late = theory.least_sampling_capacitance_with_late_dac(1.0, 16, 61, DESIGN_TEMPERATURE)
    alone = theory.least_sampling_capacitance(1.0, 16, 61, DESIGN_TEMPERATURE)
    assert late / PICOFARAD == pytest.approx(13.48, abs=0.005)
    assert late / alone == pytest.approx(1 + 1.5 * 35729102 / 38862002, rel=1e-12)

    # N = 4: S = 10 and DAC1's sum is 1, so the bound is 1 + 1.5 · 0.1 times the input's
    late = theory.least_sampling_capacitance_with_late_dac(1.0, 10, 4, 300.0)
    alone = theory.least_sampling_capacitance(1.0, 10, 4, 300.0)
    assert late / alone == pytest.approx(1.15, rel=1e-12)


def test_temperature_for_quoted_capacitance():
    # 300 K · 6.27 / 7.568 = 248.5 K
    resolution = theory.resolution_bits(61, 3)
    temperature = theory.matching_temperature(6.27 * PICOFARAD, 3.3, resolution, 61)
    assert temperature == pytest.approx(249, abs=0.5)
    capacitance = theory.least_sampling_capacitance(3.3, resolution, 61, temperature)
    assert capacitance / PICOFARAD == pytest.approx(6.27, rel=1e-12)


def test_half_unit_at_low_capacitors():
    unit = 1.7711 * PICOFARAD

    # 2 · 1.78 fF/µm² · (22.25 + 0.055)^2 = 1.771 pF, and 22.245 µm falls short
    side = theory.half_unit_side(unit)
    assert side == pytest.approx(22.25, abs=1e-9)
    assert theory.unit_at_corner(22.245, "low") < unit
    assert theory.unit_at_corner(side, "low") / PICOFARAD == pytest.approx(1.771, abs=0.0005)
    assert theory.unit_at_corner(side, "typical") / PICOFARAD == pytest.approx(2.007, abs=0.0005)
    assert theory.unit_at_corner(side, "high") / PICOFARAD == pytest.approx(2.257, abs=0.0005)


def test_half_unit_table():
    unit, rows = theory.half_unit_table()
    low, typical = rows
    assert unit / PICOFARAD == pytest.approx(1.771, abs=0.0005)
    assert (low["sized_at"], low["side"]) == ("low", pytest.approx(22.25, abs=1e-9))
    assert low["noise"] <= 0.5

    # The earlier side, sized at typical: 2 · 1.78 · 20.95^2 = 1.562 pF at ff_hot,
    # and 0.5 · sqrt(14.17 / (8 · 1.562)) = 0.53 LSB
    assert (typical["sized_at"], typical["side"]) == ("typical", pytest.approx(20.895, abs=1e-9))
    assert typical["units"]["low"] / PICOFARAD == pytest.approx(1.562, abs=0.0005)
    assert typical["noise"] == pytest.approx(0.53, abs=0.005)


def test_noise_at_the_bound_is_half_an_lsb():
    capacitance = theory.least_sampling_capacitance_with_dac(1.0, 16, 61, DESIGN_TEMPERATURE)
    noise = theory.noise_lsb(capacitance, 1.0, 16, 61, DESIGN_TEMPERATURE)
    assert noise == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("corner", ["nominal", None, 1, ["low"]])
def test_garbled_corner(corner):
    with pytest.raises(ValueError, match="corner"):
        theory.mim_capacitance(10.0, corner)


def test_quantizer_bits_bound():
    assert theory.resolution_bits(61, 1) == pytest.approx(15.135 + 1, abs=0.001)


@pytest.mark.parametrize("bits", [0, -3, 0.5, 3.0, "3", True, None, math.nan])
def test_garbled_quantizer_bits(bits):
    with pytest.raises(ValueError, match="quantizer_bits"):
        theory.resolution_bits(61, bits)


def test_dac_ratio_bound():
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.least_sampling_capacitance_with_dac(1.0, 16, 61, 300.0, dac_ratio=0)
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.least_sampling_capacitance_with_late_dac(1.0, 16, 61, 300.0, dac_ratio=0.0)

    # A tiny ratio leaves the input's bound
    alone = theory.least_sampling_capacitance(1.0, 16, 61, 300.0)
    tiny = theory.least_sampling_capacitance_with_dac(1.0, 16, 61, 300.0, dac_ratio=1e-12)
    assert tiny / alone == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("ratio", [-1.5, "1.5", None, math.nan, math.inf, True, 1.5j])
def test_garbled_dac_ratio(ratio):
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.least_sampling_capacitance_with_dac(1.0, 16, 61, 300.0, dac_ratio=ratio)
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.least_sampling_capacitance_with_late_dac(1.0, 16, 61, 300.0, dac_ratio=ratio)
    with pytest.raises(ValueError, match="dac_ratio"):
        theory.noise_lsb(10 * PICOFARAD, 1.0, 16, 61, 300.0, dac_ratio=ratio)


OUT_OF_RANGE = [
    ("2^bits overflows", lambda: theory.lsb_voltage(1.0, 2000)),
    ("bits is too large", lambda: theory.lsb_voltage(1.0, 10 ** 400)),
    ("LSB of 1e-300 V at 1000 bits underflows", lambda: theory.lsb_voltage(1e-300, 1000)),
    ("LSB squared at 600 bits underflows",
     lambda: theory.least_sampling_capacitance(1.0, 600, 61, 300.0)),
    ("LSB squared at 1000 bits underflows",
     lambda: theory.least_sampling_capacitance_with_dac(1.0, 1000, 61, 300.0)),
    ("LSB squared overflows", lambda: theory.printed_sampling_capacitance(1e300, 1, 300.0)),
    ("least sampling capacitance overflows",
     lambda: theory.least_sampling_capacitance(1.0, 100, 61, 1e300)),
    ("input noise power overflows", lambda: theory.input_noise_power(1e-300, 61, 1e300)),
    ("quantizer_bits is too large", lambda: theory.resolution_bits(61, 10 ** 400)),
    ("unit capacitance overflows",
     lambda: theory.unit_capacitance(1e308, full_scale=10.0)),
    ("steps is too large", lambda: theory.unit_capacitance(PICOFARAD, steps=10 ** 400)),
    ("half-unit side overflows", lambda: theory.half_unit_side(1e308)),
]


@pytest.mark.parametrize("cause, call", OUT_OF_RANGE, ids=[cause for cause, _ in OUT_OF_RANGE])
def test_out_of_range(cause, call):
    with pytest.raises(theory.SizingError, match=re.escape(cause)) as caught:
        call()
    assert isinstance(caught.value, ValueError)
    assert not isinstance(caught.value, ArithmeticError)


def test_main_prints_every_figure_of_the_guide(capsys):
    theory.main()
    output = capsys.readouterr().out
    guide = (pathlib.Path(__file__).parent.parent / "doc" / "sizing.md").read_text(encoding="utf-8")
    assert "python3 -m mbale.theory" in guide

    # Take every figure with a unit, and the bare ones, from the guide
    with_unit = re.findall(r"(?<![\w.^/])(\d{1,3}(?: \d{3})+|\d+(?:\.\d+)?) "
                           r"(pF|fF/µm²|µm|mV|V|K|°C|%|LSB|bits)(?!\w)", guide)
    figures = [f"{number} {unit}" for number, unit in with_unit]
    figures += ["35990", "38 862 002", "0.0300", "1.5", "2.5", "19.3", "12 units"]
    assert len(figures) > 60

    missing = [figure for figure in figures
               if not re.search(r"(?<![\d.])" + re.escape(figure).replace(r"\ ", " +"), output)]
    assert missing == []
