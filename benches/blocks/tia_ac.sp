* TIA small-signal testbench

.include cells/tia.spice
.include cells/gate_bias.spice
.include benches/photodiode.spice

* Supplies
Vtia vdda 0 {vdd}
Vbias vdda_bias 0 {vdd}

* Gate code 4
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 0
Xbias code0 code1 code2 code3 vg vdda_bias 0 gate_bias

* Photodiode and photocurrent
Xpd pd vdda photodiode
Iph vdda pd dc 0 ac 1

* TIA with slicer and wiring load
Xtia pd out vg vdda 0 tia
Cload out 0 55f

.control
set num_threads=1
save all @n.xtia.xmf.nsg13_lv_nmos[gds] @n.xtia.xrf.nr1[r_ac]

* Take the operating point
op
let trip = v(out)
let pd_dc = v(pd)
let iinv = -i(Vtia)*1e3
let ibias = -i(Vbias)*1e3
let vg_dc = v(vg)
let gmf = @n.xtia.xmf.nsg13_lv_nmos[gds]
let rf = @n.xtia.xrf.nr1[r_ac]
let rf_k = rf/1e3
let share = 100*gmf/(gmf + 1/rf)
echo "trip_v = $&trip"
echo "pd_v = $&pd_dc"
echo "inverter_ma = $&iinv"
echo "gate_bias_ma = $&ibias"
echo "vg_v = $&vg_dc"
echo "rf_kohm = $&rf_k"
echo "mf_share_pct = $&share"

* Sum node capacitances from the device charges
let cf = @n.xtia.xmn.nsg13_lv_nmos[cgdol] + @n.xtia.xmp.nsg13_lv_pmos[cgdol] + @n.xtia.xmn.nsg13_lv_nmos[cgd] + @n.xtia.xmp.nsg13_lv_pmos[cgd]
let cgate = @n.xtia.xmn.nsg13_lv_nmos[cgg] + @n.xtia.xmp.nsg13_lv_pmos[cgg] + @n.xtia.xmn.nsg13_lv_nmos[cgsol] + @n.xtia.xmp.nsg13_lv_pmos[cgsol] - @n.xtia.xmn.nsg13_lv_nmos[cgd] - @n.xtia.xmp.nsg13_lv_pmos[cgd]
let cmfin = @n.xtia.xmf.nsg13_lv_nmos[cgdol] + @n.xtia.xmf.nsg13_lv_nmos[cjd]
let cpd = @d.xpd.dactive[cd] + @d.xpd.dring[cd] + @d.xpd.dedge[cd]
let cin = (cpd + cgate + cmfin)*1e15
let cdrain = @n.xtia.xmn.nsg13_lv_nmos[cjd] + @n.xtia.xmp.nsg13_lv_pmos[cjd] + @n.xtia.xmf.nsg13_lv_nmos[cgsol] + @n.xtia.xmf.nsg13_lv_nmos[cjs]
let cout = 55 + cdrain*1e15
let cf = cf*1e15
let cpd = cpd*1e15
echo "cpd_ff = $&cpd"
echo "cin_ff = $&cin"
echo "cf_ff = $&cf"
echo "cout_ff = $&cout"

* Measure transimpedance and bandwidth
ac dec 50 1e6 2e10
meas ac zt find vm(out) at=10e6
meas ac peak max vm(out)
let corner3db = zt/sqrt(2)
meas ac bw when vm(out)=corner3db fall=last
let zt_kohm = zt/1e3
let bw_mhz = bw/1e6
let peaking = 20*log10(peak/zt)
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking"

* Integrate input-referred noise to 1 GHz
noise v(out) Iph dec 20 1e6 1e9
setplot noise2
let in_ua = inoise_total*1e6
echo "in_rms_ua = $&in_ua"
.endc

.end
