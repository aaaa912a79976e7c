* BOT4 in a four-unit array
.subckt beyond_count VTOP BOT0 BOT1 BOT2 BOT3 BOT4
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
Cw2 BOT2 VTOP 10f
Cw3 BOT3 VTOP 10f
Cw4 BOT4 VTOP 10f
.ends beyond_count
