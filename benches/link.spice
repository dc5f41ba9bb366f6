* Link testbench: calibration, then the PRBS record

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.include benches/clocked.spice
.option method=gear reltol=1e-4

* no loss-of-signal mode
.param los_en = 0
.param servo_en = 0

.control
set num_threads=1
save v(dout) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(vdda_pin) v(vddd_pin) v(vdda) i(vvdda) i(vvddd) v(pd) v(xrx.xcore.tia_out) v(xrx.xcore.rep_out)
let stop_time = t_data_end + 12n
* The step limit acts only in quiet stretches: the corners of the clock and of the
* photocurrent record set a time point at every edge, and the truncation-error control
* sets the step through it. 1 ns gave the same errors, eye, power and recovery as 100 ps
* in four link runs (Design failures, section "Testbenches"), with half the time points of
* a 50 ps limit.
tran 20p $&stop_time 0 1n

* calibration result just before the light starts
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
let half_value = v(half)/logic_one
let done_value = v(cal_done)/logic_one
let err_value = v(cal_err)/logic_one
let cal_time = t_data_start - 10n
meas tran cal_code find code_value at=$&cal_time
meas tran cal_half find half_value at=$&cal_time
meas tran cal_done find done_value at=$&cal_time
meas tran cal_err find err_value at=$&cal_time

* supply power while receiving
let supply_power = -(v(vdda_pin)*i(vvdda) + v(vddd_pin)*i(vvddd))
meas tran power_w avg supply_power from=$&t_data_start to=$&t_data_end
let power_mw = 1000*power_w

* input and output swing, and recovery after the longest run of ones
let stage_difference = v(xrx.xcore.tia_out) - v(xrx.xcore.rep_out)
meas tran pd_min_v min v(pd) from=$&t_data_start to=$&t_data_end

* photodiode reverse bias, smallest while pd is highest in a run of ones
let pd_bias = v(vdda) - v(pd)
meas tran pd_bias_min_v min pd_bias from=$&t_data_start to=$&t_data_end
meas tran tia_out_min_v min v(xrx.xcore.tia_out) from=$&t_data_start to=$&t_data_end
meas tran recovered when stage_difference=0 rise=1 td=$&t_ones_end
let recovery_ps = 1e12*(recovered - t_ones_end)

* calibration finished and clean before the data
let cal_ready = (cal_done gt 0.5) * (cal_err lt 0.5)

echo "cal_code = $&cal_code"
echo "cal_half = $&cal_half"
echo "cal_done = $&cal_done"
echo "cal_err = $&cal_err"
echo "cal_ready = $&cal_ready"
echo "power_mw = $&power_mw"
echo "pd_min_v = $&pd_min_v"
echo "pd_bias_min_v = $&pd_bias_min_v"
echo "tia_out_min_v = $&tia_out_min_v"
echo "recovery_ps = $&recovery_ps"

* record for the error counter
set wr_vecnames
set wr_singlescale
wrdata dout.txt v(dout)

* Write the slicer input and the calibration for the datasheet
let slicer_input = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
wrdata slicer_input.txt slicer_input
wrdata calibration.txt code_value done_value err_value
.endc
