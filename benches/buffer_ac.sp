buffer loop gain
* the loop is cut at the inverting input pin by tian's double injection. each state has two
* copies of the cell, one for each test, so both tests share one operating point in one ac run

.param vin=0.6 gate_two=0

vdda vdda 0 {vdd}
vssa vssa 0 0
ven en vssa {vdd}
vin inp vssa {vin}

* on, voltage test
ibias_v ibias_v vssa 5u
xdut_v inp inn_v out_v en ibias_v vdda vssa buffer
vprobe_v inn_v out_v dc 0 ac 1
xload_v out_v inp vdda g_two vssa dac_loads

* on, current test
ibias_i ibias_i vssa 5u
xdut_i inp inn_i out_i en ibias_i vdda vssa buffer
vprobe_i inn_i out_i dc 0 ac 0
iprobe_i vssa inn_i dc 0 ac 1
xload_i out_i inp vdda g_two vssa dac_loads

* idle, with its output switches open, voltage and current tests
ibias_idle_v ibias_idle_v vssa 5u
xidle_v inp inn_idle_v out_idle_v vssa ibias_idle_v vdda vssa buffer
vprobe_idle_v inn_idle_v out_idle_v dc 0 ac 1
xload_idle_v out_idle_v inp vssa vssa vssa dac_loads
ibias_idle_i ibias_idle_i vssa 5u
xidle_i inp inn_idle_i out_idle_i vssa ibias_idle_i vdda vssa buffer
vprobe_idle_i inn_idle_i out_idle_i dc 0 ac 0
iprobe_idle_i vssa inn_idle_i dc 0 ac 1
xload_idle_i out_idle_i inp vssa vssa vssa dac_loads

vgate_two g_two vssa {gate_two*vdd}

* on and idle cells for the input capacitance that the loop does not bootstrap
ibias_on ibias_on vssa 5u
vin_on inp_on vssa dc {vin} ac 1
xon inp_on out_on out_on en ibias_on vdda vssa buffer
ibias_idle ibias_idle vssa 5u
vin_idle inp_idle vssa dc {vin} ac 1
xidle inp_idle out_idle out_idle vssa ibias_idle vdda vssa buffer

* one dac node, and a second with the cth3 plate, each held near the input while open
.subckt dac_loads out hold g_one g_two vssa
xsw_one out g_one node_one vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc_one node_one vssa cap_cmim w=25.8u l=25.8u m=1
cwire_one node_one vssa 100f
rhold_one node_one hold 1e9
xsw_two out g_two node_two vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc_two node_two vssa cap_cmim w=25.8u l=25.8u m=1
xc_plate node_two vssa cap_cmim w=18.2u l=18.2u m=1
cwire_two node_two vssa 100f
rhold_two node_two hold 1e9
.ends

.control
set num_threads=1

let pm_worst = 360
let fc_worst = 0
let fp_worst = 0
let idle_pm_worst = 360
let idle_fc_worst = 0
foreach two 0 1
  foreach level 0.2 0.6 1.0
    alterparam gate_two = $two
    alterparam vin = $level
    reset
    ac dec 40 100 3g

    * middlebrook's combination of the voltage and current return ratios, on and idle
    let return_v = -v(out_v)/v(inn_v)
    let return_i = i(vprobe_i)/(1 - i(vprobe_i))
    let loop = (return_v*return_i - 1)/(return_v + return_i + 2)
    let return_v = -v(out_idle_v)/v(inn_idle_v)
    let return_i = i(vprobe_idle_i)/(1 - i(vprobe_idle_i))
    let idle_loop = (return_v*return_i - 1)/(return_v + return_i + 2)
    let mag = db(loop)
    let ph = 180/pi*cph(loop)
    let idle_mag = db(idle_loop)
    let idle_ph = 180/pi*cph(idle_loop)

    * a failed meas keeps its sentinel, which fails the row
    let fc = -1
    let phc = -360
    let f135 = -1
    meas ac fc when mag=0 fall=1
    meas ac phc find ph when mag=0 fall=1
    meas ac f135 when ph=-135 fall=1
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    let f135_mhz = f135/1e6
    if (fc lt 0) | (f135 lt 0)
      let pm = -180
    end
    let idle_fc = -1
    let idle_phc = -360
    meas ac idle_fc when idle_mag=0 fall=1
    meas ac idle_phc find idle_ph when idle_mag=0 fall=1
    let idle_pm = 180 + idle_phc
    let idle_fc_mhz = idle_fc/1e6
    if idle_fc lt 0
      let idle_pm = -180
    end
    echo "case gate_two=$two vin=$level pm=$&pm crossover=$&fc_mhz f135=$&f135_mhz idle_pm=$&idle_pm idle_crossover=$&idle_fc_mhz"
    if pm < pm_worst
      let pm_worst = pm
      let fc_worst = fc_mhz
      let fp_worst = f135_mhz
    end
    if idle_pm < idle_pm_worst
      let idle_pm_worst = idle_pm
      let idle_fc_worst = idle_fc_mhz
    end
    destroy all
  end
end
echo "phase_margin_deg = $&pm_worst"
echo "crossover_mhz = $&fc_worst"
echo "phase_135_mhz = $&fp_worst"
echo "idle_phase_margin_deg = $&idle_pm_worst"
echo "idle_crossover_mhz = $&idle_fc_worst"

* input capacitance at 1 mhz, on and idle
alterparam gate_two = 0
alterparam vin = 0.6
reset
ac lin 1 1e6 1e6
let cap_on = 1e15*abs(imag(i(vin_on)))/(2*pi*1e6)
let cap_idle = 1e15*abs(imag(i(vin_idle)))/(2*pi*1e6)
echo "input_cap_on_ff = $&cap_on"
echo "input_cap_idle_ff = $&cap_idle"
.endc
.end
