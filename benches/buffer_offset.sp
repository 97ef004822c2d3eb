buffer offset
* the figure is read from a transient, because a failed operating point would pass silently

.param vin=0.6

vdda vdda 0 {vdd}
vssa vssa 0 0
ibias_sink ibias vssa 5u
ven en vssa {vdd}
vsource source vssa {vin}
rsource source inp 1k

xdut inp out out en ibias vdda vssa buffer

* output switch and 2 pF load
xsw out en load vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1
xc1 load vssa cap_cmim w=25.8u l=25.8u m=1
xc2 load vssa cap_cmim w=25.8u l=25.8u m=1

.option method=gear reltol=1e-5

.control
set num_threads=1
save v(out) v(inp) v(load)
tran 1n 400n
meas tran vout avg v(out) from=300n to=400n
meas tran vinp avg v(inp) from=300n to=400n
meas tran vload avg v(load) from=300n to=400n
let offset = 1000*(vout - vinp)
let load_error = 1000*(vload - vout)
echo "offset_mv = $&offset"
echo "load_error_mv = $&load_error"
.endc
.end
