* BOT4 is 1.2 fF high and written last, BOT0 is 0.6 fF low
.subckt high_last VTOP BOT0 BOT1 BOT2 BOT3 BOT4
Cw0 BOT0 VTOP 29.4f
Cw1 BOT1 VTOP 29.5f
Cw2 BOT2 VTOP 29.9f
Cw3 BOT3 VTOP 30f
Cw4 BOT4 VTOP 31.2f
.ends high_last
