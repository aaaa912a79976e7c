* second .end
.subckt second_end VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends second_end
.end
.end
