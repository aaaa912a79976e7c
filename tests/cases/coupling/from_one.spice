* units numbered from 1 instead of 0
.subckt from_one VTOP BOT1 BOT2 BOT3
Cw0 BOT1 VTOP 10f
Cw1 BOT2 VTOP 10f
Cw2 BOT3 VTOP 10f
.ends from_one
