* every unit at 0 fF
.subckt all_zero VTOP BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 VSS
X0 VTOP__label12xt0 BOT0__label0xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X1 VTOP__label12xt1 BOT1__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X2 VTOP__label12xt2 BOT2__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X3 VTOP__label12xt3 BOT3__label3xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X4 VTOP__label12xt4 BOT4__label4xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X5 VTOP__label12xt5 BOT5__label5xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X6 VTOP__label12xt6 BOT6__label6xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X7 VTOP__label12xt7 BOT7__label7xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X8 VTOP__label12xt8 BOT8__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X9 VTOP__label12xt9 BOT9__label9xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X10 VTOP__label12xt10 BOT10__label10xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
X11 VTOP__label12xt11 BOT11__label11xt0 sky130_fd_pr__cap_mim_m3_1 l=20.895 w=20.895
C0 BOT0__label0xt0 VTOP__label12xt0 0
C1 BOT1__label1xt0 VTOP__label12xt1 0
C2 BOT2__label2xt0 VTOP__label12xt2 0
C3 BOT3__label3xt0 VTOP__label12xt3 0
C4 BOT4__label4xt0 VTOP__label12xt4 0
C5 BOT5__label5xt0 VTOP__label12xt5 0
C6 BOT6__label6xt0 VTOP__label12xt6 0
C7 BOT7__label7xt0 VTOP__label12xt7 0
C8 BOT8__label8xt0 VTOP__label12xt8 0
C9 BOT9__label9xt0 VTOP__label12xt9 0
C10 BOT10__label10xt0 VTOP__label12xt10 0
C11 BOT11__label11xt0 VTOP__label12xt11 0
C12 BOT0__label0xt0 VSS 2.9f
C13 BOT1__label1xt0 VSS 2.9f
C14 BOT2__label2xt0 VSS 2.9f
C15 BOT3__label3xt0 VSS 2.9f
C16 BOT4__label4xt0 VSS 2.9f
C17 BOT5__label5xt0 VSS 2.9f
C18 BOT6__label6xt0 VSS 2.9f
C19 BOT7__label7xt0 VSS 2.9f
C20 BOT8__label8xt0 VSS 2.9f
C21 BOT9__label9xt0 VSS 2.9f
C22 BOT10__label10xt0 VSS 2.9f
C23 BOT11__label11xt0 VSS 2.9f
.ends
