comparator start-up: decisions next to each settled flip point after a supply ramp
* Four comparators at 0.2 V on two bias blocks fed as IBIAS is, with trim words 0 and 63. A
* comparator's trim shift is (word - 32) unit sinks on the gate vtn, so these two words bound the
* error that a slow vtn leaves at every word. At tt by hand the settled shift of word 0 was
* 6.67 / 6.48 / 6.42 mV at 0.2 / 0.6 / 1.0 V, and the three levels gave the same wait to one clock,
* so the bench keeps 0.2 V, where the shift is largest.
* Phase 1 holds supplies and IBIAS at their levels from time zero and bisects each flip point
* from that operating point, one step a clock. Phase 2 ramps VDDA, VDDD and IBIAS from zero in
* t_ramp, with inp - inn held delta above (bank 1) or below (bank 2) each flip point. wait_us is
* the time from the end of the ramp to the first clock after the last wrong decision.
* delta is 0.2 mV: the comparator's budget after trim is 0.75 mV (README, error budget) and the
* worst trimmed residual of comparator_trim is 0.525 mV, which leaves 0.225 mV.
* The ramp is 100 ns: at tt by hand, ramps of 200 ns and 1 us gave waits of 3.355 and 2.955 us
* from their ends against 3.405 us.
.param t_ramp=100n tclk=50n delta=0.2m window=16m
* powered=1 holds supplies, bias and trim bits at their levels from time zero (phase 1)
.param powered=0
* the clock starts 5 ns after the ramp, or 5 ns after time zero in phase 1
.param t_first={(1 - powered)*t_ramp + 5n}
.csparam t_ramp={t_ramp}
.csparam tclk={tclk}
.csparam delta={delta}
.csparam window={window}

vdda vdda 0 pwl(0 {powered*vdd} {t_ramp} {vdd})
vddd vddd 0 pwl(0 {powered*vddd} {t_ramp} {vddd})
vclk clk 0 pulse(0 {vdd} {t_first} 0.7n 0.7n {tclk/2 - 0.7n} {tclk})

* trim bits of word 0 and of word 63
vword0 word0 0 dc 0
vword63 word63 0 pwl(0 {powered*vddd} {t_ramp} {vddd})

* inn at 0.2 V through 1 kohm, inp through 1 kohm from a source that the control script sets
vlevel level 0 dc 0.2

.subckt tile inp_source level clk word ib vdda vddd
rinp inp_source inp 1k
rinn level inn 1k
xcmp inp inn clk word word word word word word dec ib vdda vddd 0 comparator
* the controller's input
cload dec 0 5f
.ends

* a bias block as rutsar.spice has it, its buffer outputs each loaded by a diode as the buffer's
* bias input (XMPB) and its third comparator output by one as the comparator's (XMB)
.subckt bank ibias clk p0 p63 level word0 word63 vdda vddd
xbias ibias ib_th1 ib_th2 ib_mid ib_end ib0 ib63 ib_spare vdda 0 bias
xload1 ib_th1 ib_th1 vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
xload2 ib_th2 ib_th2 vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
xload3 ib_mid ib_mid vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
xload4 ib_end ib_end vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
xload5 ib_spare ib_spare vdda vdda sg13_hv_pmos w=16u l=8u ng=2 m=1
xt0 p0 level clk word0 ib0 vdda vddd tile
xt63 p63 level clk word63 ib63 vdda vddd tile
.ends

ibias1 vdda ibias1 pwl(0 {powered*10u} {t_ramp} 10u)
ibias2 vdda ibias2 pwl(0 {powered*10u} {t_ramp} 10u)

* inp sources: bank, then word
vd10 p10 0 dc 0.2
vd163 p163 0 dc 0.2
vd20 p20 0 dc 0.2
vd263 p263 0 dc 0.2

xb1 ibias1 clk p10 p163 level word0 word63 vdda vddd bank
xb2 ibias2 clk p20 p263 level word0 word63 vdda vddd bank

* sparse KLU, since no .noise runs here
.options klu reltol=1e-4 method=gear

.control
set num_threads=1
setplot const
set units = ( xb1.xt0 xb1.xt63 xb2.xt0 xb2.xt63 )
set sources = ( vd10 vd163 vd20 vd263 )
* +1 where inp sits delta above the flip point, -1 below
let signs = vector(4)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1

