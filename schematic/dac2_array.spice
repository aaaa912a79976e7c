* DAC2 capacitor array
* Four of DAC1's units, each two half-units of 22.25 um square capm in
* parallel, placed point-symmetrically in a 4 x 2 core. The dummy ring has
* both plates on VSS, so its capacitors are shorted and not listed.

.subckt dac2_array VTOP BOT0 BOT1 BOT2 BOT3 VSS
XC0a VTOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC0b VTOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC1a VTOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC1b VTOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC2a VTOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC2b VTOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC3a VTOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC3b VTOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
.ends dac2_array
