"""kT/C sizing of the 2+1 loop."""

import math
import numbers
import sys

from .tech import MIM_CORNERS, mim_side

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

DESIGN_FULL_SCALE = 1.0
DESIGN_VREFP = 1.3
DESIGN_VREFN = 0.3
DESIGN_CYCLES = 61
DESIGN_QUANTIZER_BITS = 3
DESIGN_BITS = 16
DESIGN_TEMPERATURE = 125.0 + CELSIUS_ZERO
NOISE_BUDGET_LSB = 0.5

DAC1_RATIO = 1.5
DAC1_STEPS = 2 ** DESIGN_QUANTIZER_BITS

PAPER_FULL_SCALE = 3.3
PAPER_TEMPERATURE = 300.0
PAPER_QUOTED_CAPACITANCE = 6.27e-12

HALF_UNITS = 2

# ff_hot pairs 125 °C with low capacitors, so the kT/C bound is checked there
BOUND_CORNER = "low"


class SizingError(ValueError):
    """A sizing whose arithmetic leaves the floating-point range."""


def _checked(name, value, *, integer=False, least=None):
    # Refuse bools before the number test, because bool is an int in Python
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not isinstance(value, numbers.Integral) and not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")

    if integer:
        if not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be an integer, got {value!r}")
        value = int(value)
    else:
        # Leave a huge int out of the message, because str() of one can raise as well
        try:
            value = float(value)
        except OverflowError:
            raise SizingError(f"{name} is too large for a float") from None

    if least is None and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if least is not None and value < least:
        raise ValueError(f"{name} must be at least {least}, got {value!r}")
    return value


def _in_range(name, value):
    if math.isinf(value) or math.isnan(value):
        raise SizingError(f"{name} overflows the float range")

    # Refuse subnormal results too, because they have lost most of their precision
    if abs(value) < sys.float_info.min:
        raise SizingError(f"{name} underflows the float range")
    return value


def _cycles(n_cycles):
    # Keep N(N-1)(N-2) of equation (5) positive
    return _checked("n_cycles", n_cycles, integer=True, least=3)


