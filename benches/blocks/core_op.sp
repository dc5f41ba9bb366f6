Receiver core operating point and node capacitances, schematic only

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/static_code.spice

* code after calibration at zero offset
.param cal_code = 42
.param cal_half = 1

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iphoto vdda pd dc 0

.control
set num_threads=1
save v(pd) v(xrx.xcore.tia_out) v(xrx.xcore.rep_out) v(xrx.xcore.xslicer.t1)
+ @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[gds] @n.xrx.xcore.xtia.xrf.nr1[r_ac]
op

* dark level and the first pair's headroom
let trip_v = v(xrx.xcore.tia_out)
let pair_vgs_v = v(xrx.xcore.tia_out) - v(xrx.xcore.xslicer.t1)
let pair_tail_v = v(xrx.xcore.xslicer.t1)
echo "trip_v = $&trip_v"
echo "pair_vgs_v = $&pair_vgs_v"
echo "pair_tail_v = $&pair_tail_v"

* Mf's share of the dark feedback conductance
let mf_conductance = @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[gds]
let rf_conductance = 1/@n.xrx.xcore.xtia.xrf.nr1[r_ac]
let mf_share_pct = 100*mf_conductance/(mf_conductance + rf_conductance)
echo "mf_share_pct = $&mf_share_pct"

* Sum the TIA's node capacitances from the device charges
let cf_ff = 1e15*(@n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgdol] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgdol]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgd] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgd])
let cin_ff = 1e15*(@d.xpd.dactive[cd] + @d.xpd.dring[cd] + @d.xpd.dedge[cd]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgg] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgg]
+ + @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgsol] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgsol]
+ - @n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cgd] - @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cgd]
+ + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cgdol] + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cjd])
let cout_ff = 1e15*(@n.xrx.xcore.xtia.xmn.nsg13_lv_nmos[cjd] + @n.xrx.xcore.xtia.xmp.nsg13_lv_pmos[cjd]
+ + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cgsol] + @n.xrx.xcore.xtia.xmf.nsg13_lv_nmos[cjs]
+ + @n.xrx.xcore.xslicer.xm2.nsg13_lv_nmos[cgg])
echo "cin_ff = $&cin_ff"
echo "cf_ff = $&cf_ff"
echo "cout_ff = $&cout_ff"
.endc
.end
