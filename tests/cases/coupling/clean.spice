* four units against VTOP, mean 10.0 fF
.subckt clean VTOP BOT0 BOT1 BOT2 BOT3 VSS
Cw0 BOT0 VTOP 1e-14
Cw1 VTOP BOT1 10.2f
Cw2 BOT2 VTOP 0.0099p
Cw3 BOT3 VTOP 9.9e-15
Cw4 BOT0 VSS 3f
.ends clean
