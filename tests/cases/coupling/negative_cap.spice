* negative piece on BOT2
.subckt negative_cap VTOP BOT0 BOT1 BOT2 BOT3 VSS
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
Cw2 BOT2__label2xt0 VTOP 11f
Cw3 BOT2__label2xt1 VTOP -1f
Cw4 BOT3 VTOP 10f
Cw5 BOT3 VSS 2.9f
.ends negative_cap
