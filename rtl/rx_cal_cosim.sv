// Calibration logic for ngspice co-simulation

`timescale 1ns / 1ps

module rx_cal_cosim (
  input  logic [3:0] pins_in,
  output logic [9:0] pins_out
);

  // Pack ports as single vectors because the simulator bridge keeps their order
  rx_cal calibration (
    .clk      (pins_in[3]),
    .rst_n    (pins_in[2]),
    .cmp      (pins_in[1]),
    .los_en   (pins_in[0]),
    .code     (pins_out[9:4]),
    .half     (pins_out[3]),
    .cal_done (pins_out[2]),
    .cal_err  (pins_out[1]),
    .los      (pins_out[0])
  );

endmodule
