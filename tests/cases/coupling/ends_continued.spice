* continuation line after .ends
.subckt ends_continued VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends ends_continued
+ 5f
