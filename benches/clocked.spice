* Supplies, clock and reset of the clocked receiver benches

* supplies with bond resistance
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda 0.5
vvddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 0.5

* calibration clock and reset through their drivers
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 60n 0 60.1n {vddd})
rrst rst_src rst_n 1k
