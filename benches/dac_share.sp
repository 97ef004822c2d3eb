dac_core step-1 share, quarter points and mid at compare time

* references with their board capacitors
vref1 ref1_source 0 1.0
rref1 ref1_source VREF1 0.1
cref1 VREF1 0 100n
vref2 ref2_source 0 0.2
rref2 ref2_source VREF2 0.1
cref2 VREF2 0 100n

* held input and idle buffer outputs, each through its source resistance
vhold hold_source 0 0.6
rhold hold_source vin_hold 1k
vidle idle_source 0 0.6
rbo_t1 idle_source bo_t1 1k
rbo_t2 idle_source bo_t2 1k
rbo_m idle_source bo_m 1k
rbo_e idle_source bo_e 1k

* next stages: a buffer input (43.6 fF at 1 MHz in buffer_ac) and a comparator gate (10 fF)
cbuf_th1 th1 0 43.6f
cbuf_th2 th2 0 43.6f
cbuf_mid top1 0 43.6f
cbuf_end end_in 0 43.6f
ccmp_th1 th1 0 10f
ccmp_mid top1 0 10f
ccmp_th2 th2 0 10f

* switch drives
* each control and its complement come through 200 ohm with dac_driver's edges, a 0.5 ns
* break and a 1 ns make, the make 2 ns after the break before it
.param t_break=0.5n t_make=1n guard=2n
.param track_end=50n share_start={75n + guard} share_end=100n t_compare={share_end + 5n}
.csparam t_compare={t_compare}

.subckt drive_until g gb params: until=1
vg g_source 0 pwl(0 {vdd} {until} {vdd} {until + t_break} 0)
vgb gb_source 0 pwl(0 0 {until} 0 {until + t_break} {vdd})
rg g_source g 200
rgb gb_source gb 200
.ends

.subckt drive_window g gb params: from=0 until=1
vg g_source 0 pwl(0 0 {from} 0 {from + t_make} {vdd} {until} {vdd} {until + t_break} 0)
vgb gb_source 0 pwl(0 {vdd} {from} {vdd} {from + t_make} 0 {until} 0 {until + t_break} {vdd})
rg g_source g 200
rgb gb_source gb 200
.ends

* track: nodes reset, cth3 preset from the references, then shorted
xd_rst g_rst gb_rst drive_until until=75n
xd_r_top1 g_r_top1 gb_r_top1 drive_until until=75n
xd_r_bot1 g_r_bot1 gb_r_bot1 drive_until until=75n
xd_pa_ref g_pa_ref gb_pa_ref drive_until until={track_end}
xd_pb_ref g_pb_ref gb_pb_ref drive_until until={track_end}
xd_c3_short g_c3_short gb_c3_short drive_window from={track_end + guard} until=75n
xd_es_rest g_es_rest gb_es_rest drive_until until=1

* share: mid pair shorted, cth3 bridges the threshold pair
xd_mid_short g_mid_short gb_mid_short drive_window from={share_start} until={share_end}
xd_c3_share g_c3_share gb_c3_share drive_window from={share_start} until={share_end}

* every other switch stays open
voff off_source 0 0
roff off_source off 200
von on_source 0 {vdd}
ron on_source on 200

xdac VREF1 VREF2 vin_hold top1 bot1 top2 bot2 th1 th2 bo_t1 bo_t2 bo_m bo_e end_in
+ g_rst gb_rst g_r_top1 gb_r_top1 g_r_bot1 gb_r_bot1 off on off on
+ g_mid_short gb_mid_short g_c3_share gb_c3_share g_c3_short gb_c3_short g_pa_ref gb_pa_ref
+ off on off on g_pb_ref gb_pb_ref off on off on
+ off on off on off on off on off on off on off on off on
+ off on off on off on off on off on off on off on off on
+ off on off on g_es_rest gb_es_rest off on
+ 0 dac_core

.control
set num_threads=1
save VREF1 VREF2 top1 bot1 top2 bot2 th1 th2
tran 0.1n 110n 0 0.5n

* ideal points from the references as they stand at compare time
meas tran ref1 find v(VREF1) at=t_compare
meas tran ref2 find v(VREF2) at=t_compare
meas tran upper find v(th1) at=t_compare
meas tran lower find v(th2) at=t_compare
meas tran mid_top find v(top1) at=t_compare
meas tran mid_bot find v(bot1) at=t_compare

let upper_error_mv = 1000 * (upper - (3 * ref1 + ref2) / 4)
let lower_error_mv = 1000 * (lower - (ref1 + 3 * ref2) / 4)
let mid_error_mv = 1000 * ((mid_top + mid_bot) / 2 - (ref1 + ref2) / 2)
let mid_split_mv = 1000 * (mid_top - mid_bot)
let upper_size = abs(upper_error_mv)
let lower_size = abs(lower_error_mv)
let quarter_error_mv = (upper_size + lower_size + abs(upper_size - lower_size)) / 2
print upper_error_mv lower_error_mv mid_error_mv mid_split_mv quarter_error_mv
.endc

.end
