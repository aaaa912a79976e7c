* Units with no coupling to anything
.subckt dac1_array VTOP BOT0 VSS
C0 VTOP BOT0 1p
.ends dac1_array
