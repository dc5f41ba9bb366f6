* Receiver analog top

* Wire load estimates on the nets between blocks. The core's own wiring comes
* from its extracted layout.
.param wire_pd = 10f
.param wire_rep_in = 10f
.param wire_bias = 20f
.param wire_vg = 10f
.param wire_code = 5f
.param wire_out = 10f
.param wire_dout = 20f
.param wire_capture = 10f

.subckt rx_analog pd ibias vg_code0 vg_code1 vg_code2 vg_code3
+ code0 code1 code2 code3 code4 code5 half clk cmp capture_q dout vdda vddd vss

* analog blocks
xcore pd rep_in vg cmp ntail vdda vddd vss rx_core
xdac rep_in dac0 dac1 dac2 dac3 dac4 dac5 dac_half pb pc nb vdda vss cal_dac
xbias ibias nb pb pc ntail vdda vss bias
xgate vg_code0 vg_code1 vg_code2 vg_code3 vg vdda vss gate_bias

* calibration code drivers
xbuf0 dac0 code0 vddd vss sg13g2_buf_1
xbuf1 dac1 code1 vddd vss sg13g2_buf_1
xbuf2 dac2 code2 vddd vss sg13g2_buf_1
xbuf3 dac3 code3 vddd vss sg13g2_buf_1
xbuf4 dac4 code4 vddd vss sg13g2_buf_1
xbuf5 dac5 code5 vddd vss sg13g2_buf_1
xbufh dac_half half vddd vss sg13g2_buf_1

* slicer output loads: capture flop for rx_cal and output buffer
xcapture capture_q capture_qn clk cmp vddd vddd vss sg13g2_dfrbp_1
xdriver dout cmp vddd vss sg13g2_buf_4

* wire estimates
cw_pd pd vss {wire_pd}
cw_rep_in rep_in vss {wire_rep_in}
cw_nb nb vss {wire_bias}
cw_pb pb vss {wire_bias}
cw_pc pc vss {wire_bias}
cw_ntail ntail vss {wire_bias}
cw_vg vg vss {wire_vg}
cw_dac0 dac0 vss {wire_code}
cw_dac1 dac1 vss {wire_code}
cw_dac2 dac2 vss {wire_code}
cw_dac3 dac3 vss {wire_code}
cw_dac4 dac4 vss {wire_code}
cw_dac5 dac5 vss {wire_code}
cw_dach dac_half vss {wire_code}
cw_cmp cmp vss {wire_out}
cw_dout dout vss {wire_dout}
cw_capture capture_q vss {wire_capture}

.ends rx_analog
