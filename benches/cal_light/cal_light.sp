Calibration under PRBS7 light at 20 uA

.include benches/rx_cells.spice
.include benches/receiver.spice
.include benches/calibration.spice
.include benches/clocked.spice
.include build/stim/cal_light.inc
.option method=gear reltol=1e-4

* no loss-of-signal mode
.param los_en = 0
.param servo_en = 0

.control
set num_threads=1
save v(dout) v(cal_done) v(cal_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half) v(vddd_pin)
tran 20p 760n 0 50p

* calibration outcome once the sequence has ended
let logic_one = vecmax(v(vddd_pin))
let code_value = (v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/logic_one
meas tran cal_code find code_value at=750n
meas tran cal_half find v(half) at=750n
meas tran cal_done find v(cal_done) at=750n
meas tran cal_err find v(cal_err) at=750n
let cal_flagged = (cal_err gt 0.5*logic_one) * (cal_done lt 0.5*logic_one)

echo "cal_code = $&cal_code"
echo "cal_done_v = $&cal_done"
echo "cal_err_v = $&cal_err"
echo "cal_flagged = $&cal_flagged"
.endc
.end
