* a capacitor card split over a continuation line
.subckt continued VTOP BOT0 BOT1
Cw0 BOT0 VTOP
+ 8f
Cw1 BOT1 VTOP 8.5f
.ends continued
