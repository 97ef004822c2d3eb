buffer offset of the four top-level buffers on the bias block
* the figures are read from a transient, because a failed operating point would pass silently

.param vin=0.6

vdda vdda 0 {vdd}
vssa vssa 0 0
ibias vdda ibias 10u
ven en vssa {vdd}
vsource source vssa {vin}

xbias ibias ib_th1 ib_th2 ib_mid ib_end ib_cmp1 ib_cmp2 ib_cmp3 vdda vssa bias

* comparator bias diodes
xcmp1 ib_cmp1 ib_cmp1 vdda vdda sg13_hv_pmos w=16u l=8u ng=2 m=1
xcmp2 ib_cmp2 ib_cmp2 vdda vdda sg13_hv_pmos w=16u l=8u ng=2 m=1
xcmp3 ib_cmp3 ib_cmp3 vdda vdda sg13_hv_pmos w=16u l=8u ng=2 m=1

* buffers as in rutsar.spice, awake, each input held through 1 kohm
rth1 source th1 1k
xbuf_th1 th1 bo_t1 bo_t1 en ib_th1 vdda vssa buffer
rth2 source th2 1k
xbuf_th2 th2 bo_t2 bo_t2 en ib_th2 vdda vssa buffer
rmid source top1 1k
xbuf_mid top1 bo_m bo_m en ib_mid vdda vssa buffer
rend source end_in 1k
xbuf_end end_in bo_e bo_e en ib_end vdda vssa buffer

* output switch and 2 pF load each
xsw_t1 bo_t1 en load_t1 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc1_t1 load_t1 vssa cap_cmim w=25.8u l=25.8u m=1
xc2_t1 load_t1 vssa cap_cmim w=25.8u l=25.8u m=1
xsw_t2 bo_t2 en load_t2 vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc1_t2 load_t2 vssa cap_cmim w=25.8u l=25.8u m=1
xc2_t2 load_t2 vssa cap_cmim w=25.8u l=25.8u m=1
xsw_m bo_m en load_m vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc1_m load_m vssa cap_cmim w=25.8u l=25.8u m=1
xc2_m load_m vssa cap_cmim w=25.8u l=25.8u m=1
xsw_e bo_e en load_e vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc1_e load_e vssa cap_cmim w=25.8u l=25.8u m=1
xc2_e load_e vssa cap_cmim w=25.8u l=25.8u m=1

.option method=gear reltol=1e-5

.control
set num_threads=1
save v(th1) v(bo_t1) v(th2) v(bo_t2) v(top1) v(bo_m) v(end_in) v(bo_e)
tran 1n 400n
meas tran out_t1 avg v(bo_t1) from=300n to=400n
meas tran in_t1 avg v(th1) from=300n to=400n
meas tran out_t2 avg v(bo_t2) from=300n to=400n
meas tran in_t2 avg v(th2) from=300n to=400n
meas tran out_m avg v(bo_m) from=300n to=400n
meas tran in_m avg v(top1) from=300n to=400n
meas tran out_e avg v(bo_e) from=300n to=400n
meas tran in_e avg v(end_in) from=300n to=400n

let offset_t1 = 1000*(out_t1 - in_t1)
let offset_t2 = 1000*(out_t2 - in_t2)
let offset_m = 1000*(out_m - in_m)
let offset_e = 1000*(out_e - in_e)
echo "offset_th1_mv = $&offset_t1"
echo "offset_th2_mv = $&offset_t2"
echo "offset_mid_mv = $&offset_m"
echo "offset_end_mv = $&offset_e"
.endc
.end
