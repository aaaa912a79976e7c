* BOT0 is 4 + 3 + 2.5 + 0.5 = 10 fF over four pairs of pieces, BOT1 is 6 + 4 = 10 fF
.subckt pieces VTOP BOT0 BOT1
Cw0 BOT0__label0xt0 VTOP__label2xt0 4f
Cw1 BOT0__label0xt1 VTOP 3f
Cw2 BOT0 VTOP__label2xn7 2.5f
Cw3 VTOP__label2xt3 BOT0__label0xt0 0.5f
Cw4 BOT1__label1xt0 VTOP__label2xt1 6f
Cw5 VTOP BOT1__label1xt1 4f
.ends pieces
