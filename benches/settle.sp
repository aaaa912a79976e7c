DAC1 settling of all 12 units from VREFN to VREFP
* VX is held at VCMI by an ideal source, as by an ideal integrator, and an F
* copy of that source's current charges a linear 10 pF meter capacitor. The
* charge into VX is the meter's rise from the end of the first PH1.
.param vrefp=1.3 vrefn=0.3 vcmi=0.4 rref=100 rcmi=16

* Supplies, and the references and VCMI through their source resistances.
* 16 ohm is the most that the datasheets allow on VCMI. From 17 ohm DAC2's
* charge leaves its band at ff_hot while the plates return in PH1.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi cmi_source 0 {vcmi}
Rcmi cmi_source vcmi {rcmi}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source vrefp {rref}
Vrefn refn_source 0 {vrefn}
Rrefn refn_source vrefn {rref}

* Charge meter
Vx vx 0 {vcmi}
Fmeter 0 meter Vx 1
Cmeter meter 0 10p
Rmeter meter 0 1T

* One reset PH1, then one PH2 of 600 ns and one PH1 with every unit selected.
* PH2 runs three times as long as at 2.5 MHz, so that a step slower than
* the 200 ns of the specification reads as such.
Vph1 ph1 0 PWL(0 0 10n 0 11n {vdd} 199n {vdd} 200n 0 820n 0 821n {vdd} 1009n {vdd} 1010n 0)
Vph2 ph2 0 PWL(0 0 210n 0 211n {vdd} 809n {vdd} 810n 0)
Vsel sel 0 {vdd}

Xdut vx vcmi vrefp vrefn
+ sel sel sel sel sel sel sel sel sel sel sel sel
+ ph1 ph2 vdd vss dac1

.control
set num_threads=1
set numdgt=12
option klu method=gear reltol=1e-5
save v(meter) v(xdut.vtop)
tran 0.05n 1020n 0 0.5n
linearize

* Charge into VX from the start of the period, in fC
let start = (time ge 195n) and (time le 197n)
let charge = 1e4 * (v(meter) - mean(v(meter) * start) / mean(start))

* Final charges at the end of PH2 and at the end of the period
let end_ph2 = (time ge 806n) and (time le 808n)
let end_period = (time ge 1005n) and (time le 1007n)
let ph2_charge_fc = mean(charge * end_ph2) / mean(end_ph2)
let period_charge_fc = mean(charge * end_period) / mean(end_period)

* Last time in the period outside 0.01 % of the charge at its end
let band = 1e-4 * abs(period_charge_fc)
let during = (time ge 210n) and (time le 1007n)
let outside = during * (abs(charge - period_charge_fc) gt band)
let settle_ns = 1e9 * (vecmax(time * outside) - 210n)

* The same within PH2 about the charge at its end, which leaves out the step
* when the VX switch opens and what happens in PH1
let ph2_band = 1e-4 * abs(ph2_charge_fc)
let ph2_during = (time ge 210n) and (time le 808n)
let ph2_outside = ph2_during * (abs(charge - ph2_charge_fc) gt ph2_band)
let ph2_settle_ns = 1e9 * (vecmax(time * ph2_outside) - 210n)
let step_fc = ph2_charge_fc - period_charge_fc

* Widest excursion after PH2 about the charge at the end of the period, mostly
* while the plates return in PH1 and VTOP dips
let after_ph2 = (time ge 811n) and (time le 1007n)
let ph1_excursion_fc = vecmax(abs(charge - period_charge_fc) * after_ph2)

* Lowest VTOP over the whole period
let period = (time ge 210n) and (time le 1020n)
let vtop_min_v = vecmin(v(xdut.vtop) * period + 10 * (1 - period))

print ph2_charge_fc period_charge_fc step_fc ph1_excursion_fc settle_ns ph2_settle_ns vtop_min_v
.endc
.end
