* second .ends
.subckt second_ends VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends second_ends
.ends second_ends
