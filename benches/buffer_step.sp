buffer start-up and settling after wake-up
* vdda and the bias reference ramp from zero, the inputs and the loads are released from their reset
* switches at 2.5 us, and en with the output switches rises at 2.8 us onto loads 0.8 V away

.param vhigh=1.0 vlow=0.2

* supplies and bias reference ramp together
vdda vdda 0 pwl(0 0 200n {vdd})
vssa vssa 0 0
vbench bench 0 pwl(0 0 200n {vdd})
iref bench ibias pwl(0 0 200n 10u)
xbias ibias ib_up ib_dn ib_mid ib_end ib_cmp1 ib_cmp2 ib_cmp3 vdda vssa bias

* reset switches onto floating 1 pF inputs
vreset reset vssa pwl(0 0 200n {vdd} 2.5u {vdd} 2.502u 0)
vin_up src_up vssa {vhigh}
rin_up src_up feed_up 1k
xrst_up feed_up reset inp_up vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcin_up inp_up vssa cap_cmim w=25.8u l=25.8u m=1
vin_dn src_dn vssa {vlow}
rin_dn src_dn feed_dn 1k
xrst_dn feed_dn reset inp_dn vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcin_dn inp_dn vssa cap_cmim w=25.8u l=25.8u m=1

* enable driver with a 2 ns edge, on for 200 ns
ven drive vssa pwl(0 0 2.8u 0 2.802u {vdd} 3.0u {vdd} 3.002u 0)
rdrive drive en 100

xup inp_up out_up out_up en ib_up vdda vssa buffer
xdn inp_dn out_dn out_dn en ib_dn vdda vssa buffer

* two destination nodes per buffer, the second with the cth3 plate, preset to the far end
vfar_up far_up vssa {vlow}
vfar_dn far_dn vssa {vhigh}
xpre_up1 far_up reset load_up1 vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpre_up2 far_up reset load_up2 vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpre_dn1 far_dn reset load_dn1 vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xpre_dn2 far_dn reset load_dn2 vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsw_up1 out_up en load_up1 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xcl_up1 load_up1 vssa cap_cmim w=25.8u l=25.8u m=1
cwire_up1 load_up1 vssa 50f
xsw_up2 out_up en load_up2 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xcl_up2 load_up2 vssa cap_cmim w=25.8u l=25.8u m=1
xplate_up2 load_up2 vssa cap_cmim w=18.2u l=18.2u m=1
cwire_up2 load_up2 vssa 50f
xsw_dn1 out_dn en load_dn1 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xcl_dn1 load_dn1 vssa cap_cmim w=25.8u l=25.8u m=1
cwire_dn1 load_dn1 vssa 50f
xsw_dn2 out_dn en load_dn2 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xcl_dn2 load_dn2 vssa cap_cmim w=25.8u l=25.8u m=1
xplate_dn2 load_dn2 vssa cap_cmim w=18.2u l=18.2u m=1
cwire_dn2 load_dn2 vssa 50f

* idle buffers on floating 1 pF inputs, each shorted at 2.55 us to a 1 pF node preset 0.8 V away
* as in share; their own supply keeps them out of the idle and on currents below
vdda_idle vdda_idle 0 pwl(0 0 200n {vdd})
vshare share_drive vssa pwl(0 0 2.55u 0 2.551u {vdd})
rshare share_drive share 100
xrst_rise feed_dn reset inp_rise vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcin_rise inp_rise vssa cap_cmim w=25.8u l=25.8u m=1
xpre_rise far_dn reset part_rise vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcpart_rise part_rise vssa cap_cmim w=25.8u l=25.8u m=1
xshare_rise inp_rise share part_rise vssa sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xrise inp_rise out_rise out_rise vssa ib_mid vdda_idle vssa buffer
xrst_fall feed_up reset inp_fall vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcin_fall inp_fall vssa cap_cmim w=25.8u l=25.8u m=1
xpre_fall far_up reset part_fall vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcpart_fall part_fall vssa cap_cmim w=25.8u l=25.8u m=1
xshare_fall inp_fall share part_fall vssa sg13_hv_nmos w=8u l=0.45u ng=1 m=1
xfall inp_fall out_fall out_fall vssa ib_end vdda_idle vssa buffer

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
save v(out_up) v(out_dn) v(inp_up) v(inp_dn) v(load_up1) v(load_up2) v(load_dn1) v(load_dn2) i(vdda)
+ v(inp_rise) v(inp_fall)
tran 0.1n 3.1u 0 1n

* start-up, last time an output is more than 1 mV from its input before the inputs are released
let window = (time lt 2.49e-6)
let late_up = (abs(v(out_up) - v(inp_up)) gt 1e-3) * window * time
let late_dn = (abs(v(out_dn) - v(inp_dn)) gt 1e-3) * window * time
let start = 1e6*max(vecmax(late_up), vecmax(late_dn))
meas tran held_out_up find v(out_up) at=2.49u
meas tran held_inp_up find v(inp_up) at=2.49u
meas tran held_out_dn find v(out_dn) at=2.49u
meas tran held_inp_dn find v(inp_dn) at=2.49u
let stuck = 1000*max(abs(held_out_up - held_inp_up), abs(held_out_dn - held_inp_dn))
echo "startup_us = $&start"
echo "startup_gap_mv = $&stuck"

