Receiver loss of signal, 13 uA PRBS7 after calibration and then dark

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.include benches/clocked.spice
.include build/stim/los13.inc
.option method=gear reltol=1e-4

* loss-of-signal mode
.param los_en = 1
.param servo_en = 0

.control
set num_threads=1
save v(dout) v(los) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(vddd_pin) v(vdda) v(pd)
* Stop 1.5 us after the light's loss, the longest that the assert time may take,
* so that a late assert still shows in the record.
let stop_time = t_data_end + 1.52u
tran 20p $&stop_time 0 1n

* logic levels
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
let half_value = v(half)/logic_one
let done_value = v(cal_done)/logic_one
let err_value = v(cal_err)/logic_one
let los_value = v(los)/logic_one

* Set each measure to -1 first, because a failed measure keeps its old value.
let cal_code = -1
let cal_done = -1
let cal_err = -1
let los_before = -1
let los_fall = -1
let data_code = -1
let los_rise = -1
let raised_code = -1

* calibration and los just before the light
let cal_time = t_data_start - 10n
meas tran cal_code find code_value at=$&cal_time
meas tran cal_done find done_value at=$&cal_time
meas tran cal_err find err_value at=$&cal_time
meas tran los_before find los_value at=$&cal_time

* deassert under light, with the code it returns to
meas tran los_fall when los_value=0.5 fall=1 td=$&t_data_start
let data_time = los_fall + 30n
meas tran data_code find code_value at=$&data_time

* assert after the light's loss, with the code it raises
meas tran los_rise when los_value=0.5 rise=1 td=$&t_data_end
let raised_time = los_rise + 30n
if (los_rise gt 0) * (raised_time lt stop_time)
  meas tran raised_code find code_value at=$&raised_time
end

let cal_ready = (cal_done gt 0.5) * (cal_err lt 0.5) * (los_before gt 0.5)

* photodiode reverse bias, smallest while pd is highest
let pd_bias = v(vdda) - v(pd)
meas tran pd_bias_min_v min pd_bias from=$&t_data_start to=$&t_data_end

echo "cal_code = $&cal_code"
echo "pd_bias_min_v = $&pd_bias_min_v"
echo "cal_ready = $&cal_ready"
if (cal_ready gt 0.5) * (los_fall gt 0)
  let deassert_ns = 1e9*(los_fall - t_data_start)
  let hysteresis_codes = cal_code - data_code
  echo "deassert_ns = $&deassert_ns"
  echo "hysteresis_codes = $&hysteresis_codes"
else
  echo "los: no deassert under the light after a clean calibration with los high, so no deassert time is given"
end
if (los_fall gt 0) * (los_rise gt 0) * (raised_code gt 0)
  let assert_ns = 1e9*(los_rise - t_data_end)
  echo "assert_ns = $&assert_ns"
  echo "raised_code = $&raised_code"
else
  echo "los: no assert after the light's loss, so no assert time is given"
end

* records for the error counter, which checks the data after los falls
set wr_vecnames
set wr_singlescale
wrdata dout.txt v(dout)
wrdata los.txt v(los)

* Write the code and los for the datasheet's timing diagram
wrdata los_timing.txt code_value los_value
.endc
.end
