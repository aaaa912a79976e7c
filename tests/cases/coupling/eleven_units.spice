* BOT1 and BOT10 are separate nets, BOT10 is 2 fF high so the mean is 10.1818 fF
.subckt eleven_units VTOP BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10
Cw0 BOT0 VTOP 10f
Cw1 BOT1__label1xt0 VTOP 10f
Cw2 BOT2 VTOP 10f
Cw3 BOT3 VTOP 10f
Cw4 BOT4 VTOP 10f
Cw5 BOT5 VTOP 10f
Cw6 BOT6 VTOP 10f
Cw7 BOT7 VTOP 10f
Cw8 BOT8 VTOP 10f
Cw9 BOT9 VTOP 10f
Cw10 BOT10__label10xt1 VTOP 12f
.ends eleven_units