* settling 15 and 20 ns after en starts to rise
meas tran up1_15 find v(load_up1) at=2.815u
meas tran up2_15 find v(load_up2) at=2.815u
meas tran dn1_15 find v(load_dn1) at=2.815u
meas tran dn2_15 find v(load_dn2) at=2.815u
meas tran up1_20 find v(load_up1) at=2.82u
meas tran up2_20 find v(load_up2) at=2.82u
meas tran dn1_20 find v(load_dn1) at=2.82u
meas tran dn2_20 find v(load_dn2) at=2.82u
meas tran up1_end find v(load_up1) at=2.995u
meas tran up2_end find v(load_up2) at=2.995u
meas tran dn1_end find v(load_dn1) at=2.995u
meas tran dn2_end find v(load_dn2) at=2.995u
let err_up = 1000*max(abs(up1_20 - up1_end), abs(up2_20 - up2_end))
let err_dn = 1000*max(abs(dn1_20 - dn1_end), abs(dn2_20 - dn2_end))
let worst = max(err_up, err_dn)
let early_up = 1000*max(abs(up1_15 - up1_end), abs(up2_15 - up2_end))
let early_dn = 1000*max(abs(dn1_15 - dn1_end), abs(dn2_15 - dn2_end))
let early = max(early_up, early_dn)
echo "settle_error_up_mv = $&err_up"
echo "settle_error_down_mv = $&err_dn"
echo "settle_error_mv = $&worst"
echo "settle_error_15ns_mv = $&early"
meas tran up1_45 find v(load_up1) at=2.845u
meas tran up2_45 find v(load_up2) at=2.845u
meas tran dn1_45 find v(load_dn1) at=2.845u
meas tran dn2_45 find v(load_dn2) at=2.845u
let late_err_up = 1000*max(abs(up1_45 - up1_end), abs(up2_45 - up2_end))
let late_err_dn = 1000*max(abs(dn1_45 - dn1_end), abs(dn2_45 - dn2_end))
let late_worst = max(late_err_up, late_err_dn)
echo "settle_45ns_mv = $&late_worst"

* input steps left on the floating nodes by wake-up and by sleep
meas tran inup_idle find v(inp_up) at=2.799u
meas tran inup_on find v(inp_up) at=2.995u
meas tran inup_off find v(inp_up) at=3.1u
meas tran indn_idle find v(inp_dn) at=2.799u
meas tran indn_on find v(inp_dn) at=2.995u
meas tran indn_off find v(inp_dn) at=3.1u
let kick_rise = 1000*max(abs(inup_on - inup_idle), abs(indn_on - indn_idle))
let kick_fall = 1000*max(abs(inup_off - inup_on), abs(indn_off - indn_on))
let kick = max(kick_rise, kick_fall)
echo "input_kick_rise_mv = $&kick_rise"
echo "input_kick_fall_mv = $&kick_fall"
echo "input_kick_mv = $&kick"

* source node 45 ns after en, against its value before the copy
meas tran inup_45 find v(inp_up) at=2.845u
meas tran indn_45 find v(inp_dn) at=2.845u
let source_up = 1000*abs(inup_45 - inup_idle)
let source_dn = 1000*abs(indn_45 - indn_idle)
let source_kick = max(source_up, source_dn)
echo "source_kick_mv = $&source_kick"
meas tran inup_low min v(inp_up) from=2.8u to=2.845u
meas tran inup_high max v(inp_up) from=2.8u to=2.845u
meas tran indn_low min v(inp_dn) from=2.8u to=2.845u
meas tran indn_high max v(inp_dn) from=2.8u to=2.845u
let dip_up = 1000*max(abs(inup_low - inup_idle), abs(inup_high - inup_idle))
let dip_dn = 1000*max(abs(indn_low - indn_idle), abs(indn_high - indn_idle))
let dip = max(dip_up, dip_dn)
echo "source_peak_mv = $&dip"

* idle tracking, source nodes 20 ns after the share against their value 200 ns after it
meas tran rise_20 find v(inp_rise) at=2.57u
meas tran rise_end find v(inp_rise) at=2.75u
meas tran fall_20 find v(inp_fall) at=2.57u
meas tran fall_end find v(inp_fall) at=2.75u
let track_rise = 1000*abs(rise_20 - rise_end)
let track_fall = 1000*abs(fall_20 - fall_end)
let track = max(track_rise, track_fall)
echo "idle_track_rise_mv = $&track_rise"
echo "idle_track_fall_mv = $&track_fall"
echo "idle_track_mv = $&track"

* supply per buffer, the bias reference comes from its own source
meas tran supply_idle avg i(vdda) from=2.7u to=2.795u
meas tran supply_on avg i(vdda) from=2.95u to=2.995u
let idle_each = -supply_idle*1e6/2
let on_each = -supply_on*1e6/2
echo "supply_idle_ua = $&idle_each"
echo "supply_on_ua = $&on_each"
.endc
.end
