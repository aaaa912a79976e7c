* capacitor before .subckt
Cw9 BOT1 VTOP 5f
.subckt before_subckt VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 10f
.ends before_subckt
