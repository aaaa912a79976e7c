* capacitors without a .subckt line
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
