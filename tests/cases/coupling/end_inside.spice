* .end inside the cell
.subckt end_inside VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
.end
Cw1 BOT1 VTOP 10f
.ends end_inside
