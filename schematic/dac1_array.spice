* DAC1 capacitor array
* Each unit is two half-units of 22.25 um square capm in parallel. The dummy
* ring has both plates on VSS, so its capacitors are shorted and not listed.

.subckt dac1_array VTOP BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 VSS
XC0a VTOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC0b VTOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC1a VTOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC1b VTOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC2a VTOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC2b VTOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC3a VTOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC3b VTOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC4a VTOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC4b VTOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC5a VTOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC5b VTOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC6a VTOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC6b VTOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC7a VTOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC7b VTOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC8a VTOP BOT8 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC8b VTOP BOT8 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC9a VTOP BOT9 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC9b VTOP BOT9 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC10a VTOP BOT10 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC10b VTOP BOT10 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC11a VTOP BOT11 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC11b VTOP BOT11 sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
.ends dac1_array
