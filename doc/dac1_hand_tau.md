# DAC1 charge path time constant

During PH2 every selected unit of DAC1 is charged through one series path: the 100 Ω reference resistance, the unit's PMOS switch MP to VREFP, the unit capacitor, and the top-plate switches from VTOP into VX. Two switches in parallel connect VTOP to VX. MBOOST is wide and is driven by GF, the output of a one-shot that rises with PH2 and falls some tens of ns later. The delay comes from an inverter of L = 4 µm devices charging a 4 µm × 4 µm nfet gate capacitor. MDUMP is narrow and stays on for the whole of PH2. PH2 therefore settles first through MBOOST ∥ MDUMP and, once GF has fallen, through MDUMP alone. Only the narrow MDUMP turns off at the end of PH2, while the plates hold the code, which keeps the code charges linear under the 100 Ω references. MBOOST gives the settling speed. During PH1 the plates return through MN to VREFN while MRESET holds VTOP at VCMI.

| Switch | Device | Fingers | Gate | Connects |
|---|---|---|---|---|
| MP | pfet_01v8 | 6 × 3 µm | GP, low in delayed PH2 with SEL | bottom plate to VREFP |
| MN | nfet_01v8 | 2 × 3 µm | GN, high in delayed PH1 and in delayed PH2 without SEL | bottom plate to VREFN |
| MBOOST | nfet_01v8 | 8 × 5 µm | GF | VTOP to VX |
| MDUMP | nfet_01v8 | 1 × 2.5 µm | PH2 | VTOP to VX |
| MRESET | nfet_01v8 | 3 × 5 µm | PH1 | VTOP to VCMI |

Note that the figures of this guide were made on the drawing of commit edb79d9 and have not been made again. Since then MBOOST has become a T-switch of two such 8-finger halves in series (MBOOSTT and MBOOSTX), so its resistance is twice the MBOOST of the tables, and MDUMP takes a local buffered copy of PH2 with a dummy beside it. The settling of the present drawing is given in the DAC1 datasheet, Settling.

All switches are drawn at L = 0.15 µm. With all 12 units switching, the 12 bottom-plate switches and the 12 capacitors are each in parallel, so each phase settles with

τ = (R_ref + R_bottom / 12 + R_top) · 12 · C_unit

and the charge is within 0.01 % of its final value after 9.2 τ. In PH2 this gives two time constants:

- τ1 = (100 Ω + R_MP / 12 + R_MBOOST ∥ R_MDUMP) · 12 · C_unit while GF is high,
- τ2 = (100 Ω + R_MP / 12 + R_MDUMP) · 12 · C_unit after GF has fallen.

In PH1, τ = (100 Ω + R_MN / 12 + R_MRESET) · 12 · C_unit. The design target is 0.01 % settling of the whole path in under 50 ns at the worst corner, with 100 Ω of reference resistance, and the settling row of the specification allows 200 ns. This guide gives the on-resistances by hand from the kit's model cards, compares them with the schematic and both extractions of `dac1`, and compares τ with the `settle` bench at the five corners of the sign-off, for PH2 and for the PH1 that follows it.

## Model parameters

The kit's continuous model set bins its BSIM4 cards by the width of one finger. Every finger of MP and MN lies on the 3 µm edge between the 1–3 µm and 3–5 µm bins, the 5 µm fingers of MRESET and MBOOST lie on the 5 µm edge, and the single 2.5 µm finger of MDUMP lies inside the 1–3 µm bin. With `showmod` on copies of the `switch_resistance` deck, MP uses `pshort_model.24` (vth0 = −0.956084 V, wmin 3 µm, wmax 5 µm), MN `nshort_model.24` (vth0 = 0.530486 V), MRESET and MBOOST `nshort_model.16` (vth0 = 0.497681 V, 5 µm to 7 µm) and MDUMP `nshort_model.32` (vth0 = 0.759049 V, 1 µm to 3 µm). MDUMP takes the same bin on the extracted netlist. The schematic draws each switch as one instance with nf, and the extraction draws one w = 3, w = 5 or w = 2.5 instance per finger.

