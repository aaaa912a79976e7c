* capacitor after .ends
.subckt after_ends VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends after_ends
Cw2 BOT1 VTOP 5f
.end
