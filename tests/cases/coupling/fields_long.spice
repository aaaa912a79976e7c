* capacitor with a trailing parameter
.subckt fields_long VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f m=2
.ends fields_long
