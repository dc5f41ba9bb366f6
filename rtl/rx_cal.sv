// Receiver threshold calibration

`timescale 1ns / 1ps

module rx_cal #(
  parameter int unsigned BitCycles   = 4,
  parameter int unsigned CheckCycles = 16,
  parameter int unsigned StepsAbove  = 10,
  parameter int unsigned LosSteps    = 2,
  parameter int unsigned LosWindow   = 64,
  parameter int unsigned LosChanges  = 8,
  parameter int unsigned ServoSteps  = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       los_en,
  input  logic       servo_en,
  output logic [5:0] code,
  output logic       half,
  output logic       cal_done,
  output logic       cal_err,
  output logic       los,
  output logic       servo_run
);

  typedef enum logic [2:0] {
    Search,
    SettleBelow,
    CheckBelow,
    SettleAbove,
    CheckAbove,
    Done,
    Failed
  } state_t;

  localparam int unsigned CountWidth  = $clog2(CheckCycles + 1);
  localparam int unsigned WindowWidth = $clog2(LosWindow);
  localparam int unsigned ChangeWidth = $clog2(LosChanges + 1);
  localparam logic [5:0]  TopCode     = 6'd63 - 6'(StepsAbove);
  localparam logic [5:0]  LosTopCode  = TopCode - 6'(LosSteps);
  localparam logic [5:0]  StepsBelow  = 6'd2;

  state_t                 state;
  logic [1:0]             reset_sync;
  logic                   run_n;
  logic                   cmp_sync;
  logic [2:0]             bit_index;
  logic [CountWidth-1:0]  count;
  logic                   range_err;
  logic                   light_seen;
  logic [5:0]             trial_bit;
  logic [5:0]             kept;
  logic [5:0]             null_code;
  logic [5:0]             top_code;
  logic [5:0]             raised_code;
  logic [5:0]             data_code;
  logic [5:0]             servo_code;
  logic [5:0]             held_code;
  logic                   cmp_last;
  logic                   changed;
  logic [WindowWidth-1:0] window;
  logic [ChangeWidth-1:0] changes;
  logic [ChangeWidth-1:0] window_changes;
  logic                   empty_window;

  // Release reset on the clock
  // rst_n comes from a pin with no timing to clk, so it asserts at once and
  // releases the logic two clock edges after it rises.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Synchronise the slicer output
  // The capture flop beside the slicer is the first synchroniser stage and
  // this register the second.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) cmp_sync <= 1'b0;
    else        cmp_sync <= cmp;
  end

  // Keep the trial bit while the threshold is still below the dark level
  assign trial_bit = 6'b1 << bit_index;
  assign kept      = cmp_sync ? code : (code & ~trial_bit);

  // Leave room above the data threshold for the raised one
  assign top_code = los_en ? LosTopCode : TopCode;

  // Saturate the raised code for a null that the range check let through
  // with the mode off, in case los_en rises after calibration
  assign raised_code = (null_code > LosTopCode) ? 6'd63 : null_code + 6'(StepsAbove + LosSteps);

  // Pick the code that Done holds between window ends
  assign data_code  = null_code + 6'(StepsAbove);
  assign servo_code = null_code + 6'(ServoSteps);
  assign held_code  = servo_en ? servo_code : (los ? raised_code : data_code);

  // Count changes of the synchronised output, saturating at the decision count
  assign changed        = cmp_sync ^ cmp_last;
  assign window_changes = (changes == ChangeWidth'(LosChanges)) ? changes : changes + ChangeWidth'(changed);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state        <= Search;
      code         <= 6'd32;
      null_code    <= 6'd32;
      half         <= 1'b0;
      bit_index    <= 3'd5;
      count        <= '0;
      range_err    <= 1'b0;
      light_seen   <= 1'b0;
      los          <= 1'b0;
      servo_run    <= 1'b0;
      cmp_last     <= 1'b0;
      window       <= '0;
      changes      <= '0;
      empty_window <= 1'b0;
    end else begin
      cmp_last <= cmp_sync;

      case (state)
        Search: begin
          if (count == CountWidth'(BitCycles - 1)) begin
            count <= '0;
            if (bit_index == 3'd0) begin
              // Drop below the null to look for data light
              null_code <= kept;
              range_err <= (kept == 6'd0) || (kept > top_code);
              code      <= (kept > StepsBelow) ? kept - StepsBelow : 6'd0;
              state     <= SettleBelow;
            end else begin
              code      <= kept | (trial_bit >> 1);
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        SettleBelow: begin
          if (count == CountWidth'(BitCycles - 1)) begin
            count <= '0;
            state <= CheckBelow;
          end else begin
            count <= count + 1'b1;
          end
        end

        // Flag a low sample below the null, where the dark level reads high
        CheckBelow: begin
          light_seen <= light_seen | ~cmp_sync;
          if (count == CountWidth'(CheckCycles - 1)) begin
            // Move the threshold above the dark level
            count <= '0;
            half  <= 1'b1;
            code  <= (null_code > TopCode) ? 6'd63 : null_code + 6'(StepsAbove);
            state <= SettleAbove;
          end else begin
            count <= count + 1'b1;
          end
        end

        SettleAbove: begin
          if (count == CountWidth'(BitCycles - 1)) begin
            count <= '0;
            state <= CheckAbove;
          end else begin
            count <= count + 1'b1;
          end
        end

        // Flag a high sample above the dark level
        CheckAbove: begin
          light_seen <= light_seen | cmp_sync;
          if (count == CountWidth'(CheckCycles - 1)) begin
            count <= '0;
            if (range_err || light_seen || cmp_sync) begin
              state <= Failed;
            end else begin
              state     <= Done;
              servo_run <= servo_en;
              // Raise the threshold and report no signal until light is seen
              if (los_en) los <= 1'b1;
              if (servo_en)    code <= servo_code;
              else if (los_en) code <= raised_code;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // Watch for loss of signal in windows of the synchronised output
        // With both modes on, raise los only after two empty windows in a row,
        // because the servo code stays put and gives los no code hysteresis.
        Done: begin
          servo_run <= servo_en;
          if (!los_en) begin
            los          <= 1'b0;
            code         <= servo_en ? servo_code : data_code;
            window       <= '0;
            changes      <= '0;
            empty_window <= 1'b0;
          end else if (window == WindowWidth'(LosWindow - 1)) begin
            window       <= '0;
            changes      <= '0;
            empty_window <= (window_changes == '0);
            if (window_changes == ChangeWidth'(LosChanges)) begin
              los  <= 1'b0;
              code <= servo_en ? servo_code : data_code;
            end else if (window_changes == '0 && (!servo_en || empty_window)) begin
              los  <= 1'b1;
              code <= servo_en ? servo_code : raised_code;
            end else begin
              code <= held_code;
            end
          end else begin
            window  <= window + 1'b1;
            changes <= window_changes;
            code    <= held_code;
          end
        end

        default: ;
      endcase
    end
  end

  assign cal_done = (state == Done);
  assign cal_err  = (state == Failed) || range_err;

endmodule
