* capacitor value that is a word
.subckt value_word VTOP BOT0 BOT1
Cw0 BOT0 VTOP 10f
Cw1 BOT1 VTOP ten
.ends value_word
