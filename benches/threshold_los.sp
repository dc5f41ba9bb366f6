Receiver loss-of-signal levels after a supply ramp and calibration

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.option method=gear reltol=1e-4

* loss-of-signal mode
.param los_en = 1
.param servo_en = 0

* supply ramp, reset and calibration clock
.include benches/ramped.spice

* Run the clock again for 64 cycles under square light, which drops los at the end of
* the window that calibration started (the window's 60th edge here), then stop it again.
vclk_los clk_src clock_cal pulse(0 {vddd} 3195n 100p 100p 4.9n 10n 64)
rclk clk_src clk 200

* Ramp up to 20 uA and back with los high (the deassert level), then square light at
* 20 uA with its edges between clock edges, then the same ramp with los low (the assert
* level, which is the data threshold)
.param ramp_time = 200n
.param raised_start = 2.75u
.param data_start = 3.9u
.csparam ramp_time = {ramp_time}
.csparam raised_start = {raised_start}
.csparam data_start = {data_start}
iphoto vdda pd pwl(0 0 {raised_start} 0 {raised_start + ramp_time} 20u {raised_start + 2*ramp_time} 0
+ {data_start} 0 {data_start + ramp_time} 20u {data_start + 2*ramp_time} 0)
isquare vdda pd pulse(0 20u 3190n 100p 100p 19.9n 40n 17)

.control
set num_threads=1
save v(cmp) v(los) v(vddd_pin) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(half)
let stop_time = data_start + 2*ramp_time + 20n
tran 20p $&stop_time 0 5n

* logic levels
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
let half_value = v(half)/logic_one
let done_value = v(cal_done)/logic_one
let err_value = v(cal_err)/logic_one
let los_value = v(los)/logic_one

* Set each measure to -1 first, because a failed measure keeps its old value.
let cal_code = -1
let cal_half = -1
let cal_done = -1
let cal_err = -1
let raised_los = -1
let data_code = -1
let data_los = -1
let raised_up = -1
let raised_down = -1
let data_up = -1
let data_down = -1

* calibration and los before each ramp
let raised_check = raised_start - 10n
let data_check = data_start - 10n
meas tran cal_code find code_value at=$&raised_check
meas tran cal_half find half_value at=$&raised_check
meas tran cal_done find done_value at=$&raised_check
meas tran cal_err find err_value at=$&raised_check
meas tran raised_los find los_value at=$&raised_check
meas tran data_code find code_value at=$&data_check
meas tran data_los find los_value at=$&data_check

* switching currents of each ramp; their midpoint cancels the slicer's delay
let decision = v(cmp) - 0.5*v(vddd_pin)
let raised_top = raised_start + ramp_time
let data_top = data_start + ramp_time
meas tran raised_up when decision=0 rise=1 td=$&raised_start
meas tran raised_down when decision=0 fall=1 td=$&raised_top
meas tran data_up when decision=0 rise=1 td=$&data_start
meas tran data_down when decision=0 fall=1 td=$&data_top
let deassert_ua = 10*(2*ramp_time + raised_up - raised_down)/ramp_time
let assert_ua = 10*(2*ramp_time + data_up - data_down)/ramp_time

let clean = (cal_done gt 0.5) * (cal_err lt 0.5) * (cal_half gt 0.5)
let modes = (raised_los gt 0.5) * (data_los lt 0.5) * (data_los gt -0.5)
let switched = (raised_up gt 0) * (raised_down gt 0) * (data_up gt 0) * (data_down gt 0)
echo "cal_code = $&cal_code"
echo "data_code = $&data_code"
if clean * modes * switched
  let hysteresis_codes = cal_code - data_code
  let hysteresis_db = 20*log10(deassert_ua/assert_ua)
  let hysteresis_optical_db = 10*log10(deassert_ua/assert_ua)
  echo "deassert_ua = $&deassert_ua"
  echo "assert_ua = $&assert_ua"
  echo "hysteresis_codes = $&hysteresis_codes"
  echo "hysteresis_db = $&hysteresis_db"
  echo "hysteresis_optical_db = $&hysteresis_optical_db"
else
  echo "threshold_los: calibration ended with cal_done $&cal_done and cal_err $&cal_err, los $&raised_los then $&data_los, so no level is given"
end
.endc
.end
