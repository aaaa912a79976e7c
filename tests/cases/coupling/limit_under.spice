* BOT2 sits 0.99 fF above the mean of 20.495 fF
.subckt limit_under VTOP BOT0 BOT1 BOT2
Cw0 BOT0 VTOP 20f
Cw1 BOT1 VTOP 20f
Cw2 BOT2 VTOP 21.485f
.ends limit_under
