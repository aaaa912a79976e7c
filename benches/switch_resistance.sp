DAC1 switch on-resistances at small drain-source voltage
* Two copies of dac1 are held in DC, one in PH2 with every unit selected and
* one in PH1. A source on an inner bottom or top plate sets 10 mV across the
* switch that is on there, so its on-resistance is 10 mV over that current.
* The references are ideal here to keep the 100 ohm out of the readings.
.param vrefp=1.3 vrefn=0.3 vcmi=0.4 vds=0.01

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcmi vcmi 0 {vcmi}
Vx vx 0 {vcmi}
Vlow low 0 0

* Copy in PH2 with every unit selected
Xph2 vx vcmi vrefp vrefn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low vdd vdd vss dac1

* Copy in PH1
Xph1 vx vcmi vrefp vrefn
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd low vdd vss dac1

* Plates 10 mV off their settled values
Vbotp xph2.bot0 0 {vrefp - vds}
Vtopp xph2.vtop 0 {vcmi + vds}
Vbotn xph1.bot0 0 {vrefn + vds}
Vtopn xph1.vtop 0 {vcmi + vds}

.control
set num_threads=1
op

* Check the switch gates
print v(xph2.xsw0.gp) v(xph1.xsw0.gn)

* Report each resistance in ohm
let r_mp = 0.01 / abs(i(vbotp))
let r_mdump = 0.01 / abs(i(vtopp))
let r_mn = 0.01 / abs(i(vbotn))
let r_mreset = 0.01 / abs(i(vtopn))
print r_mp r_mdump r_mn r_mreset
.endc
.end
