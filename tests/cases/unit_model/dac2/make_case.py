"""Four-unit unit model test case"""

# Four units of two 9.85 um MIM halves, 200 fF each at the typical corner,
# with 1 fF of wiring to VTOP each and 0.5 fF more to VX on unit 3
MODEL_FC = [401.0, 401.0, 401.0, 401.5]
ERRORS_PPM = [1000, -2000, 0, 1000]
DEVIATIONS_FC = [0.0, 0.1, 0.8, 0.1, -0.4]
OFFSET_FC = 0.5


def charges(values):
    return "".join(f" {index:.12e}  {value:.12e} \n" for index, value in enumerate(values))


def main():
    cells = [
        "* Flat four-unit netlist for the unit model tests, written by make_case.py",
        ".subckt dac2 VX VCMI VREFP VREFN " + " ".join(f"SEL{unit}" for unit in range(4)) + " PH1 PH2 VDD VSS",
    ]
    number = 0
    for unit in range(4):
        for _ in range(2):
            cells.append(f"X{number} vtop bot{unit} sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85")
            number += 1
    cells.append(f"X{number} VSS VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85")
    cells += [f"C{unit} bot{unit} vtop 1f" for unit in range(4)]
    cells += ["C4 bot3 VX 0.5f", ".ends dac2"]

    # Set each unit off its model and each code off the sum of its units
    weights = [model * (1 + 1e-6 * error) for model, error in zip(MODEL_FC, ERRORS_PPM)]
    units = [OFFSET_FC + weight for weight in weights]
    sums = [OFFSET_FC + sum(weights[:code]) for code in range(5)]
    codes = [value + deviation for value, deviation in zip(sums, DEVIATIONS_FC)]

    # Leave the PH2 codes on their sums
    files = {
        "cells.spice": "\n".join(cells) + "\n",
        "run.sp": "* run at tt\n.include /kit/continuous/parameters_cap_nom.spice\n.include cells.spice\n",
        "units.txt": charges(units),
        "codes.txt": charges(codes),
        "ph2_units.txt": charges(units),
        "ph2_codes.txt": charges(sums),
    }
    for name, text in files.items():
        with open(name, "w") as file:
            file.write(text)
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
