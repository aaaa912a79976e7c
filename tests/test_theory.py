"""kT/C sizing tests."""

import math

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
