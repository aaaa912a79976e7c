# DAC1 charge path time constant

During PH2 every selected unit of DAC1 is charged through one series path: the 100 Ω reference resistance, the unit's PMOS switch MP to VREFP, the unit capacitor, and MDUMP from VTOP into VX. During PH1 the plates return through MN to VREFN while MRESET holds VTOP at VCMI. With all 12 units switching, the 12 bottom-plate switches and the 12 capacitors are each in parallel, so

τ = (R_ref + R_sw / 12 + R_top) · 12 · C_unit

and the charge is within 0.01 % of its final value after 9.2 τ. The design target is 0.01 % settling of the whole path in under 50 ns at the worst corner, with 100 Ω of reference resistance. This guide gives the on-resistances by hand from the kit's model cards, compares them with the schematic and the extracted `dac1`, and gives τ at ss_cold (ss, 1.62 V, −40 °C, capacitors high), ss_hot (ss, 1.62 V, 125 °C, capacitors high) and tt.

The switches are MP (pfet_01v8, 12 fingers of 3 µm), MN (nfet_01v8, 2 fingers of 3 µm), and MRESET and MDUMP (nfet_01v8, 16 fingers of 5 µm each), all at L = 0.15 µm.

## Model parameters

The kit's continuous model set bins its BSIM4 cards by the width of one finger, and every finger of MP and MN now lies on the 3 µm edge between the 1–3 µm and 3–5 µm bins. With `showmod` on the schematic and extracted copies of the `switch_resistance` deck, run under the sign-off tool's ngspice settings at tt, ss_cold and ss_hot, both netlists give MP `pshort_model.24` (vth0 = −0.956084 V), MN `nshort_model.24` (vth0 = 0.530486 V) and MDUMP `nshort_model.16` (vth0 = 0.497681 V). The reported wmin and wmax are 3 µm and 5 µm for MP and MN and 5 µm and 7 µm for MDUMP. The schematic and the extracted netlist therefore use the same bins, although the schematic draws each switch as one instance with nf and the extraction draws one w = 3 or w = 5 instance per finger.

Each card holds a base value P0 and the terms lP, wP and pP, and BSIM4 (binunit 2) uses P = P0 + lP/L_eff + wP/W_eff + pP/(L_eff·W_eff) with W_eff the width of one finger. The binned values are far from the base values in these cards (MN carries ute = −21.70 as P0 but −1.32 in effect), so only the binned values are meaningful. At the tt geometry they are:

| Parameter | MP (pfet_01v8) | MN (nfet_01v8) | MDUMP, MRESET (nfet_01v8) |
|---|---|---|---|
| Bin (bounds of L, W per finger) | `pshort_model.24` (0.15–0.18 µm, 3–5 µm) | `nshort_model.24` (0.15–0.18 µm, 3–5 µm) | `nshort_model.16` (0.15–0.18 µm, 5–7 µm) |
| vth0 (V) | −1.045 | 0.4397 | 0.4197 |
| k1, k2 | 1.317, −0.3039 | 0.9071, −0.1300 | 0.9017, −0.1207 |
| kt1, kt2 (V) | −0.695, −0.122 | −0.251, −0.0289 | −0.240, −0.0292 |
| u0 (m²/V·s), ute | 3.079e-3, −0.300 | 0.02633, −1.319 | 0.01412, 0.000 |
| ua (m/V), ua1 | −2.48e-9, 1.35e-10 | −1.18e-9, −2.39e-11 | −2.38e-9, 1.81e-9 |
| ub (m²/V²), ub1 | 2.29e-18, 3.93e-19 | 1.91e-18, 7.08e-19 | 2.68e-18, −6.11e-19 |
| lpe0, lpeb (nm) | 0, 0 | 103.25, −70.82 | 103.25, −70.82 |
| dvt0, dvt1 | 4.4955, 0.294 | 0, 0.53 | 0, 0.53 |
| k3 | −15.845 | 2 | 2 |
| toxe (nm) | 4.23 | 4.148 | 4.148 |
| lint, wint at tt (nm) | −13.99, 7.30 | 11.93, 21.86 | 11.93, 21.86 |
| rdsw (Ω·µm), prwg | 547.88, 0.1376 | 65.968, 0.0215 | 65.968, 0.0215 |
| Sheet resistance of the instance (Ω/sq) | 361·nf/w + 1489 | 89.1·nf/w + 443.5 | 89.1·nf/w + 443.5 |
| tnom (°C) | 30 | 30 | 30 |

