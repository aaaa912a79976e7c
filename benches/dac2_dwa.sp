DAC2 driven by the DWA pointer logic in a co-simulation
* The Verilog of rtl/dwa_pointer.v with 4 elements runs in Icarus inside
* ngspice and selects the units of dac2. VX is held at VCMI and read by the
* charge meter of the units bench, once at the end of every period, PH2
* then PH1.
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

* Clocks as in the units bench, 2.5 MHz with the falls in five steps
Vph1 ph1 0 PWL(0 0 10n 0 11n {vdd} 199n {vdd} 199.2n {0.8*vdd}
+ 199.4n {0.6*vdd} 199.6n {0.4*vdd} 199.8n {0.2*vdd} 200n 0 400n 0) r=0
Vph2 ph2 0 PWL(0 0 210n 0 211n {vdd} 399n {vdd} 399.2n {0.8*vdd}
+ 399.4n {0.6*vdd} 399.6n {0.4*vdd} 399.8n {0.2*vdd} 400n 0) r=0

* Reset within the first PH1, and STROBE at 100 ns of every PH1. ivlng passes
* no level at time zero, so RESET_N starts high and falls at 5 ns, which the
* pointer sees as the edge that clears it.
Vreset reset_n 0 PWL(0 {vdd} 5n {vdd} 6n 0 50n 0 51n {vdd})
Vstrobe strobe 0 PULSE(0 {vdd} 100n 1n 1n 49n 400n)

* Codes by period, each set 5 ns after PH1 rises:
* 0, 1 four times, 0, 4, 0, 3, 2, 4, 1, 3, 0, 2, 3
Vcode0 code0 0 PWL(0 0 415n 0 416n {vdd} 2015n {vdd} 2016n 0 3215n 0 3216n {vdd}
+ 3615n {vdd} 3616n 0 4415n 0 4416n {vdd} 5215n {vdd} 5216n 0 6015n 0 6016n {vdd})
Vcode1 code1 0 PWL(0 0 3215n 0 3216n {vdd} 4015n {vdd} 4016n 0 4815n 0 4816n {vdd}
+ 5215n {vdd} 5216n 0 5615n 0 5616n {vdd})
Vcode2 code2 0 PWL(0 0 2415n 0 2416n {vdd} 2815n {vdd} 2816n 0 4015n 0 4016n {vdd}
+ 4415n {vdd} 4416n 0)

* Pointer logic between bridges
Alogic [reset_n strobe code2 code1 code0] [reset_d strobe_d code2_d code1_d code0_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6
Adwa [reset_d strobe_d code2_d code1_d code0_d] [sel3_d sel2_d sel1_d sel0_d] dwa4
.model dwa4 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_pointer_4.vvp"]
Asel [sel0_d sel1_d sel2_d sel3_d] [sel0 sel1 sel2 sel3] to_switches
.model to_switches dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Xdut vx vcmi vrefp vrefn sel0 sel1 sel2 sel3 ph1 ph2 vdd vss dac2

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 wherever an A device is present. Keep 7, so
* that the solver steps as in the units bench, which this bench is compared with.
set xtrtol=7
set numdgt=12
* The charge tolerance is 0.1 fC instead of the default 10 fC, as in the
* units bench, where single unit charges of the drawing with the local gates
* of the top-plate switches moved by up to 13 fC under the default
option klu method=gear chgtol=1e-16
save v(meter) v(vdd) v(code0) v(code1) v(code2)
+ v(sel0) v(sel1) v(sel2) v(sel3)
* Steps of at most 2 ns, as in the units bench
tran 1n 6.6u 0 2n
linearize

* Read the meter at the end of the first PH1 and of every period
let reading = vector(17)
let period = 0
while period < 17
  let start = 195n + 400n * period
  let window = (time ge start) and (time le start + 2n)
  let reading[period] = mean(v(meter) * window) / mean(window)
  let period = period + 1
end

* Charge, code and selection of every period, the last two read late in PH2
let half = mean(v(vdd)) / 2
let charge = 0 * vector(16)
let code = 0 * vector(16)
let unit = 0
while unit < 4
  let taken{$&unit} = 0 * vector(16)
  let unit = unit + 1
end
let period = 0
while period < 16
  let charge[period] = 1e4 * (reading[period + 1] - reading[period])
  let start = 396n + 400n * period
  let window = (time ge start) and (time le start + 2n)
  let bit = 0
  while bit < 3
    let level = mean(v(code{$&bit}) * window) / mean(window)
    let code[period] = code[period] + (level gt half) * 2 ^ bit
    let bit = bit + 1
  end
  let unit = 0
  while unit < 4
    let taken{$&unit}[period] = mean(v(sel{$&unit}) * window) / mean(window) gt half
    let unit = unit + 1
  end
  let period = period + 1
end

* Write one row a period for the post script
set wr_singlescale
set wr_vecnames
set periods = $curplot
setplot new
let period = vector(16)
let code = {$periods}.code
let charge_fc = {$periods}.charge
let sel0 = {$periods}.taken0
let sel1 = {$periods}.taken1
let sel2 = {$periods}.taken2
let sel3 = {$periods}.taken3
setscale period
wrdata dwa.txt code charge_fc sel0 sel1 sel2 sel3
.endc
.end
