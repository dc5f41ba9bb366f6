* Calibration logic in co-simulation

* The deck sets los_en, 1 for loss-of-signal mode and 0 for none, and
* servo_en, 1 for servo mode and 0 for none.

* static mode pins through their drivers' resistance
vlos_en los_en_src 0 {vddd*los_en}
rlos_en los_en_src los_en 1k
vservo_en servo_en_src 0 {vddd*servo_en}
rservo_en servo_en_src servo_en 1k

* Drive the logic's inputs through threshold bridges at half the logic supply
* The clock and the capture flop's Q take the same input delay, as they would
* with the flop on the logic's clock tree. The logic then samples Q one cycle
* after the flop took it, with the flop's clock-to-Q as hold margin.
abridge_in [clk rst_n capture_q los_en servo_en] [logic_clk logic_rst_n logic_cmp logic_los_en logic_servo_en]
+ bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* Load the capture flop's Q and the mode pins with the logic's input pins
cpin_cmp capture_q 0 3f
cpin_los_en los_en 0 3f
cpin_servo_en servo_en 0 3f

acal [logic_clk logic_rst_n logic_cmp logic_los_en logic_servo_en]
+ [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_err logic_los
+ logic_servo_run]
+ rx_cal_logic
.model rx_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_cal_cosim.vvp"]

* Give the outputs the edges of a standard-cell register
abridge_out [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_err logic_los
+ logic_servo_run]
+ [code5_src code4_src code3_src code2_src code1_src code0_src half_src cal_done cal_err los servo_run] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p

rcode0 code0_src code0 500
rcode1 code1_src code1 500
rcode2 code2_src code2 500
rcode3 code3_src code3 500
rcode4 code4_src code4 500
rcode5 code5_src code5 500
rhalf half_src half 500
