Receiver decision threshold after a supply ramp and calibration

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.option method=gear reltol=1e-4

* both supplies ramp in 1 us
vvdda vdda_pin 0 pwl(0 0 1u {vdd})
rvdda vdda_pin vdda 0.5
vvddd vddd_pin 0 pwl(0 0 1u {vddd})
rvddd vddd_pin vddd 0.5

* Release reset the minimum reset time (1 us) after both supplies are valid
vrst rst_src 0 pwl(0 0 2u 0 2.0001u {vddd})
rrst rst_src rst_n 1k

* Run the clock for the first 50 ns, then only from 50 ns before reset is released until
* calibration is done, stopping in the low phase. Reset holds every register, so the edges
* in between would change nothing and cost most of the run time.
vclk clock_free 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
bclk clk_src 0 v = (time < 50n || (time > 1.95u && time < 2.702u)) ? v(clock_free) : 0
rclk clk_src clk 200

* photocurrent ramps up to 20 uA and back, 200 ns each way
.param ramp_start = 2.75u
.param ramp_time = 200n
.csparam ramp_start = {ramp_start}
.csparam ramp_time = {ramp_time}
iphoto vdda pd pwl(0 0 {ramp_start} 0 {ramp_start + ramp_time} 20u {ramp_start + 2*ramp_time} 0)

.control
set num_threads=1
save v(cmp) v(vddd_pin) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
tran 20p 3.2u 0 1n

* calibration result
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
let half_value = v(half)/logic_one
let done_value = v(cal_done)/logic_one
let err_value = v(cal_err)/logic_one
meas tran cal_code find code_value at=2.74u
meas tran cal_half find half_value at=2.74u
meas tran cal_done find done_value at=2.74u
meas tran cal_err find err_value at=2.74u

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
let offset_ua = 32 - (cal_code - 10) - 0.5

echo "cal_code = $&cal_code"
echo "cal_half = $&cal_half"
echo "cal_done = $&cal_done"
echo "cal_err = $&cal_err"
echo "threshold_ua = $&threshold_ua"
echo "error_ua = $&error_ua"
echo "hysteresis_ua = $&hysteresis_ua"
echo "offset_ua = $&offset_ua"
.endc
.end
