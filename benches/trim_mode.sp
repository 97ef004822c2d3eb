rutsar trim mode on transistors

* in trim mode every comparator compares vin_hold with itself, so its decisions follow the sign
* of its trimmed offset. With nominal devices the decision flips at code 32 (the comparator alone
* reads -0.013 mV there and about 0.2 mV a code at tt), so the words sit two codes below that
* point for ten clocks, then two codes above it, about 0.4 mV either side of balance.
.param tclk=50n
.param t_ramp=200n t_reset=1u
.param t_word={t_reset + 10*tclk}
.param code_low=30 code_high=34

vdda VDDA 0 pwl(0 0 {t_ramp} {vdd})
vddd VDDD 0 pwl(0 0 {t_ramp} {vddd})
vssa VSSA 0 0
vssd VSSD 0 0
vref1 ref1_source 0 pwl(0 0 {t_ramp} 1.0)
rref1 ref1_source VREF1 0.1
cref1 VREF1 0 100n
vref2 ref2_source 0 pwl(0 0 {t_ramp} 0.2)
rref2 ref2_source VREF2 0.1
cref2 VREF2 0 100n
ibias VDDA IBIAS pwl(0 0 {t_ramp} 10u)

vin vin_source 0 0.6
rin vin_source VIN 1k

vclk CLK 0 pulse(0 {vddd} {t_reset + tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrst RST_N 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})
vtrim TRIM 0 pwl(0 0 {t_ramp} {vddd})

* trim word bits, the same word on all three comparators
.param b5_low={floor(code_low/32) - 2*floor(code_low/64)} b5_high={floor(code_high/32) - 2*floor(code_high/64)}
.param b4_low={floor(code_low/16) - 2*floor(code_low/32)} b4_high={floor(code_high/16) - 2*floor(code_high/32)}
.param b3_low={floor(code_low/8) - 2*floor(code_low/16)} b3_high={floor(code_high/8) - 2*floor(code_high/16)}
.param b2_low={floor(code_low/4) - 2*floor(code_low/8)} b2_high={floor(code_high/4) - 2*floor(code_high/8)}
.param b1_low={floor(code_low/2) - 2*floor(code_low/4)} b1_high={floor(code_high/2) - 2*floor(code_high/4)}
.param b0_low={code_low - 2*floor(code_low/2)} b0_high={code_high - 2*floor(code_high/2)}
vw5 w5 0 pwl(0 0 {t_ramp} {b5_low*vddd} {t_word} {b5_low*vddd} {t_word + 1n} {b5_high*vddd})
vw4 w4 0 pwl(0 0 {t_ramp} {b4_low*vddd} {t_word} {b4_low*vddd} {t_word + 1n} {b4_high*vddd})
vw3 w3 0 pwl(0 0 {t_ramp} {b3_low*vddd} {t_word} {b3_low*vddd} {t_word + 1n} {b3_high*vddd})
vw2 w2 0 pwl(0 0 {t_ramp} {b2_low*vddd} {t_word} {b2_low*vddd} {t_word + 1n} {b2_high*vddd})
vw1 w1 0 pwl(0 0 {t_ramp} {b1_low*vddd} {t_word} {b1_low*vddd} {t_word + 1n} {b1_high*vddd})
vw0 w0 0 pwl(0 0 {t_ramp} {b0_low*vddd} {t_word} {b0_low*vddd} {t_word + 1n} {b0_high*vddd})

* keep reltol at 1e-4, because at 1e-3 the latch nodes near 3.3 V may err by a few mV, which
* is more than 0.4 mV of offset brings them apart, and decisions near balance then alternated;
* sparse KLU stays, since no .noise runs here
.option klu reltol=1e-4

* vbot1, vtop2, vbot2, the cth3 plates and end_in float in trim mode, and a tt run stopped on
* a too-small timestep near 2 us; rshunt gives those nodes a path to ground
.option rshunt=1e12

.model ctrl_rtl d_cosim simulation="$ROOT/build/ctrl/ctrl_cosim.so" delay=10p

xadc VIN VREF1 VREF2 IBIAS CLK RST_N TRIM
+ w5 w4 w3 w2 w1 w0 w5 w4 w3 w2 w1 w0 w5 w4 w3 w2 w1 w0
+ CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE
+ VDDA VSSA VDDD VSSD rutsar

.control
set num_threads=1
save CODE_2 CODE_1 CODE_0 DONE
tran 0.5n 2.05u 0 5n

let tclk = 50n
let t_word = 1u + 10 * tclk
let half_vddd = 0.5 * vecmax(v(DONE))

* share of ones for each comparator (th1, mid, th2) below and above the flip point
let low_word = vector(3) * 0
let high_word = vector(3) * 0
let count_low = 0
let count_high = 0
let pulse = 3
while pulse lt 18
  meas tran t_done when v(DONE)=half_vddd rise=$&pulse
  let t_read = t_done + 5n
  meas tran d0 find v(CODE_0) at=$&t_read
  meas tran d1 find v(CODE_1) at=$&t_read
  meas tran d2 find v(CODE_2) at=$&t_read
  let decisions = vector(3)
  let decisions[0] = d0 gt half_vddd
  let decisions[1] = d1 gt half_vddd
  let decisions[2] = d2 gt half_vddd
  if t_done lt t_word
    let low_word = low_word + decisions
    let count_low = count_low + 1
  end
  if t_done gt t_word + 2 * tclk
    let high_word = high_word + decisions
    let count_high = count_high + 1
  end
  let pulse = pulse + 1
end
let span = abs(high_word / count_high - low_word / count_low)
let span_min = vecmin(span)
echo "ones below the flip point: $&low_word of $&count_low, above it: $&high_word of $&count_high"
echo "trim_span = $&span_min"
.endc
.end
