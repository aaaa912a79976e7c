* BOT2 couples but is no port
.subckt unit_not_port VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
Cw2 BOT2 VTOP 10f
.ends unit_not_port
