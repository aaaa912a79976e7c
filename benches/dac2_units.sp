DAC2 unit and code charges read by a charge meter
* VX is held at VCMI by an ideal source, as by an ideal integrator, and an F
* copy of that source's current charges a linear 10 pF meter capacitor. Each
* charge is the meter's rise over one whole period, PH2 then PH1, read at
* the end of PH1 as the mean over a 2 ns plateau.
.param vrefp=1.3 vrefn=0.3 vcmi=0.4 rref=100

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmi vcmi 0 {vcmi}
Vrefp refp_source 0 {vrefp}
Rrefp refp_source vrefp {rref}
Vrefn refn_source 0 {vrefn}
Rrefn refn_source vrefn {rref}

* Charge meter
Vx vx 0 {vcmi}
Fmeter 0 meter Vx 1
Cmeter meter 0 10p
Rmeter meter 0 1T

* Clocks at 2.5 MHz with 1 ns edges and 10 ns between the phases. Both
* falls are drawn in five 200 ps steps, which keeps the solver's time steps
* short while the top-plate switches turn off. With plain 1 ns ramps single
* unit charges moved by several fC from one solver setting to another.
Vph1 ph1 0 PWL(0 0 10n 0 11n {vdd} 199n {vdd} 199.2n {0.8*vdd}
+ 199.4n {0.6*vdd} 199.6n {0.4*vdd} 199.8n {0.2*vdd} 200n 0 400n 0) r=0
Vph2 ph2 0 PWL(0 0 210n 0 211n {vdd} 399n {vdd} 399.2n {0.8*vdd}
+ 399.4n {0.6*vdd} 399.6n {0.4*vdd} 399.8n {0.2*vdd} 400n 0) r=0

* Units 0 to 3 alone in periods 0 to 3, codes 0 to 4 in periods 4 to 8.
* SEL changes in the middle of the PH1 before its PH2.
Vsel0 sel0 0 PWL(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0 2100n 0 2101n {vdd})
Vsel1 sel1 0 PWL(0 0 500n 0 501n {vdd} 900n {vdd} 901n 0 2500n 0 2501n {vdd})
Vsel2 sel2 0 PWL(0 0 900n 0 901n {vdd} 1300n {vdd} 1301n 0 2900n 0 2901n {vdd})
Vsel3 sel3 0 PWL(0 0 1300n 0 1301n {vdd} 1700n {vdd} 1701n 0 3300n 0 3301n {vdd})

Xdut vx vcmi vrefp vrefn sel0 sel1 sel2 sel3 ph1 ph2 vdd vss dac2

.control
set num_threads=1
set numdgt=12
* The charge tolerance is 0.1 fC instead of the default 10 fC, as in DAC1's
* units bench. Under the default the unit ratio of dac2 at tt read 0.031 %
* instead of 0.0044 %.
option klu method=gear chgtol=1e-16
save v(meter) v(vdd) v(refp_source)
+ v(sel0) v(sel1) v(sel2) v(sel3)
+ v(xdut.bot0) v(xdut.bot1) v(xdut.bot2) v(xdut.bot3)
* Steps of at most 2 ns, because the plates settle over most of each phase
* at the slow corners, and longer steps left several ppm of the full-scale
* charge unsettled in the code charges.
tran 1n 3.8u 0 2n

* Resample on a 1 ns grid, so that every window holds points. The
* meter is flat wherever it is read, because VX is off during PH1.
linearize

* Read the meter at the end of the first PH1 and of every period
let reading = vector(10)
let period = 0
while period < 10
  let start = 195n + 400n * period
  let window = (time ge start) and (time le start + 2n)
  let reading[period] = mean(v(meter) * window) / mean(window)
  let period = period + 1
end

* Charge of every period in fC, 10 pF times the meter's rise
let charge = vector(9)
let period = 0
while period < 9
  let charge[period] = 1e4 * (reading[period + 1] - reading[period])
  let period = period + 1
end

* Charge of every period up to the end of its PH2, before the VX switch opens
let ph2_charge = vector(9)
let period = 0
while period < 9
  let start = 396n + 400n * period
  let window = (time ge start) and (time le start + 2n)
  let ph2_charge[period] = 1e4 * (mean(v(meter) * window) / mean(window) - reading[period])
  let period = period + 1
end

* Units 0 to 3 first, then codes 0 to 4
let unit_charge = charge[0,3]
let code_charge = charge[4,8]
let ph2_unit_charge = ph2_charge[0,3]
let ph2_code_charge = ph2_charge[4,8]

* Worst unit against the mean of the 4
let unit_mean_fc = mean(unit_charge)
let ratio_error_pct = 100 * vecmax(abs(unit_charge / unit_mean_fc - 1))

* Distance of every selected plate from VREFP at the end of PH2
let half = mean(v(vdd)) / 2
let target = mean(v(refp_source))
let plate_error_uv = 0
let period = 0
while period < 9
  let start = 396n + 400n * period
  let window = (time ge start) and (time le start + 2n)
  let unit = 0
  while unit < 4
    let selected = mean(v(sel{$&unit}) * window) / mean(window)
    if selected > half
      let plate = mean(v(xdut.bot{$&unit}) * window) / mean(window)
      let plate_error_uv = max(plate_error_uv, 1e6 * abs(target - plate))
    end
    let unit = unit + 1
  end
  let period = period + 1
end

print unit_mean_fc ratio_error_pct plate_error_uv

* Write both sets of charges for the loop, and the same up to the end of PH2
set charges = $curplot
setplot new
let unit_index = vector(4)
let code_index = vector(5)
let charge = {$charges}.unit_charge
setscale unit_index
wrdata units.txt charge
let charge = {$charges}.code_charge
setscale code_index
wrdata codes.txt charge
let charge = {$charges}.ph2_unit_charge
setscale unit_index
wrdata ph2_units.txt charge
let charge = {$charges}.ph2_code_charge
setscale code_index
wrdata ph2_codes.txt charge
.endc
.end
