* BOT2 couples to VSS and BOT1 but never to VTOP
.subckt no_coupling VTOP BOT0 BOT1 BOT2 VSS
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
Cw2 BOT2 VSS 10f
Cw3 BOT2__label2xt0 BOT1 1f
.ends no_coupling
