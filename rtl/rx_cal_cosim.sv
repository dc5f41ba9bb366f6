// Calibration logic for ngspice co-simulation

`timescale 1ns / 1ps

module rx_cal_cosim (
  input  logic [4:0]  pins_in,
  output logic [10:0] pins_out
);

  // Pack ports as single vectors because the simulator bridge keeps their order
  rx_cal calibration (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .cmp       (pins_in[2]),
    .los_en    (pins_in[1]),
    .servo_en  (pins_in[0]),
    .code      (pins_out[10:5]),
    .half      (pins_out[4]),
    .cal_done  (pins_out[3]),
    .cal_err   (pins_out[2]),
    .los       (pins_out[1]),
    .servo_run (pins_out[0])
  );

endmodule
