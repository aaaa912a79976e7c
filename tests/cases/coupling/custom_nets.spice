* units UNIT0 and UNIT1 against TOPPLATE, 5 fF and 5.5 fF
.subckt custom_nets TOPPLATE UNIT0 UNIT1 VTOP BOT0
Cw0 UNIT0 TOPPLATE 5f
Cw1 UNIT1__a TOPPLATE__b 5.5f
Cw2 BOT0 VTOP 100f
.ends custom_nets
