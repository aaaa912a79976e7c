* capacitor value with an unknown scale suffix
.subckt value_suffix VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10x
.ends value_suffix
