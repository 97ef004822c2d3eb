rutsar reference dac settling through every code

* four conversions on code paths that recycle every code at steps 1 to 3, with the hold half of
* every recycle stretched to 100 ns, which gives each recycled node its final value in the same
* conversion
.param t_ramp=200n t_reset=1u
.param tclk=50n hold=100n
.param stretch={hold - tclk/2}
.param first={t_reset + 2.25*tclk}
.param period={8*tclk + 3*stretch}
.csparam tclk={tclk}
.csparam stretch={stretch}
.csparam first={first}
.csparam period={period}

.include "$ROOT/benches/reference_path.inc"

* clock
* rising edge j of a settling conversion, with the low half after each recycle edge stretched
.func rise(j) {j*tclk + stretch*min(floor(j/2), 3)}
vclk_fast clk_fast 0 pulse(0 {vddd} {t_reset + tclk/4} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vclk_settle clk_settle 0 pwl(0 0
+ {rise(0) + 0.5n} {vddd} {rise(0) + tclk/2} {vddd} {rise(0) + tclk/2 + 0.5n} 0 {rise(1)} 0
+ {rise(1) + 0.5n} {vddd} {rise(1) + tclk/2} {vddd} {rise(1) + tclk/2 + 0.5n} 0 {rise(2)} 0
+ {rise(2) + 0.5n} {vddd} {rise(2) + tclk/2} {vddd} {rise(2) + tclk/2 + 0.5n} 0 {rise(3)} 0
+ {rise(3) + 0.5n} {vddd} {rise(3) + tclk/2} {vddd} {rise(3) + tclk/2 + 0.5n} 0 {rise(4)} 0
+ {rise(4) + 0.5n} {vddd} {rise(4) + tclk/2} {vddd} {rise(4) + tclk/2 + 0.5n} 0 {rise(5)} 0
+ {rise(5) + 0.5n} {vddd} {rise(5) + tclk/2} {vddd} {rise(5) + tclk/2 + 0.5n} 0 {rise(6)} 0
+ {rise(6) + 0.5n} {vddd} {rise(6) + tclk/2} {vddd} {rise(6) + tclk/2 + 0.5n} 0 {rise(7)} 0
+ {rise(7) + 0.5n} {vddd} {rise(7) + tclk/2} {vddd} {rise(7) + tclk/2 + 0.5n} 0 {rise(8)} 0
+ ) r=0 td={first}
bclk CLK 0 v={time < first - tclk/4 ? v(clk_fast) : v(clk_settle)}

* forced decisions
* paths a to d have step codes 3 0 2 0, 1 3 0 0, 0 2 3 0 and 2 1 1 0, so every code is
* recycled at steps 1 to 3 and buf_end joins each holder at steps 2 and 3. the th1 and th2
* levels follow the swap flag, which keeps each word a clean thermometer code
* decision k of conversion n is set 0.1 clock into its compare half
.func on(n, k) {first + n*period + (2*k - 1.4)*tclk + stretch*min(k - 1, 3)}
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
save top1 bot1 top2 bot2 th1 th2 done code7 code6 code5 code4 code3 code2 code1 code0
+ d_c3_share d_mid_short
* the last code is read 32 ns before the stop
let t_stop = first + 4 * period - 12.5n
tran 0.5n $&t_stop 0 5n

* step codes of paths a to d, steps 1 to 4
compose paths values 3 0 2 0 1 3 0 0 0 2 3 0 2 1 1 0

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

* walk every step
* a failed read keeps its sentinel, 1 kV apart from the other read of its pair
let settle_worst = 0
let copy_end_worst = 0
let counts = 0 * vector(2)
set settle_where = none
set copy_end_where = none
let conversion = 0
while conversion lt 4
  let base = 4 * conversion
  let t_start = first + conversion * period
  let low = 0
  let high = 1
  let swap = 0
  let step = 1
  while step lt 4
    let code = paths[base + step - 1]
    let t_share = t_start + (2 * step - 2) * tclk + (step - 1) * stretch
    let t_recycle = t_share + tclk
    let t_copy_end = t_recycle + tclk + stretch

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

        * settling 20 ns after the recycle edge against the end of the stretched hold
        let t_early = t_recycle + 20n
        let t_final = t_copy_end - 1n
        let early = 1e3
        meas tran early find v($node) at=$&t_early
        let final = -1e3
        meas tran final find v($node) at=$&t_final
        let difference = abs(early - final)
        let counts[0] = counts[0] + 1
        if difference gt settle_worst
          let settle_worst = difference
          set settle_where = "$where"
        end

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
        let counts[1] = counts[1] + 1
        if difference gt copy_end_worst
          let copy_end_worst = difference
          set copy_end_where = "$where"
        end
      end
      let index = index + 1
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
let error_mv = 1000 * settle_worst
let copy_end_mv = 1000 * copy_end_worst
if counts[0] eq 0
  let error_mv = 1e6
end
if counts[1] eq 0
  let copy_end_mv = 1e6
end
echo "error_mv = $&error_mv"
echo "copy_end_mv = $&copy_end_mv"
echo "worst settling: $settle_where"
echo "worst copy end: $copy_end_where"

* the recycled nodes for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata dac_nodes.txt v(th1) v(th2) v(top1) v(bot1) v(top2) v(bot2) v(done)
.endc
.end