def _weight_sum(n_cycles, first, last):
    return sum(((n_cycles - i) * (n_cycles - i - 1) // 2) ** 2
               for i in range(first, last + 1))


def input_gain(n_cycles):
    n = _cycles(n_cycles)
    return n * (n - 1) * (n - 2) // 6


def resolution_bits(n_cycles, quantizer_bits):
    gain = input_gain(n_cycles)
    bits = _checked("quantizer_bits", quantizer_bits, integer=True, least=1)
    try:
        return math.log2(gain) + bits
    except OverflowError:
        raise SizingError("quantizer_bits is too large for a float") from None


def noise_weight_sum(n_cycles):
    n = _cycles(n_cycles)
    return _weight_sum(n, 1, n)


def dac_weight_sum(n_cycles):
    n = _cycles(n_cycles)

    # Weight DAC1's charge of cycle i by equation (10), one cycle behind the input
    return sum(((n - i - 1) * (n - i - 2) // 2) ** 2 for i in range(1, n))


def noise_factor(n_cycles):
    # Divide the exact integers, so S/G^2 stays in range for any N
    return noise_weight_sum(n_cycles) / input_gain(n_cycles) ** 2


def dac_share_reduction(n_cycles):
    return 1 - dac_weight_sum(n_cycles) / noise_weight_sum(n_cycles)


def lsb_voltage(full_scale, bits):
    full_scale = _checked("full_scale", full_scale)
    bits = _checked("bits", bits)
    try:
        steps = 2 ** bits
    except OverflowError:
        raise SizingError(f"2^bits overflows the float range at bits = {bits:g}") from None
    return _in_range(f"the LSB of {full_scale:g} V at {bits:g} bits", full_scale / steps)


def _lsb_squared(full_scale, bits):
    lsb = lsb_voltage(full_scale, bits)
    try:
        square = lsb ** 2
    except OverflowError:
        raise SizingError(f"the LSB squared overflows the float range at {bits:g} bits") from None
    return _in_range(f"the LSB squared at {bits:g} bits", square)


def input_noise_power(sampling_capacitance, n_cycles, temperature):
    capacitance = _checked("sampling_capacitance", sampling_capacitance)
    temperature = _checked("temperature", temperature)

    # Accumulate 2kT/Cs per cycle at Vres and refer it to the input
    per_cycle = 2 * BOLTZMANN * temperature / capacitance
    return _in_range("the input noise power", per_cycle * noise_factor(n_cycles))


def dac_noise_power(dac_capacitance, sampling_capacitance, n_cycles, temperature):
    dac = _checked("dac_capacitance", dac_capacitance)
    capacitance = _checked("sampling_capacitance", sampling_capacitance)

    # Scale the input's 2kT/Cs by the charge ratio Cdac/Cs
    noise = dac / capacitance * input_noise_power(capacitance, n_cycles, temperature)
    return _in_range("the DAC noise power", noise)


def printed_sampling_capacitance(full_scale, bits, temperature):
    square = _lsb_squared(full_scale, bits)
    temperature = _checked("temperature", temperature)
    return _in_range("the capacitance of equation (8)", 8 * BOLTZMANN * temperature / square)


def _least_for(noise_at_one_farad, full_scale, bits):
    # Scale the noise at Cs = 1 F, since the power goes as 1/Cs
    square = _lsb_squared(full_scale, bits)
    return _in_range("the least sampling capacitance", noise_at_one_farad / NOISE_BUDGET_LSB ** 2 / square)


def least_sampling_capacitance(full_scale, bits, n_cycles, temperature):
    return _least_for(input_noise_power(1.0, n_cycles, temperature), full_scale, bits)


def least_sampling_capacitance_with_dac(full_scale, bits, n_cycles, temperature,
                                        dac_ratio=DAC1_RATIO):
    ratio = _checked("dac_ratio", dac_ratio)

    # Add DAC1's reset and dump noise to the input's
    noise = input_noise_power(1.0, n_cycles, temperature)
    noise += dac_noise_power(ratio, 1.0, n_cycles, temperature)
    return _least_for(noise, full_scale, bits)


def least_sampling_capacitance_with_late_dac(full_scale, bits, n_cycles, temperature,
                                             dac_ratio=DAC1_RATIO):
    ratio = _checked("dac_ratio", dac_ratio)

    # Weight DAC1's noise like its charge in equation (10)
    late = dac_weight_sum(n_cycles) / noise_weight_sum(n_cycles)
    noise = input_noise_power(1.0, n_cycles, temperature) * (1 + ratio * late)
    return _least_for(noise, full_scale, bits)


def matching_temperature(capacitance, full_scale, bits, n_cycles):
    target = _checked("capacitance", capacitance)

    # Scale from 1 K, since the bound grows linearly with T
    per_kelvin = least_sampling_capacitance(full_scale, bits, n_cycles, 1.0)
    return _in_range("the matching temperature", target / per_kelvin)


def _reference_span(full_scale, reference_high, reference_low, steps):
    full_scale = _checked("full_scale", full_scale)
    high = _checked("reference_high", reference_high, least=0.0)
    low = _checked("reference_low", reference_low, least=0.0)
    steps = _checked("steps", steps, integer=True, least=1)
    if steps.bit_length() > sys.float_info.max_exp:
        raise SizingError("steps is too large for a float")
    if high <= low:
        raise ValueError(f"reference_high must be above reference_low, got {high!r} and {low!r}")
    return full_scale, high - low, steps


def unit_capacitance(sampling_capacitance, full_scale=DESIGN_FULL_SCALE,
                     reference_high=DESIGN_VREFP, reference_low=DESIGN_VREFN,
                     steps=DAC1_STEPS):
    capacitance = _checked("sampling_capacitance", sampling_capacitance)
    full_scale, span, steps = _reference_span(full_scale, reference_high, reference_low, steps)

    # Match one DAC1 step, Cu (VREFP - VREFN), to Cs V_FS / 8 at the input
    return _in_range("the unit capacitance", capacitance * full_scale / (steps * span))


def sampling_capacitance_for_unit(unit, full_scale=DESIGN_FULL_SCALE,
                                  reference_high=DESIGN_VREFP, reference_low=DESIGN_VREFN,
                                  steps=DAC1_STEPS):
    unit = _checked("unit", unit)
    full_scale, span, steps = _reference_span(full_scale, reference_high, reference_low, steps)
    return _in_range("the sampling capacitance", unit * steps * span / full_scale)


def noise_lsb(sampling_capacitance, full_scale, bits, n_cycles, temperature,
              dac_ratio=DAC1_RATIO):
    capacitance = _checked("sampling_capacitance", sampling_capacitance)
    ratio = _checked("dac_ratio", dac_ratio)
    noise = input_noise_power(capacitance, n_cycles, temperature)
    noise += dac_noise_power(ratio * capacitance, capacitance, n_cycles, temperature)
    return _in_range("the noise in LSB", math.sqrt(noise) / lsb_voltage(full_scale, bits))


def _corner(corner):
    if not isinstance(corner, str) or corner not in MIM_CORNERS:
        raise ValueError(f"corner must be one of {', '.join(MIM_CORNERS)}, got {corner!r}")
    return MIM_CORNERS[corner]


def mim_capacitance(side, corner):
    area, growth = _corner(corner)
    side = _checked("side", side)
    return _in_range("the capm capacitance", area * (side + growth) * (side + growth))


def unit_at_corner(half_side, corner):
    return HALF_UNITS * mim_capacitance(half_side, corner)


def half_unit_side(unit, corner=BOUND_CORNER):
    area, growth = _corner(corner)
    unit = _checked("unit", unit)
    side = _in_range("the half-unit side", math.sqrt(unit / HALF_UNITS / area)) - growth
    if side <= 0:
        raise SizingError(f"a unit of {unit:g} F leaves no positive capm side at the {corner} corner")
    return mim_side(unit / HALF_UNITS, corner)


def _row(case, full_scale, temperature, bits):
    exact = least_sampling_capacitance(full_scale, bits, DESIGN_CYCLES, temperature)
    with_dac = least_sampling_capacitance_with_dac(
        full_scale, bits, DESIGN_CYCLES, temperature)
    return {
        "case": case,
        "full_scale": full_scale,
        "temperature": temperature,
        "bits": bits,
        "printed": printed_sampling_capacitance(full_scale, bits, temperature),
        "exact": exact,
        "with_dac": with_dac,
        "unit": unit_capacitance(with_dac),
    }


def sizing_table():
    resolution = resolution_bits(DESIGN_CYCLES, DESIGN_QUANTIZER_BITS)
    return [
        _row("design, 16 bits", DESIGN_FULL_SCALE, DESIGN_TEMPERATURE, float(DESIGN_BITS)),
        _row("design, equation (5)", DESIGN_FULL_SCALE, DESIGN_TEMPERATURE, resolution),
        _row("paper", PAPER_FULL_SCALE, PAPER_TEMPERATURE, resolution),
    ]


def paper_readings():
    n = DESIGN_CYCLES
    resolution = resolution_bits(n, DESIGN_QUANTIZER_BITS)
    gain = input_gain(n)

    def capacitance(weight_sum, bits=resolution, temperature=PAPER_TEMPERATURE,
                    per_cycle=2.0):
        lsb = lsb_voltage(PAPER_FULL_SCALE, bits)
        noise = per_cycle * BOLTZMANN * temperature * weight_sum / gain ** 2
        return noise / (NOISE_BUDGET_LSB * lsb) ** 2

    # Compare the readings of equations (6) to (8) with the quoted 6.27 pF
    exact = _weight_sum(n, 1, n)
    return [
        ("equation (8) as printed",
         printed_sampling_capacitance(PAPER_FULL_SCALE, resolution, PAPER_TEMPERATURE)),
        ("exact sum, i = 1 to N", capacitance(exact)),
        ("exact sum, i = 1 to N-1", capacitance(_weight_sum(n, 1, n - 1))),
        ("sum over i = 0 to N-1", capacitance(_weight_sum(n, 0, n - 1))),
        ("sum over i = 2 to N", capacitance(_weight_sum(n, 2, n))),
        ("sum approximated as N^5/20", capacitance(n ** 5 / 20)),
        ("sum approximated as (N-1)^5/20", capacitance((n - 1) ** 5 / 20)),
        ("kT/Cs per cycle instead of 2kT/Cs", capacitance(exact, per_cycle=1.0)),
        ("R = 18.14 bits", capacitance(exact, bits=18.14)),
        ("R = 18 bits", capacitance(exact, bits=18.0)),
        ("27 °C (300.15 K)", capacitance(exact, temperature=300.15)),
        ("25 °C (298.15 K)", capacitance(exact, temperature=298.15)),
    ]


def half_unit_table():
    unit = unit_capacitance(least_sampling_capacitance_with_dac(
        DESIGN_FULL_SCALE, DESIGN_BITS, DESIGN_CYCLES, DESIGN_TEMPERATURE))

    # Size a side at the bound's corner and one at typical capacitors
    rows = []
    for sized_at in (BOUND_CORNER, "typical"):
        side = half_unit_side(unit, sized_at)
        units = {corner: unit_at_corner(side, corner) for corner in MIM_CORNERS}
        sampling = sampling_capacitance_for_unit(units[BOUND_CORNER])
        rows.append({
            "sized_at": sized_at,
            "side": side,
            "units": units,
            "noise": noise_lsb(sampling, DESIGN_FULL_SCALE, DESIGN_BITS, DESIGN_CYCLES,
                               DESIGN_TEMPERATURE),
        })
    return unit, rows


def main():
    picofarad = 1e-12
    n = DESIGN_CYCLES
    resolution = resolution_bits(n, DESIGN_QUANTIZER_BITS)

    # Print the design and its resolution
    print(f"design: V_FS = {DESIGN_FULL_SCALE:.1f} V, VREFP = {DESIGN_VREFP:.1f} V, "
          f"VREFN = {DESIGN_VREFN:.1f} V, N = {n}, {DESIGN_QUANTIZER_BITS}-bit quantizer, "
          f"{DESIGN_TEMPERATURE - CELSIUS_ZERO:.0f} °C ({DESIGN_TEMPERATURE:.2f} K)")
    print(f"equation (5): G = {input_gain(n)}, R = {resolution:.3f} bits")
    weight_sum = f"{noise_weight_sum(n):,}".replace(",", " ")
    print(f"equations (6) and (7): S = {weight_sum}, S/G^2 = {noise_factor(n):.4f}")

    # Print the DAC1 noise share under both weightings
    counted = least_sampling_capacitance_with_dac(
        DESIGN_FULL_SCALE, DESIGN_BITS, n, DESIGN_TEMPERATURE)
    alone = least_sampling_capacitance(DESIGN_FULL_SCALE, DESIGN_BITS, n, DESIGN_TEMPERATURE)
    late = least_sampling_capacitance_with_late_dac(
        DESIGN_FULL_SCALE, DESIGN_BITS, n, DESIGN_TEMPERATURE)
    print(f"DAC1 counted: {DAC1_RATIO * DAC1_STEPS:.0f} units of Cs/{DAC1_STEPS} = {DAC1_RATIO:g}·Cs, "
          f"(2 + {2 * DAC1_RATIO:g})/2 = {counted / alone:.1f} times the input's bound")
    print(f"DAC1 weighted by equation (10): DAC share falls by "
          f"{100 * dac_share_reduction(n):.0f} %, {DESIGN_BITS}-bit bound "
          f"{counted / picofarad:.2f} pF -> {late / picofarad:.2f} pF")

    # Print the DAC1 step
    step = DESIGN_FULL_SCALE / DAC1_STEPS
    vref = DESIGN_FULL_SCALE / 2
    print(f"DAC1 step: VREFP - VREFN = {DESIGN_VREFP - DESIGN_VREFN:.1f} V, "
          f"V_FS/{DAC1_STEPS} = {1000 * step:.0f} mV, "
          f"Vref = {vref:.1f} V and Vref/{DAC1_STEPS} = {1000 * vref / DAC1_STEPS:.1f} mV")

    # Print the sizing table
    print()
    print(f"{'case':<22} {'V_FS':>6} {'T':>9} {'bits':>7} "
          f"{'Cs (8)':>10} {'Cs (6,7)':>10} {'Cs +DAC1':>10} {'Cu':>8}")
    table = sizing_table()
    for row in table:
        print(f"{row['case']:<22} {row['full_scale']:>4.1f} V {row['temperature']:>7.2f} K "
              f"{row['bits']:>7.3f} {row['printed'] / picofarad:>7.1f} pF "
              f"{row['exact'] / picofarad:>7.2f} pF {row['with_dac'] / picofarad:>7.2f} pF "
              f"{row['unit'] / picofarad:>5.2f} pF")
    ratio = table[1]["unit"] / table[0]["unit"]
    print(f"unit at equation (5) over unit at {DESIGN_BITS} bits: {ratio:.1f} times")

    # Print the half-unit check at every capacitor corner
    unit, rows = half_unit_table()
    print()
    print(f"half-units, {HALF_UNITS} per unit, Cu >= {unit / picofarad:.3f} pF; "
          f"noise at ff_hot ({BOUND_CORNER} capacitors) and {DESIGN_BITS} bits, "
          f"budget {NOISE_BUDGET_LSB:g} LSB rms")
    for corner, (area, growth) in MIM_CORNERS.items():
        print(f"  {corner:<8} Ca = {area / 1e-15:.2f} fF/µm², dw = {growth:g} µm")
    print(f"  {'side':>10} {'sized at':>9} " + " ".join(f"{'Cu ' + corner:>12}" for corner in MIM_CORNERS)
          + f" {'noise':>10}")
    for row in rows:
        units = " ".join(f"{value / picofarad:>9.3f} pF" for value in row["units"].values())
        print(f"  {row['side']:>7g} µm {row['sized_at']:>9} {units} {row['noise']:>6.2f} LSB")

    # Print the readings of the paper's case
    print()
    print(f"paper's case, V_FS = {PAPER_FULL_SCALE:.1f} V, N = {n}, {PAPER_TEMPERATURE:.0f} K "
          f"unless stated; quoted {PAPER_QUOTED_CAPACITANCE / picofarad:.2f} pF")
    for label, value in paper_readings():
        print(f"  {label:<36} {value / picofarad:>8.3f} pF")
    temperature = matching_temperature(PAPER_QUOTED_CAPACITANCE, PAPER_FULL_SCALE, resolution, n)
    label = f"temperature alone for {PAPER_QUOTED_CAPACITANCE / picofarad:.2f} pF"
    print(f"  {label:<36} {temperature:>8.0f} K")


if __name__ == "__main__":
    main()
