"""Unit model test case"""

# Twelve units of two 10 um MIM halves, 1 fF of wiring to VTOP each and
# 0.2 fF more to VX on unit 0, read as the typical corner would give them
HALF_FF = 2.0 * (10 + 0.15) ** 2
OFFSET_FC = 0.5


def main():
    cells = [
        "* Flat netlist for the unit model tests, written by make_case.py",
        ".subckt dac1 VX VCMI VREFP VREFN " + " ".join(f"SEL{unit}" for unit in range(12)) + " PH1 PH2 VDD VSS",
    ]
    number = 0
    for unit in range(12):
        for _ in range(2):
            cells.append(f"X{number} vtop bot{unit} sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
            number += 1
    cells.append(f"X{number} VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
    cells += [f"C{unit} bot{unit} vtop 1f" for unit in range(12)]
    cells += ["C12 bot0 VX 0.2f", ".ends dac1"]

    # Charges of each unit and code, as the units bench writes them
    model = [2 * HALF_FF + 1.0 + (0.2 if unit == 0 else 0.0) for unit in range(12)]
    units = "".join(f" {unit:.12e}  {value + OFFSET_FC:.12e} \n" for unit, value in enumerate(model))
    codes = "".join(f" {code:.12e}  {OFFSET_FC + sum(model[:code]):.12e} \n" for code in range(13))
    files = {
        "cells.spice": "\n".join(cells) + "\n",
        "run.sp": "* run at tt\n.include /kit/continuous/parameters_cap_nom.spice\n.include cells.spice\n",
        "units.txt": units,
        "codes.txt": codes,
        "ph2_units.txt": units,
        "ph2_codes.txt": codes,
    }
    for name, text in files.items():
        with open(name, "w") as file:
            file.write(text)
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
