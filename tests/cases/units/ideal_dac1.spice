* Ideal DAC1 stand-in
* Linear capacitors and ideal switches in place of the drawn dac1, with the
* same ports and logic, for the tests of the units and settle benches. The
* test sets cap0 to cap11, rise0 to rise11 (series resistance of each VREFP
* switch) and top (series resistance of both top-plate switches).
.model ideal sw vt=0.9 vh=0 ron=1 roff=1e14

* One unit with its two bottom-plate switches
.subckt ideal_unit BOT VTOP SEL PH1 PH2 VREFP VREFN VDD VSS cap=1p rise=1
C1 BOT VTOP {cap}
Bgp gp VSS V = v(PH2, VSS) * v(SEL, VSS) / v(VDD, VSS)
Bgn gn VSS V = max(v(PH1, VSS), v(PH2, VSS) * (1 - v(SEL, VSS) / v(VDD, VSS)))
Rrise VREFP rise {rise}
Sp rise BOT gp VSS ideal
Sn VREFN BOT gn VSS ideal
.ends ideal_unit

.subckt dac1 VX VCMI VREFP VREFN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 PH1 PH2 VDD VSS

* Top-plate switches
Rreset VCMI reset {top}
Sreset reset VTOP PH1 VSS ideal
Rdump VX dump {top}
Sdump dump VTOP PH2 VSS ideal
* VTOP's capacitance to ground, as in the drawn cell. Without it the solver put one
* point of VTOP far below ground where the switches close at PH2.
Cvtop VTOP VSS 10f

* Units
X0 BOT0 VTOP SEL0 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap0} rise={rise0}
X1 BOT1 VTOP SEL1 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap1} rise={rise1}
X2 BOT2 VTOP SEL2 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap2} rise={rise2}
X3 BOT3 VTOP SEL3 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap3} rise={rise3}
X4 BOT4 VTOP SEL4 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap4} rise={rise4}
X5 BOT5 VTOP SEL5 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap5} rise={rise5}
X6 BOT6 VTOP SEL6 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap6} rise={rise6}
X7 BOT7 VTOP SEL7 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap7} rise={rise7}
X8 BOT8 VTOP SEL8 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap8} rise={rise8}
X9 BOT9 VTOP SEL9 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap9} rise={rise9}
X10 BOT10 VTOP SEL10 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap10} rise={rise10}
X11 BOT11 VTOP SEL11 PH1 PH2 VREFP VREFN VDD VSS ideal_unit cap={cap11} rise={rise11}
.ends dac1
