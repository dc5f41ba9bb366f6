* Receiver testbench harness

* gate code pin, one value at every corner
.param vg_code = 4

* reference current with the output resistance and pin capacitance of its source
iref vdda ibias 10u
rref vdda ibias 10meg
cref ibias 0 0.5p

* static gate code pins through their drivers' resistance
vvgc0 vgc0_src 0 {vdd*(vg_code - 2*floor(vg_code/2))}
vvgc1 vgc1_src 0 {vdd*(floor(vg_code/2) - 2*floor(vg_code/4))}
vvgc2 vgc2_src 0 {vdd*(floor(vg_code/4) - 2*floor(vg_code/8))}
vvgc3 vgc3_src 0 {vdd*(floor(vg_code/8) - 2*floor(vg_code/16))}
rvgc0 vgc0_src vg_code0 1k
rvgc1 vgc1_src vg_code1 1k
rvgc2 vgc2_src vg_code2 1k
rvgc3 vgc3_src vg_code3 1k

* photodiode, anode on pd and cathode on vdda
xpd pd vdda photodiode

* receiver
xrx pd ibias vg_code0 vg_code1 vg_code2 vg_code3 code0 code1 code2 code3 code4 code5 half
+ clk cmp capture_q dout vdda vddd 0 rx_analog

* load of the dout pin
cdout dout 0 50f
