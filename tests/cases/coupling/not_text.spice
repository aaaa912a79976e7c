* invalid UTF-8 follows
.subckt binary VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10fÿþ
.ends binary
