DAC1 capacitor array, unit charges with ideal bottom-plate drivers
* VTOP is held at VCMI by an ideal source, as by an ideal integrator. Each
* unit's charge for a step from VREFN to VREFP is its capacitance to VTOP,
* read from a low-frequency AC run with that unit's driver alone at 1 V. A
* transient integral of the current spike scattered by 0.1 % from one solver
* setting to another, which is too coarse for this array's few fF of spread.
.param vrefp=1.3 vrefn=0.3 vcmi=0.4
Vtop vtop 0 {vcmi}
Vss vss 0 0
Vb0 b0 0 {vrefn} ac 0
Vb1 b1 0 {vrefn} ac 0
Vb2 b2 0 {vrefn} ac 0
Vb3 b3 0 {vrefn} ac 0
Vb4 b4 0 {vrefn} ac 0
Vb5 b5 0 {vrefn} ac 0
Vb6 b6 0 {vrefn} ac 0
Vb7 b7 0 {vrefn} ac 0
Vb8 b8 0 {vrefn} ac 0
Vb9 b9 0 {vrefn} ac 0
Vb10 b10 0 {vrefn} ac 0
Vb11 b11 0 {vrefn} ac 0
Xdut vtop b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 vss dac1_array

.control
* Drive one unit at a time, 1 V for VREFP - VREFN
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11
  alter vb$unit ac = 1
  ac lin 1 1k 1k
  let q = 1e15 * imag(i(vtop)) / (2 * pi * 1e3)
  alter vb$unit ac = 0
end

* Charge of each unit, in fC
let q0 = ac1.q
let q1 = ac2.q
let q2 = ac3.q
let q3 = ac4.q
let q4 = ac5.q
let q5 = ac6.q
let q6 = ac7.q
let q7 = ac8.q
let q8 = ac9.q
let q9 = ac10.q
let q10 = ac11.q
let q11 = ac12.q
let charge = vector(12)
let charge[0] = q0
let charge[1] = q1
let charge[2] = q2
let charge[3] = q3
let charge[4] = q4
let charge[5] = q5
let charge[6] = q6
let charge[7] = q7
let charge[8] = q8
let charge[9] = q9
let charge[10] = q10
let charge[11] = q11

* Worst ratio error
let mean_fc = mean(charge)
let ratio_error_pct = 100 * vecmax(abs(charge / mean_fc - 1))
print q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
print mean_fc
print ratio_error_pct
.endc
.end
