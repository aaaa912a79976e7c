* capacitor value that is infinite
.subckt value_inf VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP inf
.ends value_inf
