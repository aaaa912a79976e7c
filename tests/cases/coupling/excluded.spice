* only the BOT to VTOP capacitors count, BOT0 is 12 fF and BOT1 is 11 fF
.subckt excluded VTOP BOT0 BOT1 VSS
X0 VTOP__label2xt0 BOT0__label0xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X1 VTOP__label2xt1 BOT1__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
Rw0 VTOP VTOP__label2xt0 0.3
Cw0 BOT0__label0xt0 VTOP__label2xt0 12f
Cw1 BOT1__label1xt0 VTOP__label2xt1 11f
Cw2 BOT0__label0xt0 BOT1__label1xt0 4.35f
Cw3 BOT0__label0xt0 VSS__label3xn1 2.9f
Cw4 BOT1 VSS 2.9f
Cw5 BOT0__label0xt0 untied_substrate 13f
Cw6 VTOP__label2xt1 VSS 7f
Cw7 BOT0__label0xt0 BOT0__label0xt1 1f
Cw8 VTOP VTOP__label2xt1 1f
Cw9 BOTTOM VTOP 5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends excluded
