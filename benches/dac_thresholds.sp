rutsar reference dac thresholds through every code

* four conversions at 20 mhz on code paths that recycle every code at steps 1 to 3
.param t_ramp=200n t_reset=1u
.param tclk=50n
.param first={t_reset + 2.25*tclk}
.csparam tclk={tclk}
.csparam first={first}

.include "$ROOT/benches/reference_path.inc"

vclk CLK 0 pulse(0 {vddd} {t_reset + tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})

* forced decisions
* paths a to d have step codes 3 0 2 0, 1 3 0 0, 0 2 3 0 and 2 1 1 0, so every code is
* recycled at steps 1 to 3 and buf_end joins each holder at steps 2 and 3. the th1 and th2
* levels follow the swap flag, which keeps each word a clean thermometer code
* decision k of conversion n is set 0.1 clock into its compare half
.func on(n, k) {first + 8*n*tclk + (2*k - 1.4)*tclk}
.func off(n, k) {on(n, k + 1) - 0.1n}
vdec_th1 dec_th1 0 pwl(0 0 {on(0,1) - 0.1n} 0
+ {on(0,1)} {vddd} {off(0,1)} {vddd} {on(0,2)} 0 {off(0,2)} 0 {on(0,3)} 0 {off(0,3)} 0 {on(0,4)} 0 {off(0,4)} 0
+ {on(1,1)} 0 {off(1,1)} 0 {on(1,2)} {vddd} {off(1,2)} {vddd} {on(1,3)} 0 {off(1,3)} 0 {on(1,4)} 0 {off(1,4)} 0
+ {on(2,1)} 0 {off(2,1)} 0 {on(2,2)} 0 {off(2,2)} 0 {on(2,3)} {vddd} {off(2,3)} {vddd} {on(2,4)} 0 {off(2,4)} 0
+ {on(3,1)} 0 {off(3,1)} 0 {on(3,2)} 0 {off(3,2)} 0 {on(3,3)} 0 {off(3,3)} 0 {on(3,4)} 0 {off(3,4)} 0
+ )
vdec_mid dec_mid 0 pwl(0 0 {on(0,1) - 0.1n} 0
+ {on(0,1)} {vddd} {off(0,1)} {vddd} {on(0,2)} 0 {off(0,2)} 0 {on(0,3)} {vddd} {off(0,3)} {vddd} {on(0,4)} 0 {off(0,4)} 0
+ {on(1,1)} 0 {off(1,1)} 0 {on(1,2)} {vddd} {off(1,2)} {vddd} {on(1,3)} 0 {off(1,3)} 0 {on(1,4)} 0 {off(1,4)} 0
+ {on(2,1)} 0 {off(2,1)} 0 {on(2,2)} {vddd} {off(2,2)} {vddd} {on(2,3)} {vddd} {off(2,3)} {vddd} {on(2,4)} 0 {off(2,4)} 0
+ {on(3,1)} {vddd} {off(3,1)} {vddd} {on(3,2)} 0 {off(3,2)} 0 {on(3,3)} 0 {off(3,3)} 0 {on(3,4)} 0 {off(3,4)} 0
+ )
vdec_th2 dec_th2 0 pwl(0 0 {on(0,1) - 0.1n} 0
+ {on(0,1)} {vddd} {off(0,1)} {vddd} {on(0,2)} 0 {off(0,2)} 0 {on(0,3)} 0 {off(0,3)} 0 {on(0,4)} 0 {off(0,4)} 0
+ {on(1,1)} {vddd} {off(1,1)} {vddd} {on(1,2)} {vddd} {off(1,2)} {vddd} {on(1,3)} 0 {off(1,3)} 0 {on(1,4)} 0 {off(1,4)} 0
+ {on(2,1)} 0 {off(2,1)} 0 {on(2,2)} 0 {off(2,2)} 0 {on(2,3)} {vddd} {off(2,3)} {vddd} {on(2,4)} 0 {off(2,4)} 0
+ {on(3,1)} 0 {off(3,1)} 0 {on(3,2)} {vddd} {off(3,2)} {vddd} {on(3,3)} {vddd} {off(3,3)} {vddd} {on(3,4)} 0 {off(3,4)} 0
+ )

.model ctrl_rtl d_cosim simulation="$ROOT/build/ctrl/ctrl_cosim.so" delay=10p

