* Calibration code held at one value

* The deck sets cal_code and cal_half.

vcode0 code0 0 {vddd*(cal_code - 2*floor(cal_code/2))}
vcode1 code1 0 {vddd*(floor(cal_code/2) - 2*floor(cal_code/4))}
vcode2 code2 0 {vddd*(floor(cal_code/4) - 2*floor(cal_code/8))}
vcode3 code3 0 {vddd*(floor(cal_code/8) - 2*floor(cal_code/16))}
vcode4 code4 0 {vddd*(floor(cal_code/16) - 2*floor(cal_code/32))}
vcode5 code5 0 {vddd*(floor(cal_code/32) - 2*floor(cal_code/64))}
vhalf half 0 {vddd*cal_half}
vclk clk 0 0