All values come from the model file of the continuous set (`sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__nfet_01v8` subcircuits). The ss corner changes only the following, all from the ss parameter file of the continuous set:

| ss shift | Value | Effect on these devices |
|---|---|---|
| `sw_vth0` of pfet_01v8 | −0.01 V, scaled by the geometry factors of the subcircuit's `delvto` | −21.6 mV on MP |
| `sw_vth0` of nfet_01v8 | +0.015 V, scaled likewise | +22.7 mV on MN, +20.7 mV on MDUMP |
| `sw_polycd` | 5.5 nm off lint | Leff 11 nm longer |
| `sw_activecd` | 22.5 nm on wint | Weff 45 nm narrower per finger |

The ss file also sets `sw_tox_lv_corner`, `sw_u0_*` and `sw_vsat_*`, but the `deltox`, `mulu0` and `mulvsat` lines that would apply them are commented out in the subcircuits. At ss, toxe, u0 and vsat are therefore the typical values. The binned parameters are evaluated again at the ss L_eff and W_eff.

## Hand computation

Each switch is taken in deep triode at small V_DS, at the voltage its source has when the plate has settled:

| Switch | V_GS (V) | V_SB (V) |
|---|---|---|
| MP | 1.3 (source at VREFP, gate at 0 V) | VDD − 1.3 (body at VDD) |
| MN | VDD − 0.3 (source at VREFN) | 0.3 |
| MDUMP, MRESET | VDD − 0.4 (source at 0.4 V) | 0.4 |

The threshold is the BSIM4 expression with φs = 0.825 V and V_bi = 1.017 V (from ndep = 1.7e17 cm⁻³ and nsd = 1e20 cm⁻³ at tnom): vth0 plus the ss shift, the body effect with its lpeb factor, the lateral-doping term k1(√(1 + lpe0/L_eff) − 1)√φs, the narrow-width term of k3 and dvt0w, the short-channel term of dvt0, the DIBL term at 10 mV, and (kt1 + kt2·V_BS)(T/Tnom − 1). The lateral-doping term raises the nfet threshold by about 0.28 V, and the dvt0 term lowers the pfet threshold by 0.27 V to 0.33 V, so neither can be left out. The mobility is u0·(T/Tnom)^ute divided by the mobmod 0 degradation term at E = (V_GS − V_th + 2 V_th)/toxe, with ua, ub and uc corrected by ua1, ub1 and uc1. The on-resistance is

R_on = [L_eff / (μ_eff C_ox W_eff (V_GS − V_th)) + R_DSW / W_eff] / nf + 2 R_sh · 0.14 / w

where the last term is the source and drain diffusion resistance that the subcircuit adds through nrs and nrd. At ss_cold this gives:

| Quantity | MP | MN | MDUMP |
|---|---|---|---|
| vth0 + ss shift (V) | 1.052 | 0.485 | 0.457 |
| Body effect and lateral doping (mV) | 112 | 324 | 339 |
| Narrow width and short channel (mV) | −285 | 2 | 1 |
| Temperature shift (mV) | 143 | 56 | 56 |
| V_th (V) | 1.022 | 0.867 | 0.853 |
| V_th at the schematic operating point (V) | 1.033 | 0.866 | 0.853 |
| V_GS − V_th (V) | 0.278 | 0.453 | 0.367 |
| μ_eff (cm²/V·s) | 114 | 432 | 413 |
| L_eff, W_eff per finger (µm) | 0.189, 2.940 | 0.137, 2.911 | 0.137, 4.911 |
| Channel (Ω) | 206.7 | 144.3 | 13.85 |
| R_DSW (Ω) | 15.0 | 11.2 | 0.83 |
| Diffusion, both ends (Ω) | 12.5 | 22.1 | 1.62 |
| R_on by hand (Ω) | 234.2 | 177.6 | 16.3 |