.control
set num_threads=1
save top1 bot1 top2 bot2 th1 th2 VREF1 VREF2 done code7 code6 code5 code4 code3 code2 code1 code0
+ d_rst d_c3_share d_mid_short d_cmp_clk d_pa_top1 d_pa_ref d_c3_short d_es_rest d_es_bot2 d_t1_bot1
* the last code is read 0.9 clock before the stop
let t_stop = first + 32 * tclk
tran 0.5n $&t_stop 0 5n

* step codes of paths a to d, steps 1 to 4
compose paths values 3 0 2 0 1 3 0 0 0 2 3 0 2 1 1 0

let starts = 0 * vector(4)
let conversion = 0
while conversion lt 4
  let starts[conversion] = first + 8 * conversion * tclk
  let conversion = conversion + 1
end

* codes read back at each done
let half_vddd = 0.5 * vecmax(v(done))
let conversion = 0
while conversion lt 4
  let pulse = conversion + 1
  let t_done = -1
  meas tran t_done when v(done)=half_vddd rise=$&pulse
  if t_done lt 0
    echo "error: done pulse $&pulse missing"
    quit 1
  end
  let t_read = t_done + 5n
  let value = 0
  let bit = 7
  while bit ge 0
    let level = -1
    meas tran level find v(code$&bit) at=$&t_read
    let value = 2 * value + (level gt half_vddd)
    let bit = bit - 1
  end
  let base = 4 * conversion
  let intended = 64 * paths[base] + 16 * paths[base + 1] + 4 * paths[base + 2] + paths[base + 3]
  if value ne intended
    echo "error: conversion $&conversion gave code $&value instead of $&intended"
    quit 1
  end
  let conversion = conversion + 1
end

* walk every step of every conversion
* a failed read keeps its sentinel, 1 kV apart from the other read of its pair
let copy_end_worst = 0
let source_worst = 0
let join_worst = 0
let threshold_worst = 0
let counts = 0 * vector(4)
set copy_end_where = none
set source_where = none
set join_where = none
set threshold_where = none
let conversion = 0
while conversion lt 4
  let base = 4 * conversion
  let t_start = starts[conversion]
  let low = 0
  let high = 1
  let swap = 0
  let step = 1
  while step le 4
    let code = paths[base + step - 1]
    let t_share = t_start + (2 * step - 2) * tclk
    let t_recycle = t_share + tclk
    let t_copy_end = t_recycle + tclk

    * thresholds at the end of compare
    let t_compare = t_recycle - 1n
    let ref1 = 1e3
    meas tran ref1 find v(VREF1) at=$&t_compare
    let ref2 = -1e3
    meas tran ref2 find v(VREF2) at=$&t_compare
    let span = ref1 - ref2
    let ideal = vector(3)
    let ideal[0] = ref2 + span * (3 * high + low) / 4
    let ideal[1] = ref2 + span * (high + 3 * low) / 4
    let ideal[2] = ref2 + span * (high + low) / 2
    let index = 0
    foreach node th1 th2 top1
      let level = 1e3
      meas tran level find v($node) at=$&t_compare
      let target = ideal[index]
      if (swap eq 1) & (index lt 2)
        let target = ideal[1 - index]
      end
      let error = abs(level - target) / 3.125m
      let counts[3] = counts[3] + 1
      if error gt threshold_worst
        let threshold_worst = error
        set threshold_where = "$node, conversion $&conversion, step $&step"
      end
      let index = index + 1
    end

    if step lt 4
      * nodes a buffer or a pin drives in this recycle (top1 bot1 top2 bot2 th1 th2)
      let driven = 0 * vector(6)
      if (code eq 3) | (code eq 0)
        let driven[0] = 1
      end
      let driven[1] = 1
      if code ne 3
        let driven[2] = 1
      end
      if code ne 0
        let driven[3] = 1
      end
      if swap eq 0
        let driven[4] = code le 1
        let driven[5] = code ge 2
      else
        let driven[4] = code ge 2
        let driven[5] = code le 1
      end

      let index = 0
      foreach node top1 bot1 top2 bot2 th1 th2
        let holder = (index eq 2) | (index eq 3)
        set where = "$node, conversion $&conversion, step $&step, code $&code"
        if driven[index] eq 1

          * copy end. the holders are never in share and are read late in the share half.
          * the other nodes are read 0.2 ns before their share switch gate reaches 0.1 V,
          * which leaves out the buffer going to sleep
          let t_before = t_copy_end - 1n
          if holder eq 1
            let t_after = t_copy_end + tclk / 2 - 1n
          else
            set gate = d_mid_short
            if index ge 4
              set gate = d_c3_share
            end
            let t_make = -1
            meas tran t_make when v($gate)=0.1 rise=1 from=$&t_copy_end
            let t_after = t_make - 0.2n
          end
          let before = 1e3
          meas tran before find v($node) at=$&t_before
          let after = -1e3
          meas tran after find v($node) at=$&t_after
          let difference = abs(after - before)
          let counts[0] = counts[0] + 1
          if difference gt copy_end_worst
            let copy_end_worst = difference
            set copy_end_where = "$where"
          end
        else

          * sources, and buf_end's holder from step 2 on
          if (step gt 1) | (holder eq 0)
            let t_before = t_recycle - 1n
            let t_after = t_copy_end - 1n
            let before = 1e3
            meas tran before find v($node) at=$&t_before
            let after = -1e3
            meas tran after find v($node) at=$&t_after
            let difference = abs(after - before)
            let counts[1] = counts[1] + 1
            if difference gt source_worst
              let source_worst = difference
              set source_where = "$where"
            end
            if holder eq 1
              let counts[2] = counts[2] + 1
              if difference gt join_worst
                let join_worst = difference
                set join_where = "$where"
              end
            end
          end
        end
        let index = index + 1
      end
    end

    * next interval
    let quarter = (high - low) / 4
    let high = low + (code + 1) * quarter
    let low = low + code * quarter
    if (code eq 3) | (code eq 0)
      let swap = 1 - swap
    end
    let step = step + 1
  end
  let conversion = conversion + 1
