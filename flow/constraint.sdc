# rx_cal constraints

# Load the helper that counts port budgets from the clock tree's mean arrival
source /opt/signoff/sdc.tcl

# Define the 100 MHz calibration clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a buffer and load the outputs
set inputs [get_ports {rst_n cmp los_en servo_en}]
set outputs [get_ports {code[*] half cal_done cal_err los servo_run}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs

# Give every port 2 ns outside the block. cmp is the Q of the capture flop
# beside the slicer, launched on clk, so it is timed as a synchronous input
# into the second synchroniser stage. rst_n is released long after the
# supplies settle, but its recovery check still needs a bound. code and half
# drive the DAC's input buffers, and cal_done and cal_err an output pad, which
# need the 2 ns. los_en and servo_en are static pins and los and servo_run go
# to output pads, and all four take the same budget.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
