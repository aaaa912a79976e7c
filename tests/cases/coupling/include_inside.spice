* an include inside the cell, whose capacitors this check would not see
.subckt include_inside VTOP BOT0 BOT1 VSS
Cw0 BOT0 VTOP 10f
.include more_coupling.spice
Cw1 BOT1 VTOP 10f
.ends include_inside
