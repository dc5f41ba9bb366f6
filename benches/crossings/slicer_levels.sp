Slicer levels in the receiver, dark and at the 20 uA peak

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/static_code.spice

* code after calibration at zero offset, threshold 10.5 uA above the dark level
.param cal_code = 42
.param cal_half = 1

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iphoto vdda pd dc 0

.control
set num_threads=1
save v(cmp) v(xrx.xcore.xslicer.conv) v(xrx.xcore.xslicer.t1) v(xrx.xcore.xslicer.t3)
+ v(xrx.xcore.xslicer.xstage1.tail) v(xrx.xcore.xslicer.xstage2.tail) v(xrx.xcore.xslicer.xstage3.tail)
+ v(xrx.xcore.tia_out) v(xrx.xcore.rep_out) v(vddd)
+ @n.xrx.xcore.xslicer.xn1.nsg13_lv_nmos[vth] @n.xrx.xcore.xslicer.xn1.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xslicer.xp1.nsg13_lv_pmos[vth] @n.xrx.xcore.xslicer.xp1.nsg13_lv_pmos[ids]
+ @n.xrx.xcore.xslicer.xtail1.xt.nsg13_lv_nmos[vdss] @n.xrx.xcore.xslicer.xtail1.xt.nsg13_lv_nmos[ids]
+ @n.xrx.xcore.xslicer.xstage1.xtail1.xt.nsg13_lv_nmos[vdss]
+ @n.xrx.xcore.xslicer.xstage2.xtail1.xt.nsg13_lv_nmos[vdss]
+ @n.xrx.xcore.xslicer.xstage3.xtail1.xt.nsg13_lv_nmos[vdss]

* Read the dark levels, with the slicer output low and conv high
op
let conv_high_v = v(xrx.xcore.xslicer.conv)
let pmos_vth_v = abs(@n.xrx.xcore.xslicer.xp1.nsg13_lv_pmos[vth])
let conv_high_margin_mv = 1000*(pmos_vth_v - (v(vddd) - conv_high_v))
let inverter_pmos_dark_ua = 1e6*abs(@n.xrx.xcore.xslicer.xp1.nsg13_lv_pmos[ids])
let out_low_pct = 100*v(cmp)/v(vddd)
let input_dark_mv = 1000*(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
let tail1_dark_v = v(xrx.xcore.xslicer.t1)
let tail3_dark_v = v(xrx.xcore.xslicer.t3)
let pair_vgs_dark_v = v(xrx.xcore.tia_out) - tail1_dark_v
echo "conv_high_v = $&conv_high_v"
echo "pmos_vth_v = $&pmos_vth_v"
echo "conv_high_margin_mv = $&conv_high_margin_mv"
echo "inverter_pmos_dark_ua = $&inverter_pmos_dark_ua"
echo "out_low_pct = $&out_low_pct"
echo "input_dark_mv = $&input_dark_mv"
echo "tail1_dark_v = $&tail1_dark_v"
echo "tail3_dark_v = $&tail3_dark_v"
echo "pair_vgs_dark_v = $&pair_vgs_dark_v"

* Compare each amplifier tail and the converter tail with its units' saturation voltage
let stage1_tail_margin_mv = 1000*(v(xrx.xcore.xslicer.xstage1.tail) - @n.xrx.xcore.xslicer.xstage1.xtail1.xt.nsg13_lv_nmos[vdss])
let stage2_tail_margin_mv = 1000*(v(xrx.xcore.xslicer.xstage2.tail) - @n.xrx.xcore.xslicer.xstage2.xtail1.xt.nsg13_lv_nmos[vdss])
let stage3_tail_margin_mv = 1000*(v(xrx.xcore.xslicer.xstage3.tail) - @n.xrx.xcore.xslicer.xstage3.xtail1.xt.nsg13_lv_nmos[vdss])
let tail3_margin_mv = 1000*(v(xrx.xcore.xslicer.t3) - @n.xrx.xcore.xslicer.xtail1.xt.nsg13_lv_nmos[vdss])
let unit3_ua = 1e6*@n.xrx.xcore.xslicer.xtail1.xt.nsg13_lv_nmos[ids]
echo "stage1_tail_margin_mv = $&stage1_tail_margin_mv"
echo "stage2_tail_margin_mv = $&stage2_tail_margin_mv"
echo "stage3_tail_margin_mv = $&stage3_tail_margin_mv"
echo "tail3_margin_mv = $&tail3_margin_mv"
echo "unit3_ua = $&unit3_ua"

* Read the levels at the 20 uA peak, with the slicer output high and conv low
alter iphoto dc = 20u
op
let conv_low_v = v(xrx.xcore.xslicer.conv)
let inverter_vth_v = @n.xrx.xcore.xslicer.xn1.nsg13_lv_nmos[vth]
let conv_low_margin_mv = 1000*(inverter_vth_v - conv_low_v)
let inverter_nmos_light_ua = 1e6*@n.xrx.xcore.xslicer.xn1.nsg13_lv_nmos[ids]
let out_high_pct = 100*v(cmp)/v(vddd)
let input_light_mv = 1000*(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
let tail3_light_v = v(xrx.xcore.xslicer.t3)
echo "conv_low_v = $&conv_low_v"
echo "inverter_vth_v = $&inverter_vth_v"
echo "conv_low_margin_mv = $&conv_low_margin_mv"
echo "inverter_nmos_light_ua = $&inverter_nmos_light_ua"
echo "out_high_pct = $&out_high_pct"
echo "input_light_mv = $&input_light_mv"
echo "tail3_light_v = $&tail3_light_v"
.endc
.end
