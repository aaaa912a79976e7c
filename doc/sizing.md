# Sizing the sampling capacitor and the DAC1 unit

The first integrator of the 2+1 loop samples the input on Cs and takes DAC1's charge from 12 units of Cu in the same summing node. Cs is set by kT/C noise, and Cu follows from Cs because one DAC1 step must equal one quantizer step referred to the input. Every figure in this guide is printed by `mbale.theory`, and you can print them all again with

```
python3 -m mbale.theory
```

## Noise budget

The loop runs N = 61 cycles per conversion with a 3-bit quantizer. Equation (5) of "A 2+1 Multi-Bit Incremental Architecture Using Smart-DEM Algorithm" (Section II.B) gives its resolution as log2(G) + 3 = 18.135 bits, where G = N(N-1)(N-2)/3! = 35990 is the gain of the input to the output.

Every cycle the input switches leave 2kT/Cs of noise on Cs. Section III.A of the paper weights the noise of cycle i by (N-i)(N-i-1)/2 at the end of the conversion (equation (6)) and divides the total by G² to refer it to the input (equation (7)). `mbale.theory` sums the squared weights exactly for i = 1 to N, which gives S = 38 862 002 for N = 61. The rms input-referred noise must stay below half an LSB, with V_LSB = V_FS/2^bits, so the least Cs is

Cs = 8kT · S / (G² · V_LSB²)

For N = 61 the factor S/G² is 0.0300.

The paper counts only the input capacitor. DAC1's 12 units (1.5·Cs in total) are also reset in PH1 and dumped into the summing node in PH2, so they add 2kT·1.5·Cs/Cs² = 3kT/Cs per cycle at the input. This is finding 4 of the design review of the first release plan. You should size Cs with both counted, which multiplies the bound by (2 + 3)/2 = 2.5.

The budget weights DAC1's noise like the input's. If DAC1's noise is instead weighted one cycle later, as DAC1's charge is in equation (10), the DAC share falls by 8 % and the bound at 16 bits drops from 14.17 pF to 13.48 pF. The budget is therefore the conservative reading.

## Results

The temperature is 125 °C, the hottest corner, for this design and 300 K for the paper's case. The column with DAC1 counted applies this design's 12 units of Cs/8 to both cases, and Cu is taken from that column.

| Case | V_FS | Temperature | Bits | Cs, (8) as printed | Cs, (6) and (7) | Cs, DAC1 counted | Cu |
|---|---|---|---|---|---|---|---|
| This design, specification | 1.0 V | 125 °C | 16 | 188.9 pF | 5.67 pF | 14.17 pF | 1.77 pF |
| This design, equation (5) | 1.0 V | 125 °C | 18.135 | 3645.6 pF | 109.38 pF | 273.44 pF | 34.18 pF |
| Paper | 3.3 V | 300 K | 18.135 | 252.2 pF | 7.57 pF | 18.92 pF | 2.36 pF |

The binding converter row of the specification asks for 16 bits, so Cs must be at least 14.17 pF and Cu at least 1.77 pF. The 18-bit row is a stretch goal. Meeting it in kT/C alone would need a unit 19.3 times the 16-bit one.

## DAC1 unit

One DAC1 step moves Cu·(VREFP - VREFN) into the summing node, and it must match a quantizer step of V_FS/8 sampled on Cs. The unit is therefore

Cu = Cs · V_FS / (8 · (VREFP - VREFN))

With VREFP = 1.3 V and VREFN = 0.3 V the span is 1.0 V, the step V_FS/8 is 125 mV at V_FS = 1.0 V, and Cu = Cs/8. `mbale.theory.unit_capacitance` takes the full scale, the references and the step count as arguments, with this design's values as defaults.

The paper's equation (9) (Section III.C) writes the step as Vref/8. In this design the input spans -Vref to +Vref with Vref = 0.5 V, so Vref/8 would be 62.5 mV, half the true step. The design uses V_FS/8 throughout, which is also the quantization step that Section II.A of the paper states. Finding 6 of the design review of the first release plan records this factor of 2.

### Half-unit side

Each unit is drawn as two square half-units of capm. The half-unit side is computed in code, in `mbale.tech` and `mbale.blocks.dac1`, from the low-capacitance corner of the kit's MIM model. The kT/C bound must hold at ff_hot, which runs at 125 °C with low capacitors, so a side sized at typical capacitors falls short there.

The continuous model set of the SKY130 PDK gives C = Ca·(w + dw)(l + dw) for a capm of w by l, with these corners:

| Capacitor corner | Ca | dw |
|---|---|---|
| Low | 1.78 fF/µm² | 0.055 µm |
| Typical | 2.00 fF/µm² | 0.15 µm |
| High | 2.23 fF/µm² | 0.245 µm |

At 16 bits Cu must be at least 1.771 pF. The table gives the unit at each corner and the rms kT/C noise at ff_hot, where Cs = 8·Cu shrinks with the unit.

| Half-unit side | Sized at | Cu, low | Cu, typical | Cu, high | Noise at ff_hot, 16 bits |
|---|---|---|---|---|---|
| 22.25 µm | Low | 1.771 pF | 2.007 pF | 2.257 pF | 0.50 LSB |
| 20.895 µm | Typical | 1.562 pF | 1.772 pF | 1.993 pF | 0.53 LSB |

The earlier side of 20.895 µm meets the bound only at typical capacitors. At ff_hot it gives 1.562 pF and 0.53 LSB rms against the 0.5 LSB of the budget, so you must use 22.25 µm.

## The paper's 6.27 pF

For its own case (V_FS = 3.3 V, N = 61, R = 18.14 bits) the paper quotes a least Cs of 6.27 pF and attributes it to equation (8). Equation (8) as printed, Cs > 8kT/V_LSB², gives 252.2 pF at 300 K. It is what equations (6) and (7) reduce to when S/G² = 1, which holds only for N = 3, and it leaves out the factor 0.0300 of N = 61. Equations (6) and (7) summed exactly give 7.57 pF. Neither matches the quoted figure, so the readings below were computed to look for one that does. All of them use V_FS = 3.3 V, N = 61, 300 K and R = 18.135 bits unless the reading changes one of these.

| Reading | Cs |
|---|---|
| Equation (8) as printed | 252.238 pF |
| Exact sum, i = 1 to N | 7.568 pF |
| Exact sum, i = 1 to N-1 | 7.568 pF |
| Sum over i = 0 to N-1 | 8.220 pF |
| Sum over i = 2 to N | 6.958 pF |
| Sum approximated as N^5/20 | 8.224 pF |
| Sum approximated as (N-1)^5/20 | 7.571 pF |
| kT/Cs per cycle instead of 2kT/Cs | 3.784 pF |
| R = 18.14 bits | 7.617 pF |
| R = 18 bits | 6.273 pF |
| 27 °C (300.15 K) | 7.572 pF |
| 25 °C (298.15 K) | 7.521 pF |

The sums to N and to N-1 are equal because the last two terms are zero. Only one reading reproduces 6.27 pF, the exact sum of equations (6) and (7) with V_LSB taken at 18 bits rather than at 18.14 bits. Changing the temperature alone would need 249 K. The paper does not say which resolution it used for V_LSB, so this is a numerical match and not a confirmed cause. MBALE sizes Cs from equations (6) and (7) at the resolution of the specification and not from the quoted 6.27 pF.
