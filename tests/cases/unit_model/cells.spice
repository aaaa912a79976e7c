* Flat netlist for the unit model tests, written by make_case.py
.subckt dac1 VX VCMI VREFP VREFN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 PH1 PH2 VDD VSS
X0 vtop bot0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 vtop bot0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 vtop bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vtop bot1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vtop bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vtop bot2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vtop bot3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 vtop bot3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 vtop bot4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 vtop bot4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 vtop bot5 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 vtop bot5 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 vtop bot6 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 vtop bot6 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 vtop bot7 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 vtop bot7 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 vtop bot8 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X17 vtop bot8 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X18 vtop bot9 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X19 vtop bot9 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 vtop bot10 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X21 vtop bot10 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X22 vtop bot11 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 vtop bot11 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X24 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 bot0 vtop 1f
C1 bot1 vtop 1f
C2 bot2 vtop 1f
C3 bot3 vtop 1f
C4 bot4 vtop 1f
C5 bot5 vtop 1f
C6 bot6 vtop 1f
C7 bot7 vtop 1f
C8 bot8 vtop 1f
C9 bot9 vtop 1f
C10 bot10 vtop 1f
C11 bot11 vtop 1f
C12 bot0 VX 0.2f
.ends dac1
