* Flat four-unit netlist for the unit model tests, written by make_case.py
.subckt dac2 VX VCMI VREFP VREFN SEL0 SEL1 SEL2 SEL3 PH1 PH2 VDD VSS
X0 vtop bot0 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 vtop bot0 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 vtop bot1 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X3 vtop bot1 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X4 vtop bot2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X5 vtop bot2 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X6 vtop bot3 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X7 vtop bot3 sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
C0 bot0 vtop 1f
C1 bot1 vtop 1f
C2 bot2 vtop 1f
C3 bot3 vtop 1f
C4 bot3 VX 0.5f
.ends dac2
