* capacitor without a value
.subckt fields_short VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP
.ends fields_short
