* unit numbered with a leading zero
.subckt leading_zero VTOP BOT0 BOT01
Cw0 BOT0 VTOP 10f
Cw1 BOT01 VTOP 10f
.ends leading_zero
