* Calibration logic in co-simulation

* Drive the logic's inputs through threshold bridges at half the logic supply
* The clock and the capture flop's Q take the same input delay, as they would
* with the flop on the logic's clock tree. The logic then samples Q one cycle
* after the flop took it, with the flop's clock-to-Q as hold margin.
abridge_in [clk rst_n capture_q] [logic_clk logic_rst_n logic_cmp] bridge_in
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* Load the capture flop's Q with the logic's input pin
cpin_cmp capture_q 0 3f

acal [logic_clk logic_rst_n logic_cmp]
+ [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_err]
+ rx_cal_logic
.model rx_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rx_cal_cosim.vvp"]

* Give the outputs the edges of a standard-cell register
abridge_out [logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_half logic_done logic_err]
+ [code5_src code4_src code3_src code2_src code1_src code0_src half_src cal_done cal_err] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p

rcode0 code0_src code0 500
rcode1 code1_src code1 500
rcode2 code2_src code2 500
rcode3 code3_src code3 500
rcode4 code4_src code4 500
rcode5 code5_src code5 500
rhalf half_src half 500