* phase 1: from the operating point at full supplies, one bisection step a clock. Each clock's
* decision is read 1 ns before its reset, and the next step moves inp then.
alterparam powered=1
reset
save v(vddd) v(xb1.xt0.dec) v(xb1.xt63.dec) v(xb2.xt0.dec) v(xb2.xt63.dec) v(xb1.xt0.xcmp.vtn)
let lows = -window + 0 * vector(4)
let highs = window + 0 * vector(4)
let steps = 14
let step = 0
while step lt steps
  let middles = (lows + highs) / 2
  let index = 0
  foreach source $sources
    let value = 0.2 + middles[index]
    alter $source dc = $&value
    let index = index + 1
  end
  let t_read = 5n + step * tclk + 24n
  if step eq 0
    stop when time > $&t_read
    tran 1n 1u 0 1n
    set phase1 = $curplot
  else
    setplot $phase1
    delete all
    stop when time > $&t_read
    resume
  end
  setplot $phase1
  let last = length(time) - 1
  let half = vecmax(v(vddd)) / 2
  let levels = vector(4)
  let index = 0
  foreach unit $units
    let levels[index] = v({$unit}.dec)[last]
    let index = index + 1
  end
  let vtn_start = v(xb1.xt0.xcmp.vtn)[0]
  let t_last = time[last]
  setplot const
  let levels = {$phase1}.levels
  let half = {$phase1}.half
  let vtn_settled = {$phase1}.vtn_start
  let t_last = {$phase1}.t_last
  if (t_last lt t_read) | (t_last gt t_read + 1n)
    echo "error: phase 1 stopped at $&t_last s, not after $&t_read s"
    quit 1
  end
  let index = 0
  foreach unit $units
    let level = levels[index]
    if (level gt 0.6 * half) & (level lt 1.4 * half)
      echo "error: phase 1, $unit: dec at $&level V is no logic level"
      quit 1
    end
    if level gt half
      let highs[index] = middles[index]
    else
      let lows[index] = middles[index]
    end
    let index = index + 1
  end
  let step = step + 1
end
destroy $phase1
let flips = (lows + highs) / 2
print flips vtn_settled
let outside = (vecmin(lows) le -window) + (vecmax(highs) ge window)
if outside ne 0
  echo "error: a flip point lies outside the window"
  quit 1
end

* phase 2: supplies, bias and trim bits ramp from zero, each inp delta from its flip point
* at zero supplies dec has no path to a supply, and at ss_cold this operating point came from
* ngspice's transient fallback (.ci/run of 569ae03); phase 1's converged by gmin stepping at
* every corner
alterparam powered=0
reset
save v(vddd) v(clk) v(xb1.xt0.dec) v(xb1.xt63.dec) v(xb2.xt0.dec) v(xb2.xt63.dec) v(xb1.xt0.xcmp.vtn)
let index = 0
foreach source $sources
  let value = 0.2 + flips[index] + signs[index] * delta
  alter $source dc = $&value
  let index = index + 1
end
* the row allows 5 us, and a wrong decision in the last microsecond of the run voids it
let t_end = t_ramp + 6u
tran 1n $&t_end 0 1n

* one decision a clock, read 1 ns before each reset
let half = vecmax(v(vddd)) / 2
let t_clock = t_ramp + 5n
let clocks = floor((t_end - t_clock - 25n) / tclk) + 1
let last_wrong = -1 + 0 * vector(4)
let clock = 0
while clock lt clocks
  let t_read = t_clock + clock * tclk + 24n
  * the last time point before t_read
  let point = floor(mean(time lt t_read) * length(time) + 0.5) - 1
  let index = 0
  foreach unit $units
    let level = v({$unit}.dec)[point]
    * a level between the logic levels counts as wrong
    let right = (level gt 1.4 * half) * (signs[index] gt 0) + (level lt 0.6 * half) * (signs[index] lt 0)
    if right eq 0
      let last_wrong[index] = clock
    end
    let index = index + 1
  end
  let clock = clock + 1
end
let index = 0
foreach unit $units
  let clock = last_wrong[index]
  echo "$unit: last wrong decision at clock $&clock"
  let index = index + 1
end
let worst = vecmax(last_wrong)
if worst gt clocks - 21
  echo "error: a wrong decision in the last microsecond of the run"
  quit 1
end
let t_right = t_clock + (worst + 1) * tclk
let wait_us = (t_right - t_ramp) * 1e6

* the trim reference against its settled value
let vtn_end = v(xb1.xt0.xcmp.vtn)[length(time) - 1]
if abs(vtn_end - vtn_settled) gt 1m
  echo "error: vtn ends $&vtn_end V against $&vtn_settled V settled"
  quit 1
end
let vtn_at_wait = -1
meas tran vtn_at_wait find v(xb1.xt0.xcmp.vtn) at=$&t_right
let vtn_excess_mv = (vtn_at_wait - vtn_settled) * 1e3
let vtn_peak_v = vecmax(v(xb1.xt0.xcmp.vtn))
let vtn_settled_v = vtn_settled
let flip_word0_mv = flips[0] * 1e3
let flip_word63_mv = flips[1] * 1e3
print wait_us vtn_excess_mv vtn_peak_v vtn_settled_v flip_word0_mv flip_word63_mv
.endc
.end
