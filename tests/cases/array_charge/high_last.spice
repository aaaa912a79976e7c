* Unit 11 is 1 % large
.subckt dac1_array VTOP BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 VSS
C0 VTOP BOT0 1p
C1 VTOP BOT1 1p
C2 VTOP BOT2 1p
C3 VTOP BOT3 1p
C4 VTOP BOT4 1p
C5 VTOP BOT5 1p
C6 VTOP BOT6 1p
C7 VTOP BOT7 1p
C8 VTOP BOT8 1p
C9 VTOP BOT9 1p
C10 VTOP BOT10 1p
C11 VTOP BOT11 1.01p
Cvss VTOP VSS 5p
.ends dac1_array
