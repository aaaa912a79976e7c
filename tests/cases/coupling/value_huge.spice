* coupling past a double in fF
.subckt value_huge VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP 1e300
.ends value_huge