Each card holds a base value P0 and the terms lP, wP and pP, and BSIM4 (binunit 2) uses P = P0 + lP/L_eff + wP/W_eff + pP/(L_eff·W_eff) with W_eff the width of one finger. The binned values are far from the base values in these cards (MN carries ute = −21.70 as P0 but −1.32 in effect, and MDUMP's vth0 of 0.759 V becomes 0.443 V), so only the binned values are meaningful. At the tt geometry they are:

| Parameter | MP (pfet_01v8) | MN (nfet_01v8) | MDUMP (nfet_01v8) | MRESET, MBOOST (nfet_01v8) |
|---|---|---|---|---|
| Bin (bounds of L, W per finger) | `pshort_model.24` (0.15–0.18 µm, 3–5 µm) | `nshort_model.24` (0.15–0.18 µm, 3–5 µm) | `nshort_model.32` (0.15–0.18 µm, 1–3 µm) | `nshort_model.16` (0.15–0.18 µm, 5–7 µm) |
| vth0 (V) | −1.045 | 0.4397 | 0.4429 | 0.4197 |
| k1, k2 | 1.317, −0.3039 | 0.9071, −0.1300 | 0.9071, −0.1299 | 0.9017, −0.1207 |
| kt1, kt2 (V) | −0.695, −0.122 | −0.251, −0.0289 | −0.248, −0.0289 | −0.240, −0.0292 |
| u0 (m²/V·s), ute | 3.079e-3, −0.300 | 0.02633, −1.319 | 0.02632, −1.319 | 0.01412, 0.000 |
| ua (m/V), ua1 | −2.48e-9, 1.35e-10 | −1.18e-9, −2.39e-11 | −1.18e-9, −2.38e-11 | −2.38e-9, 1.81e-9 |
| ub (m²/V²), ub1 | 2.29e-18, 3.93e-19 | 1.91e-18, 7.08e-19 | 1.91e-18, 7.08e-19 | 2.68e-18, −6.11e-19 |
| lpe0, lpeb (nm) | 0, 0 | 103.25, −70.82 | 103.25, −70.82 | 103.25, −70.82 |
| dvt0, dvt1 | 4.4955, 0.294 | 0, 0.53 | 0, 0.53 | 0, 0.53 |
| k3 | −15.845 | 2 | 2 | 2 |
| toxe (nm) | 4.23 | 4.148 | 4.148 | 4.148 |
| lint, wint at tt (nm) | −13.99, 7.30 | 11.93, 21.86 | 11.93, 21.86 | 11.93, 21.86 |
| rdsw (Ω·µm), prwg | 547.88, 0.1376 | 65.968, 0.0215 | 65.968, 0.0215 | 65.968, 0.0215 |
| Sheet resistance of the instance (Ω/sq) | 361·nf/w + 1489 | 89.1·nf/w + 443.5 | 89.1·nf/w + 443.5 | 89.1·nf/w + 443.5 |
| tnom (°C) | 30 | 30 | 30 | 30 |

At its own geometry the 1–3 µm bin gives MDUMP almost the values of MN's bin, with vth0 3 mV higher. All values come from the model file of the continuous set (`sky130_fd_pr__pfet_01v8` and `sky130_fd_pr__nfet_01v8` subcircuits). The ss corner changes only the following, all from the ss parameter file of the continuous set:

| ss shift | Value | Effect on these devices |
|---|---|---|
| `sw_vth0` of pfet_01v8 | −0.01 V, scaled by the geometry factors of the subcircuit's `delvto` | −21.9 mV on MP |
| `sw_vth0` of nfet_01v8 | +0.015 V, scaled likewise | +22.7 mV on MN, +21.4 mV on MRESET, +20.8 mV on MBOOST, +26.0 mV on MDUMP |
| `sw_polycd` | 5.5 nm off lint | Leff 11 nm longer |
| `sw_activecd` | 22.5 nm on wint | Weff 45 nm narrower per finger |

The ss file also sets `sw_tox_lv_corner`, `sw_u0_*` and `sw_vsat_*`, but the `deltox`, `mulu0` and `mulvsat` lines that would apply them are commented out in the subcircuits. At ss, toxe, u0 and vsat are therefore the typical values. The binned parameters are evaluated again at the ss L_eff and W_eff.

The geometry factors of `delvto` take the instance's w. That is the total width in the schematic but the width of one finger in the extracted netlist, so the extracted fingers get a larger shift (−24.3 mV on MP, +25.0 mV on MN, +23.2 mV on MRESET and MBOOST). This is why the extracted switches read the same as the schematic at tt but up to 0.9 % apart at the ss and ff corners. MDUMP is one finger in both and reads the same at every corner.

## Hand computation

Each switch is taken in deep triode at small V_DS, at the voltage its source has when the plate has settled:

| Switch | V_GS (V) | V_SB (V) |
|---|---|---|
| MP | 1.3 (source at VREFP, gate at 0 V) | VDD − 1.3 (body at VDD) |
| MN | VDD − 0.3 (source at VREFN) | 0.3 |
| MRESET, MBOOST, MDUMP | VDD − 0.4 (source at 0.4 V) | 0.4 |

The threshold is the BSIM4 expression with φs = 0.825 V and V_bi = 1.017 V (from ndep = 1.7e17 cm⁻³ and nsd = 1e20 cm⁻³ at tnom): vth0 plus the ss shift, the body effect with its lpeb factor, the lateral-doping term k1(√(1 + lpe0/L_eff) − 1)√φs, the narrow-width term of k3 and dvt0w, the short-channel term of dvt0, the DIBL term at 10 mV, and (kt1 + kt2·V_BS)(T/Tnom − 1). The lateral-doping term raises the nfet threshold by about 0.28 V, and the dvt0 term lowers the pfet threshold by 0.27 V to 0.33 V, so neither can be left out. The mobility is u0·(T/Tnom)^ute divided by the mobmod 0 degradation term at E = (V_GS − V_th + 2 V_th)/toxe, with ua, ub and uc corrected by ua1, ub1 and uc1. The on-resistance is

R_on = [L_eff / (μ_eff C_ox W_eff (V_GS − V_th)) + R_DSW / W_eff] / nf + 2 R_sh · 0.14 / w

where the last term is the source and drain diffusion resistance that the subcircuit adds through nrs and nrd. R_sh depends on nf/w alone, so for a given finger width every term scales as 1/nf. MP at 6 fingers is therefore twice the earlier 12-finger MP, apart from the 0.2 mV that its ss shift gains from the smaller w. In the same way MRESET at 3 fingers is 16/3 of the earlier 16-finger MRESET, apart from the 0.7 mV of ss shift that its 15 µm gains over 80 µm. MBOOST and MRESET are drawn with the same finger, so they have the same resistance per finger, and R_MBOOST = 3/8 · R_MRESET. That holds exactly at tt and within 0.14 % at ss, where MBOOST's 40 µm takes 0.5 mV less shift than MRESET's 15 µm. At ss_cold this gives:

| Quantity | MP | MN | MRESET | MBOOST | MDUMP |
|---|---|---|---|---|---|
| vth0 + ss shift (V) | 1.053 | 0.485 | 0.458 | 0.457 | 0.489 |
| Body effect and lateral doping (mV) | 112 | 324 | 339 | 339 | 340 |
| Narrow width and short channel (mV) | −284 | 2 | 1 | 1 | 3 |
| Temperature shift (mV) | 143 | 56 | 56 | 56 | 55 |
| V_th (V) | 1.023 | 0.867 | 0.854 | 0.853 | 0.886 |
| V_th at the schematic operating point (V) | 1.033 | 0.866 | 0.853 | 0.853 | 0.886 |
| V_GS − V_th (V) | 0.277 | 0.453 | 0.366 | 0.367 | 0.334 |
| μ_eff (cm²/V·s) | 114 | 432 | 413 | 413 | 439 |
| L_eff, W_eff per finger (µm) | 0.189, 2.940 | 0.137, 2.911 | 0.137, 4.911 | 0.137, 4.911 | 0.137, 2.411 |
| Channel (Ω) | 413.7 | 144.3 | 74.02 | 27.71 | 466.3 |
| R_DSW (Ω) | 29.9 | 11.2 | 4.44 | 1.67 | 27.2 |
| Diffusion, both ends (Ω) | 25.0 | 22.1 | 8.61 | 3.23 | 53.7 |
| R_on by hand (Ω) | 468.6 | 177.6 | 87.1 | 32.6 | 547.1 |

The hand thresholds are within 14 mV of the operating point of the schematic deck at tt, ss_cold and ss_hot, and within 1 mV for the nfets. The diffusion term agrees with that deck. At ss_cold the internal V_DS of MN is 8.86 mV of 10 mV, or 22.1 Ω, and that of MDUMP is 9.11 mV, or 53.7 Ω. MDUMP's single narrow finger puts a tenth of its resistance in the diffusion. The hand values were worked at tt, ss_cold and ss_hot only.

## Simulated on-resistance

The `switch_resistance` bench holds two copies of `dac1` in DC, one in PH2 with every unit selected and one in PH1. It forces a node of each copy 10 mV off its settled value and divides 10 mV by the current of that source. The references and VX are ideal sources there, so the readings hold the switches and their wiring alone.

| Figure | Copy | Forced node | What it reads |
|---|---|---|---|
| `r_mp` | PH2 | BOT0 at VREFP − 10 mV | MP of unit 0, from BOT0 to the VREFP pin |
| `r_mdump` | PH2 | VTOP at VCMI + 10 mV | the VX switches from VTOP to the VX pin, which in DC is MDUMP alone |
| `r_mn` | PH1 | BOT0 at VREFN + 10 mV | MN of unit 0, from BOT0 to the VREFN pin |
| `r_mreset` | PH1 | VTOP at VCMI + 10 mV | MRESET, from VTOP to the VCMI pin |

In DC with PH2 high the one-shot has long timed out, so GF is low (5 nV at ss_cold) and MBOOST is off. The deck prints GP of unit 0 in the PH2 copy and GN in the PH1 copy, and they read 0 V and VDD within 1 mV at every corner, as in operation. The capacitors carry no current in DC.

You run the bench on the schematic, on the netlist with capacitance only (the sign-off extraction) and on the netlist with Magic's wire resistance with

    signoff sim signoff/dac1.toml switch_resistance --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 4 --out FOLDER
    signoff sim signoff/dac1.toml switch_resistance --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out FOLDER
    signoff sim signoff/dac1_rc.toml switch_resistance --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out FOLDER

They take about 4 s, 8 s and 70 s. The last spends most of its time on the operating points of the resistance networks. Give each its own `--out` folder, because the first two otherwise write to the same folder and must not run at the same time. Both extracted netlists matched the schematic in LVS in these runs, with 72 pfet and 24 nfet fingers of w = 3, 11 nfet fingers of w = 5 and one of w = 2.5. Note that a deck taken out of the run folder must be run with the tool's ngspice start-up file, which the tool writes to the `spice` folder under `--out` and which sets `ngbehavior=hsa`. Without it the same schematic deck reads MP = 492.81 Ω and MN = 215.23 Ω at ss_cold.

The bench has no figure for MBOOST. To read it, drive GF high in a copy of the deck (a source `Vgf xph2.gf 0 {vdd}` in each run folder, run with the start-up file). The `r_mdump` figure of that copy is MBOOST ∥ MDUMP, and R_MBOOST = 1 / (1/R_parallel − 1/R_MDUMP). On the netlist with capacitance only, where every finger is its own w = 5 instance, R_MBOOST is exactly 3/8 of `r_mreset` at every corner. On the schematic it is within 0.14 %, which confirms the hand rule above.

| Switch | Corner | Hand (Ω) | Schematic (Ω) | Extracted, capacitance only (Ω) | Extracted, wire resistance (Ω) | Wire resistance, from the plates (Ω) |
|---|---|---|---|---|---|---|
| MP | tt | 353.3 | 383.6 | 383.6 | 474.54 | |
| MP | ss_cold | 468.6 | 525.36 | 529.75 | 620.7 | |
| MP | ss_hot | 345.2 | 367.06 | 368.29 | 459.27 | |
| MP | ff_cold | | 390.19 | 387.53 | 478.37 | |
| MP | ff_hot | | 293.16 | 292.35 | 383.28 | |
| MN | tt | 156.4 | 167.33 | 167.33 | 278.85 | |
| MN | ss_cold | 177.6 | 193.45 | 194.37 | 305.7 | |
| MN | ss_hot | 274.5 | 295.33 | 296.56 | 408.01 | |
| MN | ff_cold | | 104.68 | 104.45 | 216.07 | |
| MN | ff_hot | | 165.45 | 165.06 | 276.69 | |
| MRESET | tt | 68.0 | 73.138 | 73.138 | 129.31 | 116.32 |
| MRESET | ss_cold | 87.1 | 95.917 | 96.353 | 155.18 | 139.64 |
| MRESET | ss_hot | 121.2 | 132.23 | 132.72 | 194.3 | 176.21 |
| MRESET | ff_cold | | 42.823 | 42.751 | 92.904 | 85.596 |
| MRESET | ff_hot | | 86.862 | 86.666 | 144.56 | 129.97 |
| MBOOST | tt | 25.5 | 27.43 | 27.43 | 178.44 | 52.30 |
| MBOOST | ss_cold | 32.6 | 35.92 | 36.13 | 188.16 | 65.98 |
| MBOOST | ss_hot | 45.4 | 49.53 | 49.77 | 192.84 | 77.01 |
| MBOOST | ff_cold | | 16.07 | 16.03 | 177.33 | 39.39 |
| MBOOST | ff_hot | | 32.60 | 32.50 | 186.68 | 56.82 |
| MDUMP | tt | 427.2 | 459.52 | 459.52 | 639.51 | 548.24 |
| MDUMP | ss_cold | 547.1 | 603.52 | 603.52 | 782.85 | 692.19 |
| MDUMP | ss_hot | 798.5 | 866.99 | 866.97 | 1046.8 | 955.79 |
| MDUMP | ff_cold | | 272.07 | 272.07 | 452.31 | 360.78 |
| MDUMP | ff_hot | | 432.02 | 432.01 | 612.31 | 520.79 |

The hand values are 6 % to 11 % below the schematic bench for every switch and corner, MDUMP included. The rest of the difference lies in BSIM4 terms that the hand formula leaves out, such as the effective gate drive and bulk-charge factor.

The netlist with capacitance only reads within 0.9 % of the schematic, for the reason given under Model parameters. The netlist with wire resistance reads 1.2 to 11 times the schematic. For MP, MN and MDUMP its difference from the netlist with capacitance only is nearly the same resistance at every corner (91 Ω, 111 Ω and 180 Ω), so it is wiring in series with the devices. For MRESET it is 50 Ω to 62 Ω and for MBOOST 143 Ω to 161 Ω, depending on the corner.

Note that in the netlist with wire resistance the node that the bench forces as VTOP, the piece that keeps the net's own name, is the source of one MRESET finger. The PH2 readings therefore also hold the wire from that finger to the VX switches, which the charge from the plates does not cross. To read the top-plate switches as the plates see them, force the plates instead. In a copy of the deck, replace `Vtopp` and `Vtopn` with one source at VCMI + 10 mV on each of the 24 top terminals of the MIM halves in each copy (`xph2.vtop__...` and `xph1.vtop__...`, the first node of every `cap_mim_m3_1` instance on VTOP), and divide 10 mV by the sum of their currents. Add `Vgf` for MBOOST as above. These are the figures in the last column. From the plates the wiring adds 89 Ω to MDUMP, 23 Ω to 30 Ω to MBOOST and 43 Ω to MRESET against the netlist with capacitance only. The bottom-plate readings are taken at BOT0 in both decks, so MP and MN have no separate figure there. Which wires take the rest has not been traced.

## Time constant

C_unit is (Q(12) − Q(0)) / 12, where Q(n) is the charge of code n that the `units` bench writes to `codes.txt` in each corner's run folder (build/signoff/dac1/spec/units/CORNER) during `signoff run signoff/dac1.toml`. The charges are taken over a 1 V step, so the charge in fC over 1000 is the capacitance in pF. C_unit is within 0.02 % of the unit charge worked in "Hand check of one unit" of the DAC1 capacitor array datasheet. Note that the bench's own figure `unit_mean_fc` (2337.1 fC at ss_cold) is the mean of the raw unit charges and still holds the code-0 charge of −7.3 fC to −9.7 fC, so it reads 0.3 % to 0.5 % low as a capacitance and is not used here.

| Corner | C_unit (pF) | 12 · C_unit (pF) | `unit_mean_fc` (fC) | Code-0 charge (fC) |
|---|---|---|---|---|
| tt | 2.0945 | 25.134 | 2086.3 | −8.20 |
| ss_cold | 2.3443 | 28.132 | 2337.1 | −7.27 |
| ss_hot | 2.3443 | 28.132 | 2336.6 | −7.69 |
| ff_cold | 1.8586 | 22.303 | 1850.3 | −8.30 |
| ff_hot | 1.8586 | 22.303 | 1848.9 | −9.70 |

The capacitance of VTOP to the substrate is left out, because it sits behind the top-plate switches alone and adds only a fast second pole. R_ref is 100 Ω for both VREFP and VREFN. The schematic's time constants are within 0.3 % of those on the netlist with capacitance only and are not listed.

| Corner | Resistances from | R, GF high (Ω) | τ1 (ns) | R, MDUMP alone (Ω) | τ2 (ns) | R, PH1 (Ω) | τ, PH1 (ns) | 9.2 τ, PH1 (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | hand | 153.51 | 3.858 | 556.7 | 13.99 | 181.04 | 4.550 | 41.9 |
| ss_cold | hand | 169.83 | 4.778 | 686.2 | 19.30 | 201.87 | 5.679 | 52.2 |
| ss_hot | hand | 171.73 | 4.831 | 927.2 | 26.09 | 244.10 | 6.867 | 63.2 |
| tt | capacitance only | 157.85 | 3.967 | 591.5 | 14.87 | 187.08 | 4.702 | 43.3 |
| ss_cold | capacitance only | 178.24 | 5.014 | 747.7 | 21.03 | 212.55 | 5.979 | 55.0 |
| ss_hot | capacitance only | 177.76 | 5.001 | 997.7 | 28.07 | 257.44 | 7.242 | 66.6 |
| ff_cold | capacitance only | 147.43 | 3.288 | 404.4 | 9.02 | 151.45 | 3.378 | 31.1 |
| ff_hot | capacitance only | 154.59 | 3.448 | 556.4 | 12.41 | 200.42 | 4.470 | 41.1 |
| tt | wire resistance, from the plates | 187.29 | 4.707 | 687.8 | 17.29 | 239.56 | 6.021 | 55.4 |
| ss_cold | wire resistance, from the plates | 211.96 | 5.963 | 843.9 | 23.74 | 265.12 | 7.458 | 68.6 |
| ss_hot | wire resistance, from the plates | 209.54 | 5.895 | 1094.1 | 30.78 | 310.21 | 8.727 | 80.3 |
| ff_cold | wire resistance, from the plates | 175.38 | 3.911 | 500.6 | 11.17 | 203.60 | 4.541 | 41.8 |
| ff_hot | wire resistance, from the plates | 183.17 | 4.085 | 652.7 | 14.56 | 253.03 | 5.643 | 51.9 |
| tt | wire resistance, bench | 279.06 | 7.014 | 779.1 | 19.58 | 252.55 | 6.348 | 58.4 |
| ss_cold | wire resistance, bench | 303.42 | 8.536 | 934.6 | 26.29 | 280.65 | 7.895 | 72.6 |
| ss_hot | wire resistance, bench | 301.11 | 8.471 | 1185.0 | 33.34 | 328.31 | 9.236 | 85.0 |
| ff_cold | wire resistance, bench | 267.25 | 5.961 | 592.2 | 13.21 | 210.91 | 4.704 | 43.3 |
| ff_hot | wire resistance, bench | 275.00 | 6.133 | 744.3 | 16.60 | 267.62 | 5.969 | 54.9 |

The rows "from the plates" use the plate-side readings of MRESET, MBOOST and MDUMP, and the rows "bench" use the `switch_resistance` figures as printed, with the wire from MRESET to the VX switches in PH2. The PH2 waveforms below follow the plate-side τ2.

With 3 fingers MRESET carries about as much of the PH1 path as the reference. At ss_hot on the netlist with capacitance only it takes 52 % of R, the reference 39 % and MN/12 10 %. In PH1, 9.2 τ runs from 31.1 ns to 66.6 ns on the netlist with capacitance only and from 41.8 ns to 80.3 ns with wire resistance from the plates. The 50 ns target is therefore met at tt, ff_cold and ff_hot on the netlist with capacitance only, only at ff_cold with wire resistance, and at no slow corner. The PH1 waveforms agree with these figures (see PH1 return below).

With MBOOST on for the whole of PH2, the path would settle in 9.2 τ1 = 46.1 ns at ss_cold on the netlist with capacitance only. MDUMP alone needs 9.2 τ2 = 193 ns there and 258 ns at ss_hot. The PH2 settling time is therefore set by what is left when GF falls, as below.

## Against the settle bench

The `settle` bench of the DAC1 datasheet steps all 12 units at once and reads, as `ph2_settle_ns`, the time from the start of the PH2 edge (210 ns) until the charge into VX stays within 0.01 % of its value at the end of PH2. That is the settling of the transfer that these time constants describe. The settling row itself is judged on `settle_ns`, which takes the band about the charge at the end of the period and so also counts the step when MDUMP opens and what moves VX in PH1 (DAC1 datasheet, Settling). You run it with

    signoff sim signoff/dac1.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out FOLDER
    signoff sim signoff/dac1_rc.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out FOLDER

which take about 30 s and 3.5 min. The band is 0.01 % of the PH2 charge, 2.2 fC to 2.8 fC over the corners. The waveform figures below come from copies of these run folders in which the deck also writes the charge error, VTOP, GF, VREFP, BOT0 and GP of unit 0 with `wrdata`, run with the start-up file. On the netlist with capacitance only, GF crosses 0.9 V falling 32.8 ns (tt), 48.9 ns (ss_cold), 55.9 ns (ss_hot), 19.7 ns (ff_cold) and 27.5 ns (ff_hot) after the PH2 edge at 210.5 ns. With wire resistance it falls 0.3 ns to 0.4 ns later.

A first-order estimate of the settling time is the GF fall plus the time MDUMP alone takes to bring what is left inside the band:

t ≈ 0.5 ns + t_GF + τ2 · ln(left / band)

The 0.5 ns is the bench's count from the start of the edge, and where less than one band is left the logarithm is taken as zero. If only the main step is left, the residual at the GF fall is 10⁴ · exp(−(t_GF − t_on)/τ1) bands, with t_on the turn-on of MP (GP through VDD/2, 1.1 ns to 2.5 ns after the edge). The table gives that estimate ("from τ alone") and one that reads what is actually left 1 ns after the GF fall from the waveform and counts τ2 from there ("from what is left"). A negative count means that the charge is still short of its final value.

| Netlist | Corner | τ1 (ns) | τ2 (ns) | t_GF (ns) | Left by τ1 (bands) | From τ alone (ns) | Left after GF falls (bands) | From what is left (ns) | `ph2_settle_ns` |
|---|---|---|---|---|---|---|---|---|---|
| capacitance only | tt | 3.97 | 14.87 | 32.8 | 3.8 | 53.1 | −5.5 | 59.7 | 59.55 |
| capacitance only | ss_cold | 5.01 | 21.03 | 48.9 | 0.9 | 49.4 | −2.8 | 72.2 | 72.35 |
| capacitance only | ss_hot | 5.00 | 28.07 | 55.9 | 0.2 | 56.4 | +6.7 | 110.9 | 109.95 |
| capacitance only | ff_cold | 3.29 | 9.02 | 19.7 | 36 | 52.4 | −177 | 67.8 | 67.80 |
| capacitance only | ff_hot | 3.45 | 12.41 | 27.5 | 5.0 | 48.0 | +0.3 | 29.0 | 28.40 |
| wire resistance, from the plates | tt | 4.71 | 17.29 | 33.2 | 12 | 77.3 | −19.6 | 86.1 | 86.00 |
| wire resistance, from the plates | ss_cold | 5.96 | 23.74 | 49.3 | 3.9 | 82.3 | −11.9 | 109.6 | 109.35 |
| wire resistance, from the plates | ss_hot | 5.89 | 30.78 | 56.2 | 1.1 | 59.2 | +6.0 | 112.7 | 110.95 |
| wire resistance, from the plates | ff_cold | 3.91 | 11.17 | 20.0 | 83 | 69.8 | −270 | 84.0 | 84.15 |
| wire resistance, from the plates | ff_hot | 4.09 | 14.56 | 27.8 | 16 | 68.3 | −11.2 | 64.4 | 64.25 |

With what is left read from the waveform, the estimate is within 1.0 ns of the bench at every corner on the netlist with capacitance only, and within 1.8 ns with wire resistance and the plate-side τ2. This confirms τ2 as the time constant of the tail. With the bench's own readings on the netlist with wire resistance (τ2 of 13.21 ns to 33.34 ns) the same estimate runs 5.1 ns to 11.3 ns (6 % to 13 %) long at every corner, because those readings hold wire that the plates' charge does not cross. From τ alone the estimate misses by −49 % (54 ns short at ss_hot) to +69 % (20 ns long at ff_hot) on the netlist with capacitance only, and by −47 % to +6 % with wire resistance from the plates. It misses for two reasons.

- MBOOST leaves charge behind when it turns off. While GF is high the charge approaches a level above its final value, by about 20 bands (47 fC to 56 fC) at ss_hot and ff_hot, where the main step has settled by then. Most of that returns at once when GF falls, but a few bands of either sign remain and settle through MDUMP alone. At ss_hot 6.7 bands remain and cost 1.9 τ2, or 53 ns. At ff_hot the return nearly cancels the residual of the step, so the bench settles less than 1 ns after GF falls.
- The first part of the step is a slew. The 12 plates draw their first current through the shared 100 Ω, which pulls VREFP down until MP's source-to-gate voltage is close to its threshold, and the plates then move at a rate set by MP's current near threshold. In the ss_cold copy VREFP reads 1.151 V 5 ns after the PH2 edge and 1.179 V 15 ns after it, while MP's threshold is 1.03 V at the settled bias. The charge reaches 1 % of the step 10.2 ns later than a pure exponential from MP's turn-on at ss_cold and 9.6 ns later at ff_cold. At ff_cold 177 bands are still left 1 ns after GF falls, where τ1 alone predicts 36, so MDUMP settles most of the step.

`tests/test_benches.py` checks the bench itself on an ideal path with linear switches, where its figure must lie within 2 % of 9.2 τ after the switch turns on.

The design target of 0.01 % in under 50 ns is met in PH2 only at ff_hot (28.40 ns) on the netlist with capacitance only and at no corner with wire resistance. The worst cases are 109.95 ns and 110.95 ns, both at ss_hot, 89 ns inside the 200 ns of the settling row. The row as worded, with the band about the end of the period, is not met at ff_cold and ff_hot for reasons outside these time constants (DAC1 datasheet, Settling).

## PH1 return

The `settle` bench does not time PH1, but it returns the 12 plates to VREFN in the PH1 that follows the timed PH2 (PH1 rises at 820 ns). In the same waveform copies, take unit 0's plate voltage v(xdut.vtop) − v(xdut.bot0) and read the time from the PH1 edge until it stays within 0.01 % of the 1 V step about its value at the end of PH1 (1005 ns to 1007 ns).

| Corner | 9.2 τ, capacitance only (ns) | Waveform, capacitance only (ns) | 9.2 τ, wire resistance from the plates (ns) | Waveform, wire resistance (ns) |
|---|---|---|---|---|
| tt | 43.3 | 45.70 | 55.4 | 56.80 |
| ss_cold | 55.0 | 58.70 | 68.6 | 70.75 |
| ss_hot | 66.6 | 69.50 | 80.3 | 81.85 |
| ff_cold | 31.1 | 32.95 | 41.8 | 42.85 |
| ff_hot | 41.1 | 43.10 | 51.9 | 53.15 |

The waveform is 1.1 ns to 3.7 ns longer than 9.2 τ at every corner. Part of that is the turn-on of MN, which follows PH1 by 1.46 ns at ss_cold (see Driver turn-on). PH1 misses the 50 ns target at both ss corners on the netlist with capacitance only and at every corner but ff_cold with wire resistance, with 81.85 ns at ss_hot as the worst. It still settles well inside the 189 ns that PH1 lasts in the bench.

## Driver turn-on

The `switch_check` bench gives the turn-on delays of the drivers at ss_cold.

| Figure | Capacitance only | Wire resistance |
|---|---|---|
| `overlap_ns` | 0 | 0 |
| `p2_delay_ns` (GP of a selected unit after PH2) | 2.3891 | 2.5635 |
| `hold_delay_ns` (GN of an unselected unit after PH2) | 2.3962 | 2.5771 |
| `p1_delay_ns` (GN after PH1) | 1.4561 | 1.5593 |
| `vtop_min_v` | 0.2603 | 0.2682 |

These come from `signoff sim signoff/dac1.toml switch_check --corner ss_cold` and the same on `signoff/dac1_rc.toml`, which take about 11 s and 60 s. The turn-on of MP in the `settle` copies agrees with `p2_delay_ns` within 0.05 ns at ss_cold.

## Limits of the estimate

The on-resistances are small-signal values at the settled bias. Early in the step MP sees up to 1 V across it and VREFP sags, so the first part of the transient is not exponential, and the 9.2 τ figure applies to the tail. The charge that MBOOST leaves when it turns off is not estimated by hand, and it sets the PH2 settling time at tt and the ss corners. The estimate also leaves out the edge of GF, the finite bandwidth of the integrator that holds VX, and mismatch. The `settle` bench measures the whole step, as above.
