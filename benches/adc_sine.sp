rutsar eight conversions of a full-scale sine from power-up

.param tclk=50n lsb={0.8/256}
.param t_ramp=200n t_reset=1u
.param t_first={t_reset + 2.25*tclk}
.param fin={1/(16*8*tclk)} amplitude=0.399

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

* trough at the first sampling edge, crest one conversion after the eighth
bvin vin_source 0 v={0.6 - amplitude*cos(2*pi*fin*(time - t_first))}
rin vin_source VIN 1k

vclk CLK 0 pulse(0 {vddd} {t_reset + tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vrst RST_N 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vddd})
vtrim TRIM 0 0
vtrim_high trim_high 0 {vddd}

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
* trtol 3 in place of the 1 that the d_cosim and bridge instances force, as adc_dc at 20 mhz,
* where a tt run kept its codes with every dac node within 0.29 mv at each compare
set xtrtol=3
save CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 DONE vin_source
+ VDDA VDDD ref1_source ref2_source vdda#branch vddd#branch vref1#branch vref2#branch
tran 0.5n 4.65u 0 5n

let tclk = 50n
let t_first = 1u + 2.25 * tclk
let half_vddd = 0.5 * vecmax(v(DONE))

* each code against the source at its sampling edge
let worst = 0
let index = 0
while index lt 8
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
  let t_sample = t_first + 8 * index * tclk
  meas tran vin_sampled find v(vin_source) at=$&t_sample
  let ideal = (vin_sampled - 0.2) / (0.8 / 256)
  let error = abs(value + 0.5 - ideal)
  echo "conversion $&index: code $&value, input $&ideal lsb"
  if error gt worst
    let worst = error
  end
  let index = index + 1
end
echo "code_error_lsb = $&worst"

* power from every supply, reference and bias pin over the eight conversions
let t_end = t_first + 64 * tclk
let supply_power = -(v(VDDA) * vdda#branch + v(VDDD) * vddd#branch + v(ref1_source) * vref1#branch + v(ref2_source) * vref2#branch)
meas tran power avg supply_power from=$&t_first to=$&t_end
let power_mw = 1000 * power
echo "power_mw = $&power_mw"
.endc
.end
