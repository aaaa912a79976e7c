"""kT/C sizing of the 2+1 loop."""

import math
import numbers

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

DAC1_RATIO = 1.5
DAC1_STEPS = 8

DESIGN_FULL_SCALE = 1.0
DESIGN_CYCLES = 61
DESIGN_QUANTIZER_BITS = 3
DESIGN_TEMPERATURE = 125.0 + CELSIUS_ZERO

PAPER_FULL_SCALE = 3.3
PAPER_TEMPERATURE = 300.0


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
        value = float(value)

    if least is None and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    if least is not None and value < least:
        raise ValueError(f"{name} must be at least {least}, got {value!r}")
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
    bits = _checked("quantizer_bits", quantizer_bits)
    return math.log2(gain) + bits


def noise_weight_sum(n_cycles):
    n = _cycles(n_cycles)
    return _weight_sum(n, 1, n)


def lsb_voltage(full_scale, bits):
    full_scale = _checked("full_scale", full_scale)
    bits = _checked("bits", bits)
    return full_scale / 2 ** bits


def input_noise_power(sampling_capacitance, n_cycles, temperature):
    capacitance = _checked("sampling_capacitance", sampling_capacitance)
    temperature = _checked("temperature", temperature)
    gain = input_gain(n_cycles)

    # Accumulate 2kT/Cs per cycle at Vres and refer it to the input
    total = 2 * BOLTZMANN * temperature / capacitance * noise_weight_sum(n_cycles)
    return total / gain ** 2


def dac_noise_power(dac_capacitance, sampling_capacitance, n_cycles, temperature):
    dac = _checked("dac_capacitance", dac_capacitance)
    capacitance = _checked("sampling_capacitance", sampling_capacitance)

    # Scale the input's 2kT/Cs by the charge ratio Cdac/Cs
    return dac / capacitance * input_noise_power(capacitance, n_cycles, temperature)


def printed_sampling_capacitance(full_scale, bits, temperature):
    lsb = lsb_voltage(full_scale, bits)
    temperature = _checked("temperature", temperature)
    return 8 * BOLTZMANN * temperature / lsb ** 2


def least_sampling_capacitance(full_scale, bits, n_cycles, temperature):
    lsb = lsb_voltage(full_scale, bits)

    # Use the noise at 1 F, since the power scales as 1/Cs
    noise = input_noise_power(1.0, n_cycles, temperature)
    return 4 * noise / lsb ** 2


def least_sampling_capacitance_with_dac(full_scale, bits, n_cycles, temperature,
                                        dac_ratio=DAC1_RATIO):
    lsb = lsb_voltage(full_scale, bits)
    ratio = _checked("dac_ratio", dac_ratio)

    # Add DAC1's reset and dump noise to the input's at Cs = 1 F
    noise = input_noise_power(1.0, n_cycles, temperature)
    noise += dac_noise_power(ratio, 1.0, n_cycles, temperature)
    return 4 * noise / lsb ** 2


def unit_capacitance(sampling_capacitance):
    # Match one DAC1 step to V_FS/8 at the input
    return _checked("sampling_capacitance", sampling_capacitance) / DAC1_STEPS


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
        _row("design, 16 bits", DESIGN_FULL_SCALE, DESIGN_TEMPERATURE, 16.0),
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
        return 4 * noise / lsb ** 2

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


def main():
    picofarad = 1e-12

    # Print the sizing table
    print(f"{'case':<22} {'V_FS':>6} {'T':>9} {'bits':>7} "
          f"{'Cs (8)':>10} {'Cs (6,7)':>10} {'Cs +DAC1':>10} {'Cu':>8}")
    for row in sizing_table():
        print(f"{row['case']:<22} {row['full_scale']:>4.1f} V {row['temperature']:>7.2f} K "
              f"{row['bits']:>7.3f} {row['printed'] / picofarad:>7.1f} pF "
              f"{row['exact'] / picofarad:>7.2f} pF {row['with_dac'] / picofarad:>7.2f} pF "
              f"{row['unit'] / picofarad:>5.2f} pF")

    # Print the readings of the paper's case
    print()
    print("paper's case, V_FS = 3.3 V, N = 61, 300 K unless stated; quoted 6.27 pF")
    for label, value in paper_readings():
        print(f"  {label:<36} {value / picofarad:>8.3f} pF")


if __name__ == "__main__":
    main()
