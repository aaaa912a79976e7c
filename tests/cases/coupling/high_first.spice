* BOT0 is 1.2 fF high and written first, BOT4 is 0.6 fF low
.subckt high_first VTOP BOT0 BOT1 BOT2 BOT3 BOT4
Cw0 BOT0 VTOP 31.2f
Cw1 BOT1 VTOP 30f
Cw2 BOT2 VTOP 29.9f
Cw3 BOT3 VTOP 29.5f
Cw4 BOT4 VTOP 29.4f
.ends high_first