The hand thresholds are within 14 mV of the operating point of the schematic deck at all three corners. The diffusion term agrees exactly with that deck (the internal V_DS of MN is 8.86 mV of 10 mV at ss_cold, or 22.1 Ω).

## Simulated on-resistance

The `switch_resistance` bench holds two copies of `dac1` in DC, one in PH2 with every unit selected and one in PH1. It forces bottom plate 0 and VTOP of each copy 10 mV off their settled values and divides 10 mV by the current. The references are ideal sources there, so the readings hold the switch alone. Both switch gates read 0 V and VDD at every corner, as in operation. You run it on the schematic and on the extracted cell with

    signoff sim signoff/dac1.toml switch_resistance --corner tt,ss_cold,ss_hot --schematic --out FOLDER
    signoff sim signoff/dac1_rc.toml switch_resistance --corner tt,ss_cold,ss_hot --out FOLDER

The first takes about 4 s and the second about 62 s, most of it for the extraction. The extracted column below is the netlist with Magic's wire resistance, which `signoff/dac1.toml` extracted when these runs were made. Sign-off now extracts `dac1` with capacitance only, and on that netlist (`signoff sim signoff/dac1.toml switch_resistance`) the switches read within 1 % of the schematic column, for example MP 264.87 Ω, MN 194.37 Ω and MDUMP 18.07 Ω at ss_cold. Give each its own `--out` folder, because without it both write to the same folder and must not run at the same time. Note that a deck taken out of the run folder must be run with the tool's ngspice start-up file (it sets `ngbehavior=hsa`), because without it the same schematic deck reads MP = 246.20 Ω and MN = 215.23 Ω at ss_cold. The extracted netlist matched the schematic in LVS in that run, with 144 pfet and 24 nfet fingers of w = 3 and 32 nfet fingers of w = 5.

| Switch | Corner | Hand (Ω) | Schematic (Ω) | Extracted (Ω) |
|---|---|---|---|---|
| MP | ss_cold | 234.2 | 262.47 | 357.60 |
| MN | ss_cold | 177.6 | 193.45 | 370.25 |
| MDUMP | ss_cold | 16.3 | 17.952 | 52.291 |
| MRESET | ss_cold | 16.3 | 17.952 | 40.239 |
| MP | ss_hot | 172.6 | 183.47 | 275.70 |
| MN | ss_hot | 274.6 | 295.33 | 472.58 |
| MDUMP | ss_hot | 22.7 | 24.756 | 59.147 |
| MRESET | ss_hot | 22.7 | 24.756 | 47.693 |
| MP | tt | 176.7 | 191.80 | 283.45 |
| MN | tt | 156.4 | 167.33 | 343.58 |
| MDUMP | tt | 12.8 | 13.713 | 48.015 |
| MRESET | tt | 12.8 | 13.713 | 35.289 |

The hand values are 6 % to 11 % below the schematic bench for every switch and corner. The rest of the difference lies in BSIM4 terms that the hand formula leaves out, such as the effective gate drive and bulk-charge factor.

The extracted readings are 1.4 to 3.5 times the schematic ones. The extracted netlist carries the "rc" resistance networks of Magic between the forced plate nodes and the transistors. At the ss_cold operating point of the extracted deck, the channel of each MP finger sees 6.6 mV to 9.0 mV of the 10 mV, MN 4.6 mV and MDUMP 2.7 mV to 3.3 mV, against 9.5, 8.9 and 9.1 mV on the schematic. The rest drops outside the transistor models. Which parts of the network take it has not been traced.

## Time constant

The capacitance per unit is two half-units, C = Ca (22.25 µm + dw)², plus the extracted coupling of unit 0 to VTOP (87.176 fF, from "Hand check of one unit" in the DAC1 capacitor array datasheet), which moves with the bottom plate and so adds to the charged capacitance. That gives 2.3441 pF at capacitors high (ss_cold and ss_hot) and 2.0942 pF at typical, so 28.129 pF and 25.131 pF for 12 units. The capacitance of VTOP to the substrate is left out, because it sits behind the top-plate switch alone and adds only a fast second pole. R_ref is 100 Ω for both VREFP and VREFN. PH2 uses MP and MDUMP, PH1 uses MN and MRESET, each from the table above.

