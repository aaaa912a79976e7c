* capacitor value that is not a number
.subckt value_nan VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP nan
.ends value_nan
