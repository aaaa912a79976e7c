* capacitor value that overflows a double
.subckt value_overflow VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 1e999
.ends value_overflow
