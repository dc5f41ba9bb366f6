* Receiver blocks and the photodiode model

.include benches/photodiode.spice
.include cells/rx_analog.spice
.include cells/rx_core.spice
.include cells/cal_dac.spice
.include cells/bias.spice
.include cells/gate_bias.spice
