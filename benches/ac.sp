Receiver transimpedance from the photocurrent to the slicer input

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/static_code.spice

* code after calibration at zero offset
.param cal_code = 42
.param cal_half = 1

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iphoto vdda pd dc 0 ac 1

.control
set num_threads=1
save v(pd) v(xrx.xcore.tia_out) v(xrx.xcore.rep_out)

* dark operating point of the core
op
let trip_v = v(xrx.xcore.tia_out)
let rep_out_v = v(xrx.xcore.rep_out)
echo "trip_v = $&trip_v"
echo "rep_out_v = $&rep_out_v"

ac dec 50 1meg 10g

* transimpedance to the slicer input, tia_out minus rep_out
let zt = abs(v(xrx.xcore.tia_out) - v(xrx.xcore.rep_out))
meas ac zt_low find zt at=10meg
meas ac zt_peak max zt
let zt_kohm = zt_low/1000
let zt_corner = zt_low/sqrt(2)
meas ac bw_hz when zt=zt_corner fall=1
let bw_mhz = bw_hz/1e6
let peaking_db = 20*log10(zt_peak/zt_low)

echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* Write the response for the datasheet
set wr_vecnames
set wr_singlescale
wrdata zt.txt zt
.endc
.end
