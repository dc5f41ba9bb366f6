Receiver decision threshold after a supply ramp and calibration

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.option method=gear reltol=1e-4

* no loss-of-signal mode
.param los_en = 0
.param servo_en = 0

* supply ramp, reset and calibration clock
.include benches/ramped.spice
rclk clock_cal clk 200

* Photocurrent sweeps from -12 to 12 uA and back in reset, where the code is 32 with
* half low, then ramps up to 20 uA and back after calibration, 200 ns each way. The
* sweep sinks current because the offset can be negative, and it starts 250 ns after
* the supplies are valid, when the DAC's bias nodes have settled within 1 mV.
.param sweep_start = 1.25u
.param sweep_span = 12u
.param sweep_time = 300n
.param ramp_start = 2.75u
.param ramp_time = 200n
.csparam sweep_up = {sweep_start + 20n}
.csparam sweep_span = {sweep_span}
.csparam sweep_time = {sweep_time}
.csparam ramp_start = {ramp_start}
.csparam ramp_time = {ramp_time}
iphoto vdda pd pwl(0 0 {sweep_start} 0 {sweep_start + 20n} {-sweep_span}
+ {sweep_start + 20n + sweep_time} {sweep_span} {sweep_start + 20n + 2*sweep_time} {-sweep_span}
+ {sweep_start + 40n + 2*sweep_time} 0
+ {ramp_start} 0 {ramp_start + ramp_time} 20u {ramp_start + 2*ramp_time} 0)

.control
set num_threads=1
save v(cmp) v(vddd_pin) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(xrx.xcore.tia_out) v(xrx.xcore.rep_out)
* The clock's corners set the time points of calibration; the 5 ns limit holds the
* step in the quiet supply ramp, reset, sweep and ramp, which are linear or settled.
tran 20p 3.2u 0 5n

* logic levels
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
let half_value = v(half)/logic_one
let done_value = v(cal_done)/logic_one
let err_value = v(cal_err)/logic_one

* Set each measure to -1 first, because a failed measure keeps its old value.
* This overwrites the node vectors cal_done and cal_err, which are read above.
let cal_code = -1
let cal_half = -1
let cal_done = -1
let cal_err = -1
let sweep_code = -1
let sweep_half = -1
let balance_up = -1
let balance_down = -1
let switch_up = -1
let switch_down = -1

* calibration result
meas tran cal_code find code_value at=2.74u
meas tran cal_half find half_value at=2.74u
meas tran cal_done find done_value at=2.74u
meas tran cal_err find err_value at=2.74u

* offset before calibration, where the stages balance during the sweep
let sweep_top = sweep_up + sweep_time
let sweep_end = sweep_top + sweep_time
let sweep_span_ua = 1e6*sweep_span
let stage_difference = v(xrx.xcore.tia_out) - v(xrx.xcore.rep_out)
meas tran sweep_code find code_value at=$&sweep_top
meas tran sweep_half find half_value at=$&sweep_top
meas tran balance_up when stage_difference=0 cross=1 from=$&sweep_up to=$&sweep_top
meas tran balance_down when stage_difference=0 cross=1 from=$&sweep_top to=$&sweep_end
let balance_up_ua = sweep_span_ua*(2*(balance_up - sweep_up)/sweep_time - 1)
let balance_down_ua = sweep_span_ua*(1 - 2*(balance_down - sweep_top)/sweep_time)
let offset_ua = (balance_up_ua + balance_down_ua)/2

* switching currents on the way up and down; their midpoint cancels the slicer's delay
let decision = v(cmp) - 0.5*v(vddd_pin)
let ramp_top = ramp_start + ramp_time
let ramp_end = ramp_start + 2*ramp_time
meas tran switch_up when decision=0 rise=1 td=$&ramp_start
meas tran switch_down when decision=0 fall=1 td=$&ramp_top
let current_up_ua = 20*(switch_up - ramp_start)/ramp_time
let current_down_ua = 20*(ramp_end - switch_down)/ramp_time
let threshold_ua = (current_up_ua + current_down_ua)/2
let error_ua = abs(threshold_ua - 10)
let hysteresis_ua = current_up_ua - current_down_ua

* Report error and offset only for a clean calibration that did not saturate
let calibrated = (cal_code gt -0.5) * (cal_half gt -0.5) * (cal_done gt -0.5) * (cal_err gt -0.5)
let swept = (sweep_code gt -0.5) * (sweep_half gt -0.5) * (balance_up gt 0) * (balance_down gt 0)
let switched = (switch_up gt 0) * (switch_down gt 0)
let code_rounded = floor(cal_code + 0.5)
let saturated = (code_rounded le 10) + (code_rounded ge 63)
let clean = (cal_done gt 0.5) * (cal_err lt 0.5)
let reset_held = (abs(sweep_code - 32) lt 0.5) * (sweep_half lt 0.5)
if calibrated
  echo "cal_code = $&cal_code"
  echo "cal_half = $&cal_half"
  echo "cal_done = $&cal_done"
  echo "cal_err = $&cal_err"
  if switched
    echo "threshold_ua = $&threshold_ua"
    echo "hysteresis_ua = $&hysteresis_ua"
  end
  if saturated
    echo "threshold: the search saturated at code $&code_rounded, so no error or offset is given"
  else
    if clean
      if swept * reset_held * switched
        echo "error_ua = $&error_ua"
        echo "offset_ua = $&offset_ua"
      else
        echo "threshold: the sweep or the ramp was not measured at code 32 with half low, so no error or offset is given"
      end
    else
      echo "threshold: calibration ended with cal_done $&cal_done and cal_err $&cal_err, so no error or offset is given"
    end
  end
else
  echo "threshold: the calibration result was not measured, so no figure is given"
end
.endc
.end
