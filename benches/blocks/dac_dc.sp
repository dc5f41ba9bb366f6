* Calibration DAC static transfer and compliance

.include cells/bias.spice
.include cells/cal_dac.spice
.csparam vhigh={vddd}
.csparam vsupply={vdd}

* Supplies, split so the DAC current can be read alone
Vbias vdda_bias 0 {vdd}
Vdac vdda_dac 0 {vdd}
Vref vdda_ref 0 {vdd}

* Reference current with a realistic source impedance
Iref vdda_ref ibias dc 10u
Rref vdda_ref ibias 10meg
Cref vdda_ref ibias 0.5p

* Code drivers, each with a standard-cell output resistance
Vc0 c0s 0 dc 0
Vc1 c1s 0 dc 0
Vc2 c2s 0 dc 0
Vc3 c3s 0 dc 0
Vc4 c4s 0 dc 0
Vc5 c5s 0 dc 0
Vh hs 0 dc 0
Rc0 c0s c0 2k
Rc1 c1s c1 2k
Rc2 c2s c2 2k
Rc3 c3s c3 2k
Rc4 c4s c4 2k
Rc5 c5s c5 2k
Rh hs h 2k

* Replica input held at the dark level
Vout out 0 dc 0.6 ac 1

Xbias ibias nb pb pc ntail vdda_bias 0 bias
Xdac out c0 c1 c2 c3 c4 c5 h pb pc nb vdda_dac 0 cal_dac

.control
set num_threads=1
option method=gear reltol=1e-4

* Step through every code with half low, then high
echo "stepping 128 codes"
let iout = vector(128)
let supply = vector(3)
let edge = vector(4)
let k = 0
while k < 128
  let code = k % 64
  let bit0 = vhigh * (code % 2)
  let bit1 = vhigh * (floor(code / 2) % 2)
  let bit2 = vhigh * (floor(code / 4) % 2)
  let bit3 = vhigh * (floor(code / 8) % 2)
  let bit4 = vhigh * (floor(code / 16) % 2)
  let bit5 = vhigh * (floor(code / 32) % 2)
  let bith = vhigh * floor(k / 64)
  alter vc0 dc = bit0
  alter vc1 dc = bit1
  alter vc2 dc = bit2
  alter vc3 dc = bit3
  alter vc4 dc = bit4
  alter vc5 dc = bit5
  alter vh dc = bith
  op
  let iout[k] = i(vout)
  if k = 106
    let supply[0] = -i(vdac)
    let supply[1] = -i(vbias)
    let supply[2] = 10u + (vsupply - v(ibias)) / 10meg
  end
  let k = k + 1
end

* Gain, zero and half unit
let lsb = (iout[63] - iout[0]) / 63
let lsb_ua = lsb * 1e6
let gain_error_pct = 100 * (lsb / 1u - 1)
let zero_ua = iout[32] * 1e6
let zero_half_ua = iout[96] * 1e6 - 0.5
let halfstep = vector(64)
let k = 0
while k < 64
  let halfstep[k] = iout[k + 64] - iout[k]
  let k = k + 1
end
let half_lsb = mean(halfstep) / lsb

* INL and DNL against the end points of each half
let inl = vector(128)
let dnl = vector(126)
let k = 0
while k < 128
  let base = 64 * floor(k / 64)
  let span = (iout[base + 63] - iout[base]) / 63
  let inl[k] = (iout[k] - iout[base] - (k - base) * span) / span
  let k = k + 1
end
let k = 0
let j = 0
while k < 127
  if k % 64 < 63
    let base = 64 * floor(k / 64)
    let span = (iout[base + 63] - iout[base]) / 63
    let dnl[j] = (iout[k + 1] - iout[k]) / span - 1
    let j = j + 1
  end
  let k = k + 1
end
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let msb_step_ua = (iout[32] - iout[31]) * 1e6
let ten_step_ua = (iout[105] - iout[31]) * 1e6
let unit_ua = (iout[1] - iout[0]) * 1e6
let unit_error_pct = 100 * ((iout[1] - iout[0]) / lsb - 1)
let idac_ua = supply[0] * 1e6
let ibias_ua = supply[1] * 1e6
print lsb_ua gain_error_pct zero_ua zero_half_ua half_lsb inl_lsb dnl_lsb
print unit_ua unit_error_pct msb_step_ua ten_step_ua idac_ua ibias_ua

