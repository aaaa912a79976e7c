* BOT4 is 1.2 fF low and written last, BOT0 is 0.6 fF high
.subckt low_last VTOP BOT0 BOT1 BOT2 BOT3 BOT4
Cw0 BOT0 VTOP 30.6f
Cw1 BOT1 VTOP 30.5f
Cw2 BOT2 VTOP 30.1f
Cw3 BOT3 VTOP 30f
Cw4 BOT4 VTOP 28.8f
.ends low_last
