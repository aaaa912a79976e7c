* BOT2 is missing from the numbering
.subckt gap VTOP BOT0 BOT1 BOT3
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
Cw2 BOT3 VTOP 10f
.ends gap
