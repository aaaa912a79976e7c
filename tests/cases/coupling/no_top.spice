* the top plate is named VTOPX, so VTOP is absent
.subckt no_top VTOPX BOT0 BOT1
Cw0 BOT0 VTOPX 10f
Cw1 BOT1 VTOPX 10f
.ends no_top
