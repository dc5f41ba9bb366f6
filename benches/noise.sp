Receiver input-referred noise at the slicer input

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

* Sweep the photocurrent through the balance point
dc iphoto 0 25u 0.05u

* Name the first pair's outputs
* The extracted core is flat (xslicer_n1p) and the schematic keeps the slicer instance
* (xslicer.n1p), so take whichever pair of vectors the sweep holds.
set flat_p = "$?&xrx.xcore.xslicer_n1p"
set flat_m = "$?&xrx.xcore.xslicer_n1m"
set nested_p = "$?&xrx.xcore.xslicer.n1p"
set nested_m = "$?&xrx.xcore.xslicer.n1m"
let flat = $flat_p * $flat_m
let nested = $nested_p * $nested_m
if flat
  set n1p = xrx.xcore.xslicer_n1p
  set n1m = xrx.xcore.xslicer_n1m
end
if nested
  set n1p = xrx.xcore.xslicer.n1p
  set n1m = xrx.xcore.xslicer.n1m
end

if flat + nested = 0
  echo "noise: neither xrx.xcore.xslicer_n1p/n1m (extracted) nor xrx.xcore.xslicer.n1p/n1m (schematic) is in the netlist, so no noise figure is given"
else

* Find the photocurrent that balances the first pair
let pair_out = v($n1p) - v($n1m)
meas dc balance_a when pair_out=0 cross=1
set balance_found = "$?&balance_a"
if $balance_found = 0
  echo "noise: the first pair does not balance below 25 uA"
  let balance_a = 0
end
let balance_ua = 1e6*balance_a
echo "balance_ua = $&balance_ua"
alter iphoto dc = $&balance_a
op
let pair_offset_mv = 1000*abs(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
echo "pair_offset_mv = $&pair_offset_mv"
set pair_offset = "$&pair_offset_mv"

* Noise at the first pair's output
noise v($n1p, $n1m) iphoto dec 40 1meg 1g

* Gains of the pair and of the whole front end at each frequency
ac dec 40 1meg 1g
let slicer_input = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let pair_gain = abs((v($n1p) - v($n1m))/slicer_input)
let transimpedance = mag(slicer_input)
meas ac zt_low find transimpedance at=10meg
set zt_found = "$?&zt_low"
if $zt_found = 0
  echo "noise: the transimpedance at 10 MHz was not measured"
  let zt_low = 1
end

* Refer the noise to the slicer input, integrate to 1 GHz, divide by the midband transimpedance
let input_power = (noise1.onoise_spectrum/pair_gain)^2
let input_integral = integ(input_power)
let vin_rms = sqrt(input_integral[length(input_integral) - 1])
let in_rms_ua = 1e6*vin_rms/zt_low
let vin_rms_mv = 1000*vin_rms
echo "vin_rms_mv = $&vin_rms_mv"
* Write the input-referred density for the datasheet
let input_density = sqrt(input_power)/zt_low
set wr_vecnames
set wr_singlescale
wrdata noise.txt input_density

if $balance_found = 0 | $zt_found = 0
  echo "noise: a measure failed, so no noise figure is given"
else
  if $pair_offset > 1
    echo "noise: the first pair is not balanced within 1 mV, so no noise figure is given"
  else
    echo "in_rms_ua = $&in_rms_ua"
  end
end

end
.endc
.end