| Corner | Phase | Resistances from | R (Ω) | τ (ns) | 9.2 τ (ns) |
|---|---|---|---|---|---|
| ss_cold | PH2 | hand | 135.82 | 3.820 | 35.15 |
| ss_cold | PH1 | hand | 131.10 | 3.688 | 33.93 |
| ss_cold | PH2 | schematic bench | 139.82 | 3.933 | 36.18 |
| ss_cold | PH1 | schematic bench | 134.07 | 3.771 | 34.70 |
| ss_cold | PH2 | extracted bench | 182.09 | 5.122 | 47.12 |
| ss_cold | PH1 | extracted bench | 171.09 | 4.813 | 44.28 |
| ss_hot | PH2 | hand | 137.08 | 3.856 | 35.47 |
| ss_hot | PH1 | hand | 145.58 | 4.095 | 37.67 |
| ss_hot | PH2 | schematic bench | 140.05 | 3.939 | 36.24 |
| ss_hot | PH1 | schematic bench | 149.37 | 4.201 | 38.65 |
| ss_hot | PH2 | extracted bench | 182.12 | 5.123 | 47.13 |
| ss_hot | PH1 | extracted bench | 187.07 | 5.262 | 48.41 |
| tt | PH2 | hand | 127.52 | 3.205 | 29.48 |
| tt | PH1 | hand | 125.83 | 3.162 | 29.09 |
| tt | PH2 | schematic bench | 129.70 | 3.259 | 29.99 |
| tt | PH1 | schematic bench | 127.66 | 3.208 | 29.51 |
| tt | PH2 | extracted bench | 171.64 | 4.313 | 39.68 |
| tt | PH1 | extracted bench | 163.92 | 4.119 | 37.90 |

Every estimate meets the 50 ns target. The worst case by hand is 37.67 ns and on the schematic 38.65 ns, both in PH1 at ss_hot, with more than 11 ns to spare. The worst case on the extracted cell is also PH1 at ss_hot, at 48.41 ns, which leaves only 1.59 ns. PH2 on the extracted cell needs 47.12 ns at ss_cold and 47.13 ns at ss_hot. In that extracted PH1 path at ss_hot, the reference resistance is 53 % of R, MRESET 25 % and MN/12 21 %. Every estimate here is also well inside the 200 ns limit of the settling row of the sign-off.

## Against the settle bench

The `settle` bench of the DAC1 datasheet steps all 12 units at once and reads the time until the charge into VX stays within 0.01 % of its value at the end of PH2. In the `signoff run signoff/dac1.toml` of the datasheet it reads 48.75 ns at ss_cold, on the netlist with capacitance only. On that netlist MP is 264.87 Ω and MDUMP 18.07 Ω at ss_cold, and the `units` bench reads 2345.1 fC per unit, so

τ = (100 Ω + 264.87 Ω / 12 + 18.07 Ω) · 12 · 2.3451 pF = 3.944 ns, and 9.2 τ = 36.3 ns.

Adding the 2.55 ns from PH2's rise to MP's turn-on on that netlist gives 38.9 ns, which is 20 % short of the bench. The bench is longer because the start of the step is a slew. The 12 plates draw their first current through the shared 100 Ω, which pulls VREFP down until MP's source-to-gate voltage is close to its threshold of about 1.02 V, so the plates move at a rate set by MP's current near threshold until VREFP recovers. A copy of the ss_cold run with VREFP written out shows VREFP at 1.11 V 4 ns after the PH2 edge and still below 1.16 V 15 ns after it, while the plates climb from 0.3 V to 1.0 V. A factor of 2 or an edge taken on the wrong phase would show as a far larger difference. `tests/test_benches.py` makes the same comparison on an ideal path with linear switches, where the bench's figure must lie within 2 % of 9.2 τ after the switch turns on.

## Limits of the estimate

The on-resistances are small-signal values at the settled bias. Early in the step MP sees up to 1 V across it and the plate voltages move, so the first part of the transient is not exponential, and the 9.2 τ figure applies to the tail. The estimate also leaves out the turn-on delay of the phase logic, the gate edges, the finite bandwidth of the integrator that holds VX, the capacitance of the extracted wiring and mismatch. The `settle` bench measures the whole step, as above.
