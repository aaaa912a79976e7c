* run at tt
.include /kit/continuous/parameters_cap_nom.spice
.include cells.spice
