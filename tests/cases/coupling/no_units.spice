* no net is named BOT<n>
.subckt no_units VTOP VSS
Cw0 VTOP VSS 10f
.ends no_units