end

* a figure with nothing behind it must not pass
let figures = vector(4)
let figures[0] = 1000 * copy_end_worst
let figures[1] = 1000 * source_worst
let figures[2] = 1000 * join_worst
let figures[3] = threshold_worst
let index = 0
while index lt 4
  if counts[index] eq 0
    let figures[index] = 1e6
  end
  let index = index + 1
end
let copy_end_mv = figures[0]
let source_shift_mv = figures[1]
let join_mv = figures[2]
let threshold_error_lsb = figures[3]
echo "copy_end_mv = $&copy_end_mv"
echo "source_shift_mv = $&source_shift_mv"
echo "join_mv = $&join_mv"
echo "threshold_error_lsb = $&threshold_error_lsb"
echo "worst copy end: $copy_end_where"
echo "worst source shift: $source_where"
echo "worst join: $join_where"
echo "worst threshold: $threshold_where"

* quarter points at the end of the step-1 share, first conversion after power-up and the next
let conversion = 0
while conversion lt 2
  let t_share = starts[conversion] + tclk / 2 - 1n
  let quarter_top = 1e3
  meas tran quarter_top find v(top2) at=$&t_share
  let quarter_bot = -1e3
  meas tran quarter_bot find v(bot2) at=$&t_share
  let quarter_th1 = 1e3
  meas tran quarter_th1 find v(th1) at=$&t_share
  let quarter_th2 = 1e3
  meas tran quarter_th2 find v(th2) at=$&t_share
  let quarter_mid = 1e3
  meas tran quarter_mid find v(top1) at=$&t_share
  let quarter = vector(3)
  let quarter[0] = abs(quarter_th1 - (3 * quarter_top + quarter_bot) / 4)
  let quarter[1] = abs(quarter_th2 - (quarter_top + 3 * quarter_bot) / 4)
  let quarter[2] = abs(quarter_mid - (quarter_top + quarter_bot) / 2)
  let quarter_mv = 1000 * vecmax(quarter)
  if conversion eq 0
    echo "quarter_first_mv = $&quarter_mv"
  else
    echo "quarter_steady_mv = $&quarter_mv"
  end
  let conversion = conversion + 1
end

* break to make at 1.0 V on the switch gates, first conversion, in clocks after its sampling edge
set breaks = ( d_rst d_c3_share d_pa_top1 d_t1_bot1 d_es_rest d_pa_ref )
set makes = ( d_c3_share d_cmp_clk d_c3_short d_mid_short d_es_bot2 d_c3_short )
compose gap_clocks values 0 0.5 1.5 2 3 7.5
let gaps = 0 * vector(6)
let index = 0
while index lt 6
  let item = index + 1
  let t_from = first + gap_clocks[index] * tclk - 2n
  let t_break = 0
  meas tran t_break when v($breaks[$&item])=1.0 fall=1 from=$&t_from
  let t_make = -1
  meas tran t_make when v($makes[$&item])=1.0 rise=1 from=$&t_from
  let gaps[index] = t_make - t_break
  let index = index + 1
end
let gap_min_ns = 1e9 * vecmin(gaps)
echo "gap_min_ns = $&gap_min_ns"

.endc
.end
