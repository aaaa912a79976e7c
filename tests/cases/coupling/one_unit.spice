* a single unit has no mean to compare against
.subckt one_unit VTOP BOT0
Cw0 BOT0 VTOP 10f
.ends one_unit
