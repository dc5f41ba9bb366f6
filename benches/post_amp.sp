Limiting amplifier gain, bandwidth, limit and offset in the receiver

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

* Sweep the photocurrent through both balance points
dc iphoto -10u 40u 0.02u

* Name the slicer's nets
* The extracted core is flat (xslicer_limp) and the schematic keeps the slicer instance
* (xslicer.limp), so take whichever set of vectors the sweep holds.
set flat_p = "$?&xrx.xcore.xslicer_limp"
set flat_m = "$?&xrx.xcore.xslicer_n1m"
set nested_p = "$?&xrx.xcore.xslicer.limp"
set nested_m = "$?&xrx.xcore.xslicer.n1m"
let flat = $flat_p * $flat_m
let nested = $nested_p * $nested_m
if flat + nested = 0
  echo "error: neither xrx.xcore.xslicer_limp (extracted) nor xrx.xcore.xslicer.limp (schematic) is in the netlist"
  quit 1
end
if flat
  set n1p = xrx.xcore.xslicer_n1p
  set n1m = xrx.xcore.xslicer_n1m
  set limp = xrx.xcore.xslicer_limp
  set limm = xrx.xcore.xslicer_limm
end
if nested
  set n1p = xrx.xcore.xslicer.n1p
  set n1m = xrx.xcore.xslicer.n1m
  set limp = xrx.xcore.xslicer.limp
  set limm = xrx.xcore.xslicer.limm
end

* Find where the first pair and the amplifier balance
let pair_out = v($n1p) - v($n1m)
let amp_out = v($limp) - v($limm)
let pair_balance = -1
let amp_balance = -1
meas dc pair_balance when pair_out=0 cross=1
meas dc amp_balance when amp_out=0 cross=1
if pair_balance lt -0.5 or amp_balance lt -0.5
  echo "error: the first pair or the amplifier does not balance between -10 and 40 uA"
  quit 1
end
let offset_ua = 1e6*(amp_balance - pair_balance)
echo "offset_ua = $&offset_ua"

* Read the limit at the sweep's ends, 10 uA and more from the threshold
let limit_high_mv = 1000*amp_out[length(amp_out) - 1]
let limit_low_mv = 1000*amp_out[0]
echo "limit_high_mv = $&limit_high_mv"
echo "limit_low_mv = $&limit_low_mv"

* Gain and bandwidth from the slicer input to the converter input
alter iphoto dc = $&amp_balance
ac dec 40 1meg 20g
let slicer_input = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let chain = (v($limp) - v($limm))/slicer_input
let pair = (v($n1p) - v($n1m))/slicer_input
let chain_db = db(chain)
let gain_db = chain_db[0]
let corner_db = gain_db - 3
let bw_hz = -1
meas ac bw_hz when chain_db=corner_db fall=1
if bw_hz lt 0
  echo "error: no -3 dB point below 20 GHz"
  quit 1
end
let bw_ghz = bw_hz/1e9
let pair_gain = mag(pair[0])
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "pair_gain = $&pair_gain"
.endc
.end