* Compare the ten-step add with the ideal 10.5 uA and the step with the reference
* Rref adds about 0.06 uA to the reference, so the figure against the ideal carries +0.6% of it.
let unit_gain_error_pct = 100 * (ten_step_ua / 10.5 - 1)
let reference_ua = supply[2] * 1e6
let mirror_error_pct = 100 * (lsb / (supply[2] / 10) - 1)
print unit_gain_error_pct reference_ua mirror_error_pct

* Saturation margins at the lowest and highest codes
* A margin is Vsd less the model's saturation voltage, for one unit of each bit (the lower
* device of the half unit), each output cascode, and the unit and cascode copies in bias.
echo "saturation margins at codes 0 and 63 with half"
* ngspice drops vectors when op opens a new plot, so each pass keeps its figures with set.
foreach setting 0 1
  let level = vhigh * $setting
  alter vc0 dc = level
  alter vc1 dc = level
  alter vc2 dc = level
  alter vc3 dc = level
  alter vc4 dc = level
  alter vc5 dc = level
  alter vh dc = level
  op
  let units = vector(7)
  let units[0] = abs(@n.xdac.xu0_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu0_0.xm.nsg13_lv_pmos[vdss]
  let units[1] = abs(@n.xdac.xu1_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu1_0.xm.nsg13_lv_pmos[vdss]
  let units[2] = abs(@n.xdac.xu2_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu2_0.xm.nsg13_lv_pmos[vdss]
  let units[3] = abs(@n.xdac.xu3_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu3_0.xm.nsg13_lv_pmos[vdss]
  let units[4] = abs(@n.xdac.xu4_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu4_0.xm.nsg13_lv_pmos[vdss]
  let units[5] = abs(@n.xdac.xu5_0.xm.nsg13_lv_pmos[vds]) - @n.xdac.xu5_0.xm.nsg13_lv_pmos[vdss]
  let units[6] = abs(@n.xdac.xuh_1.xm.nsg13_lv_pmos[vds]) - @n.xdac.xuh_1.xm.nsg13_lv_pmos[vdss]
  let unit_min = vecmin(units)
  let copies = vector(4)
  let copies[0] = abs(@n.xbias.xunit_p0.xm.nsg13_lv_pmos[vds]) - @n.xbias.xunit_p0.xm.nsg13_lv_pmos[vdss]
  let copies[1] = abs(@n.xbias.xunit_n0.xm.nsg13_lv_pmos[vds]) - @n.xbias.xunit_n0.xm.nsg13_lv_pmos[vdss]
  let copies[2] = abs(@n.xbias.xmpc.nsg13_lv_pmos[vds]) - @n.xbias.xmpc.nsg13_lv_pmos[vdss]
  let copies[3] = abs(@n.xbias.xmnc.nsg13_lv_pmos[vds]) - @n.xbias.xmnc.nsg13_lv_pmos[vdss]
  let copy_min = vecmin(copies)
  let cascodes = vector(7)
  let cascodes[0] = abs(@n.xdac.xmc0.nsg13_lv_pmos[vds]) - @n.xdac.xmc0.nsg13_lv_pmos[vdss]
  let cascodes[1] = abs(@n.xdac.xmc1.nsg13_lv_pmos[vds]) - @n.xdac.xmc1.nsg13_lv_pmos[vdss]
  let cascodes[2] = abs(@n.xdac.xmc2.nsg13_lv_pmos[vds]) - @n.xdac.xmc2.nsg13_lv_pmos[vdss]
  let cascodes[3] = abs(@n.xdac.xmc3.nsg13_lv_pmos[vds]) - @n.xdac.xmc3.nsg13_lv_pmos[vdss]
  let cascodes[4] = abs(@n.xdac.xmc4.nsg13_lv_pmos[vds]) - @n.xdac.xmc4.nsg13_lv_pmos[vdss]
  let cascodes[5] = abs(@n.xdac.xmc5.nsg13_lv_pmos[vds]) - @n.xdac.xmc5.nsg13_lv_pmos[vdss]
  let cascodes[6] = abs(@n.xdac.xmch.nsg13_lv_pmos[vds]) - @n.xdac.xmch.nsg13_lv_pmos[vdss]
  let cascode_min = vecmin(cascodes)
  let drops = vector(7)
  let drops[0] = v(xdac.source0) - v(xdac.casc0)
  let drops[1] = v(xdac.source1) - v(xdac.casc1)
  let drops[2] = v(xdac.source2) - v(xdac.casc2)
  let drops[3] = v(xdac.source3) - v(xdac.casc3)
  let drops[4] = v(xdac.source4) - v(xdac.casc4)
  let drops[5] = v(xdac.source5) - v(xdac.casc5)
  let drops[6] = v(xdac.sourceh) - v(xdac.casch)
  let drop_max = vecmax(drops)
  set unit_margin_$setting = "$&unit_min"
  set copy_margin_$setting = "$&copy_min"
  set cascode_margin = "$&cascode_min"
  set switch_drop = "$&drop_max"
  let pc_v = v(pc)
end
let unit_margin_low_mv = 1000 * $unit_margin_0
let unit_margin_high_mv = 1000 * $unit_margin_1
let copy_margin_mv = 1000 * min($copy_margin_0, $copy_margin_1)
let cascode_margin_mv = 1000 * $cascode_margin
let switch_drop_mv = 1000 * $switch_drop
print pc_v unit_margin_low_mv unit_margin_high_mv copy_margin_mv cascode_margin_mv switch_drop_mv

* Repeat the full-scale slope at the edges of the out window
echo "gain at the window edges"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
alter vh dc = 0
alter vout dc = 0.55
op
let edge[0] = i(vout)
alter vout dc = 0.7
op
let edge[1] = i(vout)
alter vc0 dc = vhigh
alter vc1 dc = vhigh
alter vc2 dc = vhigh
alter vc3 dc = vhigh
alter vc4 dc = vhigh
alter vc5 dc = vhigh
alter vout dc = 0.55
op
let edge[2] = i(vout)
alter vout dc = 0.7
op
let edge[3] = i(vout)
alter vout dc = 0.6
let gain_error_low_pct = 100 * ((edge[2] - edge[0]) / 63 / 1u - 1)
let gain_error_high_pct = 100 * ((edge[3] - edge[1]) / 63 / 1u - 1)
print gain_error_low_pct gain_error_high_pct

* Output capacitance at code 42 with half set
echo "output capacitance"
alter vc0 dc = 0
alter vc1 dc = vhigh
alter vc2 dc = 0
alter vc3 dc = vhigh
alter vc4 dc = 0
alter vc5 dc = vhigh
alter vh dc = vhigh
ac lin 1 100meg 100meg
let cout_ff = abs(imag(i(vout))) / (2 * pi * 100e6) * 1e15
print cout_ff

* Drift of the code 42 current over the out range
dc vout 0.5 0.7 0.2
let drift_ua = (i(vout)[1] - i(vout)[0]) * 1e6
print drift_ua

* Sink alone at code 0, sources added at code 63 with half
echo "compliance sweeps"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc3 dc = 0
alter vc5 dc = 0
alter vh dc = 0
dc vout 0.2 1.0 0.005
let sink = -i(vout)
set sinkplot = $curplot
alter vc0 dc = vhigh
alter vc1 dc = vhigh
alter vc2 dc = vhigh
alter vc3 dc = vhigh
alter vc4 dc = vhigh
alter vc5 dc = vhigh
alter vh dc = vhigh
dc vout 0.2 1.0 0.005
let sources = i(vout) + {$sinkplot}.sink
let sink = {$sinkplot}.sink
* Saturation edge where a current leaves its tangent at 0.6 V by 1%
let vsweep = 0.2 + 0.005 * vector(161)
let sinkslope = (sink[82] - sink[78]) / 0.02
let sourceslope = (sources[82] - sources[78]) / 0.02
let sinklow = sink - sink[80] - sinkslope * (vsweep - 0.6) + 0.01 * sink[80]
let sourcelow = sources - sources[80] - sourceslope * (vsweep - 0.6) + 0.01 * sources[80]
meas dc sink_edge when sinklow=0 cross=1
meas dc source_edge when sourcelow=0 cross=last
let sink_margin_mv = (0.5 - sink_edge) * 1000
let source_margin_mv = (source_edge - 0.7) * 1000
print sink_margin_mv source_margin_mv
.endc

.end
