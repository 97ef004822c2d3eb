rutsar two dc conversions from power-up

.param dc_group=1 fclk_mhz=20
.param tclk={1u/fclk_mhz}
.csparam tclk={tclk}
.param lsb={0.8/256}

* mid-code inputs, 1.5 lsb from the nearest decision levels of steps 1 to 3
.param n_a={dc_group==1 ? 1 : dc_group==2 ? 17 : dc_group==3 ? 62 : dc_group==4 ? 110 :
+           dc_group==5 ? 126 : dc_group==6 ? 162 : dc_group==7 ? 193 : 241}
.param n_b={dc_group==1 ? 14 : dc_group==2 ? 45 : dc_group==3 ? 65 : dc_group==4 ? 113 :
+           dc_group==5 ? 129 : dc_group==6 ? 190 : dc_group==7 ? 238 : 254}
.param vin_a={0.2 + (n_a + 0.5) * lsb}
.param vin_b={0.2 + (n_b + 0.5) * lsb}

* supplies ramp from zero, reset is released once they are up
.param t_ramp=200n t_reset=1u
.csparam t_reset={t_reset}
vdda VDDA 0 pwl(0 0 {t_ramp} {vdd})
vddd VDDD 0 pwl(0 0 {t_ramp} {vddd})
vssa VSSA 0 0
vssd VSSD 0 0

* references with their board capacitors
vref1 ref1_source 0 pwl(0 0 {t_ramp} 1.0)
rref1 ref1_source VREF1 0.1
cref1 VREF1 0 100n
vref2 ref2_source 0 pwl(0 0 {t_ramp} 0.2)
rref2 ref2_source VREF2 0.1
cref2 VREF2 0 100n
ibias VDDA IBIAS pwl(0 0 {t_ramp} 10u)

* input through the 1 kohm source, stepped once the first sample is taken
vin vin_source 0 pwl(0 {vin_a} {t_reset + 3.5*tclk} {vin_a} {t_reset + 3.5*tclk + 2n} {vin_b})
rin vin_source VIN 1k

* controller pins at vddd with 0.5 ns edges
vclk CLK 0 pulse(0 {vddd} {t_reset + tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrst RST_N 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})
vtrim TRIM 0 0
vtrim_high trim_high 0 {vddd}

* ideal codes, read back in the control section
vcode_a ideal_a 0 {n_a}
vcode_b ideal_b 0 {n_b}

* the controller's rtl, built by 'make cosim'
* sparse KLU and reltol 1e-3 halve the run time; against reltol 1e-4 a tt conversion run gave
* the same codes with every dac node within 0.5 mV (no .noise runs here)
.option klu reltol=1e-3

.model ctrl_rtl d_cosim simulation="$ROOT/build/ctrl/ctrl_cosim.so" delay=10p

xadc VIN VREF1 VREF2 IBIAS CLK RST_N TRIM
+ trim_high 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high 0 0 0 0 0
+ CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE
+ VDDA VSSA VDDD VSSD rutsar

.control
set num_threads=1
* the d_cosim and bridge instances make ngspice cut trtol from 7 to 1 for the whole circuit.
* at 20 mhz, 3 gave a tt run (dc_group 6) the same codes with every dac node within 0.29 mv of
* trtol 1 at each compare, in a fifth less time; at 40 mhz it moved top1 by 1.0 mv and a code
* by one, so those runs keep 1 (hand runs of this deck, 2026-12-26)
if tclk gt 40n
  set xtrtol=3
end
save CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE ideal_a ideal_b
* the second done pulse rises 17.26 clocks after the reset at every corner and rate, and its
* code is read 5 ns later
let t_stop = t_reset + 17.5 * tclk + 5n
tran 0.5n $&t_stop 0 5n

* the first two done pulses carry the two codes
let half_vddd = 0.5 * vecmax(v(DONE))
let codes = vector(2)
let index = 0
while index lt 2
  let pulse = index + 1
  let t_done = -1
  meas tran t_done when v(DONE)=half_vddd rise=$&pulse
  if t_done lt 0
    echo "error: done pulse $&pulse missing"
    quit 1
  end
  let t_read = t_done + 5n
  let value = 0
  let bit = 7
  while bit ge 0
    meas tran level find v(CODE_$&bit) at=$&t_read
    let value = 2 * value + (level gt half_vddd)
    let bit = bit - 1
  end
  let codes[index] = value
  let index = index + 1
end
meas tran ideal_code_a find v(ideal_a) at=1n
meas tran ideal_code_b find v(ideal_b) at=1n
let errors = vector(2)
let errors[0] = abs(codes[0] - ideal_code_a)
let errors[1] = abs(codes[1] - ideal_code_b)
let error = vecmax(errors)
let code_a = codes[0]
let code_b = codes[1]
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "code_error_lsb = $&error"
.endc
.end
