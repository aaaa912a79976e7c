* BOT2 is no port and has no capacitor, only its MIM device names it
.subckt unlisted_unit VTOP BOT0 BOT1
X0 VTOP__label3xt0 BOT2__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends unlisted_unit
