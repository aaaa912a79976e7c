DAC1 bottom-plate switch drivers, two clock periods
* VX is held at VCMI by an ideal source, as by an ideal integrator.
.param vrefp=1.3 vrefn=0.3 vcmi=0.4

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 {vcmi}
Vx vx 0 {vcmi}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source vrefp 100
Vrefn refn_source 0 {vrefn}
Rrefn refn_source vrefn 100

* Clocks at 2.5 MHz with 1 ns edges and 10 ns between the phases
Vph1 ph1 0 PULSE(0 {vdd} 10n 1n 1n 188n 400n)
Vph2 ph2 0 PULSE(0 {vdd} 210n 1n 1n 188n 400n)

* Select even units in the first PH2 and odd units in the second.
* SEL changes in the middle of PH1.
Vsel0 sel0 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel1 sel1 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)
Vsel2 sel2 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel3 sel3 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)
Vsel4 sel4 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel5 sel5 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)
Vsel6 sel6 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel7 sel7 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)
Vsel8 sel8 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel9 sel9 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)
Vsel10 sel10 0 PULSE({vdd} 0 500n 1n 1n 399n 800n)
Vsel11 sel11 0 PULSE(0 {vdd} 500n 1n 1n 399n 800n)

Xdut vx vcmi vrefp vrefn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ ph1 ph2 vdd vss dac1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run up to just past the third PH1 rise, with steps of at most 1 ns. VTOP
* and every bottom plate float together between the phases, so their level
* there moves by about 20 mV with the solver settings.
* KLU solves the extracted netlist's matrix several times faster than the
* default solver.
option trtol=1 klu
tran 0.1n 830n 0 1n

* Write every driver gate with the clocks and two bottom plates
wrdata switch_check.txt v(ph1) v(ph2)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
+ v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11)
+ v(xdut.xsw0.gp) v(xdut.xsw0.gn) v(xdut.xsw1.gp) v(xdut.xsw1.gn)
+ v(xdut.xsw2.gp) v(xdut.xsw2.gn) v(xdut.xsw3.gp) v(xdut.xsw3.gn)
+ v(xdut.xsw4.gp) v(xdut.xsw4.gn) v(xdut.xsw5.gp) v(xdut.xsw5.gn)
+ v(xdut.xsw6.gp) v(xdut.xsw6.gn) v(xdut.xsw7.gp) v(xdut.xsw7.gn)
+ v(xdut.xsw8.gp) v(xdut.xsw8.gn) v(xdut.xsw9.gp) v(xdut.xsw9.gn)
+ v(xdut.xsw10.gp) v(xdut.xsw10.gn) v(xdut.xsw11.gp) v(xdut.xsw11.gn)
+ v(xdut.bot0) v(xdut.bot1) v(xdut.vtop)
.endc
.end
