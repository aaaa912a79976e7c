* BOT2 sits 1.01 fF above the mean of 20.505 fF
.subckt limit_over VTOP BOT0 BOT1 BOT2
Cw0 BOT0 VTOP 20f
Cw1 BOT1 VTOP 20f
Cw2 BOT2 VTOP 21.515f
.ends limit_over
