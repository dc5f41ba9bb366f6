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
save v(pd) v(xrx.xcore.tia_out) v(xrx.xcore.rep_out) v(xrx.xcore.xslicer.t1)
+ @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[gds] @n.xrx.xcore.xtia.xrf.nr1[r_ac]

* Mf's share of the dark feedback conductance
op
let mf_conductance = @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[gds]
let rf_conductance = 1/@n.xrx.xcore.xtia.xrf.nr1[r_ac]
let mf_share_pct = 100*mf_conductance/(mf_conductance + rf_conductance)
let trip_v = v(xrx.xcore.tia_out)
let rep_out_v = v(xrx.xcore.rep_out)
let pair_vgs_v = v(xrx.xcore.tia_out) - v(xrx.xcore.xslicer.t1)
let pair_tail_v = v(xrx.xcore.xslicer.t1)
echo "mf_share_pct = $&mf_share_pct"
echo "trip_v = $&trip_v"
echo "rep_out_v = $&rep_out_v"
echo "pair_vgs_v = $&pair_vgs_v"
echo "pair_tail_v = $&pair_tail_v"

* Sum the TIA's node capacitances from the device charges
let cf_ff = 1e15*(@n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgdol] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgdol]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgd] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgd])
let cin_ff = 1e15*(@d.xpd.dactive[cd] + @d.xpd.dring[cd] + @d.xpd.dedge[cd]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgg] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgg]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgsol] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgsol]
+ - @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgd] - @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgd]
+ + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cgdol] + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cjd])
let cout_ff = 15 + 1e15*(@n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cjd] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cjd]
+ + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cgsol] + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cjs]
+ + @n.xrx.xcore.xslicer.xm2.nsg13_lv_nmos[cgg])
echo "cin_ff = $&cin_ff"
echo "cf_ff = $&cf_ff"
echo "cout_ff = $&cout_ff"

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
.endc
.end
