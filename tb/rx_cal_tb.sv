// Calibration logic testbench

`timescale 1ns / 1ps

module rx_cal_tb;

  localparam real ClockPeriod  = 10.0;
  localparam real BitPeriod    = 0.8;
  localparam real SettleDelay  = 12.0;
  localparam real CaptureDelay = 0.3;
  localparam real LightUa      = 20.0;
  localparam int  RunCycles    = 80;
  localparam int  StepsAbove   = 10;
  localparam int  LosSteps     = 2;
  localparam int  ServoSteps   = 3;
  localparam int  LosWindow    = 64;
  localparam int  SearchEnd    = 3 + 2 + 24;
  localparam real LosTimeNs    = 1500.0;

  logic       clk;
  logic       rst_n;
  logic       slicer_out;
  logic       cmp;
  logic [5:0] code;
  logic       half;
  logic       cal_done;
  logic       cal_err;
  logic       los_en;
  logic       los;
  logic       servo_en;
  logic       servo_run;

  real    offset_ua;
  real    threshold_ua;
  real    photo_ua;
  real    light_ua = LightUa;
  real    bit_ns = BitPeriod;
  logic   clock_on;
  logic   light_on;
  logic   light_steady = 1'b0;
  logic   reset_seen;
  logic   [6:0] lfsr;
  integer failures;
  integer unknown_outputs;
  integer undetected_light;
  integer light_stop_cases;
  real    worst_residual_ua;
  integer cases;
  integer los_cases;
  real    worst_assert_ns;
  real    worst_deassert_ns;
  integer servo_cases = 0;
  integer servo_run_errors = 0;
  integer servo_off_cycles = 0;
  real    done_ns = 0.0;
  logic   done_last = 1'b0;

  rx_cal dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .los_en    (los_en),
    .servo_en  (servo_en),
    .code      (code),
    .half      (half),
    .cal_done  (cal_done),
    .cal_err   (cal_err),
    .los       (los),
    .servo_run (servo_run)
  );

  // Clock that can be stopped
  initial clk = 1'b0;
  always begin
    #(ClockPeriod / 2);
    if (clock_on) clk = ~clk;
  end

  // PRBS7 light, 1.25 Gb/s unless a case sets another rate, or steady light
  initial lfsr = 7'h7f;
  always begin
    #(bit_ns);
    lfsr     = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    photo_ua = (light_on && (lfsr[0] || light_steady)) ? light_ua : 0.0;
  end

  // Front end: threshold follows the DAC after the analog settling time
  always @(code or half) begin
    #(SettleDelay);
    threshold_ua = $itor(code) - 32.0 + (half ? 0.5 : 0.0) + offset_ua;
  end

  always @(photo_ua or threshold_ua) slicer_out = (photo_ua > threshold_ua);

  // Capture flop beside the slicer, which feeds the logic
  always @(posedge clk) cmp <= #(CaptureDelay) slicer_out;

  // Count unknown outputs at every clock edge once reset has been asserted
  always @(clk) begin
    if (reset_seen && ((^{code, half, cal_done, cal_err, los, servo_run}) === 1'bx)) unknown_outputs = unknown_outputs + 1;
  end

  // Note the clock edge that entered Done, where the first window starts
  always @(negedge clk) begin
    if (cal_done === 1'b1 && !done_last) done_ns = $realtime - ClockPeriod / 2;
    done_last = (cal_done === 1'b1);
  end

  // Count the cycles that servo_en has been low
  always @(posedge clk) servo_off_cycles <= servo_en ? 0 : servo_off_cycles + 1;

  // Allow servo_run high only in Done with servo_en high at the last edge
  always @(negedge clk) begin
    if (reset_seen && servo_run !== 1'b0 && (cal_done !== 1'b1 || servo_off_cycles > 0)) begin
      if (servo_run_errors == 0) fail("servo_run high outside Done or with the servo off");
      servo_run_errors = servo_run_errors + 1;
    end
  end

  // Calibrate once; light_cycles > 0 turns the light off that many cycles after reset
  task automatic run_calibration(input real offset, input logic light, input int light_cycles = 0);
    offset_ua    = offset;
    threshold_ua = offset;
    light_ua     = LightUa;
    light_on     = light;
    clock_on     = 1'b1;
    rst_n        = 1'b0;
    #(3 * ClockPeriod);
    rst_n = 1'b1;
    if (light_cycles > 0) begin
      #(light_cycles * ClockPeriod);
      light_on = 1'b0;
      #((RunCycles - light_cycles) * ClockPeriod);
    end else begin
      #(RunCycles * ClockPeriod);
    end
  endtask

  // Reset after a clean calibration in the mode set, then calibrate again
  task automatic check_reset(input string mode);
    run_calibration(2.6, 1'b0);
    cases = cases + 1;
    if (los !== los_en || servo_run !== servo_en) fail({"outputs before the reset in ", mode});
    rst_n = 1'b0;
    #(ClockPeriod / 4);
    if (los !== 1'b0 || servo_run !== 1'b0 || code !== 6'd32 || half !== 1'b0 || cal_done !== 1'b0)
      fail({"reset in ", mode, " left the outputs set"});
    #(ClockPeriod);
    rst_n = 1'b1;
    #(RunCycles * ClockPeriod);
    if (!cal_done || cal_err || los !== los_en || servo_run !== servo_en)
      fail({"calibration after a reset in ", mode});
  endtask

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s: offset %0.2f uA, code %0d, half %0b, done %0b, err %0b, los_en %0b, los %0b, servo_en %0b, servo_run %0b",
             what, offset_ua, code, half, cal_done, cal_err, los_en, los, servo_en, servo_run);
  endtask

  // Check one dark calibration against the threshold it should reach
  task automatic check_dark(input real offset);
    real  final_ua;
    logic in_range;
    run_calibration(offset, 1'b0);
    cases    = cases + 1;
    final_ua = $itor(code) - 32.0 + (half ? 0.5 : 0.0) + offset;
    in_range = (offset > -21.5) && (offset < 30.5);
    if (in_range) begin
      if (!cal_done || cal_err) fail("dark calibration did not finish cleanly");
      else if (final_ua < 9.5 || final_ua > 10.5) fail("threshold outside 9.5 to 10.5 uA");
    end else if (offset < -23.0 || offset > 31.5) begin
      if (cal_done || !cal_err) fail("out-of-range offset not flagged");
    end
  endtask

  // Dark null of an offset, where the threshold lies between -1 and 0 uA
  function automatic integer dark_null(input real offset);
    dark_null = $rtoi($floor(32.0 - offset));
  endfunction

  // Light during calibration must be flagged wherever the checks can see it
  task automatic check_light(input real offset);
    real final_ua;
    run_calibration(offset, 1'b1);
    cases    = cases + 1;
    final_ua = $itor(code) - 32.0 + (half ? 0.5 : 0.0) + offset;
    if (cal_done) begin
      if (final_ua < LightUa) fail("light during calibration not flagged");
      undetected_light = undetected_light + 1;
      $display("MISS light escaped both checks: offset %0.2f uA, null lifted by %0d codes, threshold %0.2f uA",
               offset, $signed({1'b0, code}) - StepsAbove - dark_null(offset), final_ua);
    end else if (!cal_err) begin
      fail("calibration under light neither done nor flagged");
    end
  endtask

  // Light that stops right after the search may lift the threshold by two codes at most
  task automatic check_light_stop(input real offset);
    real residual_ua;
    run_calibration(offset, 1'b1, SearchEnd - 3);
    cases            = cases + 1;
    light_stop_cases = light_stop_cases + 1;
    residual_ua = $itor(code) - 32.0 + (half ? 0.5 : 0.0) + offset - 10.0;
    if (cal_done && !cal_err) begin
      if (residual_ua > worst_residual_ua) worst_residual_ua = residual_ua;
      if (residual_ua > 2.5) fail("light that stopped after the search lifted the threshold by more than 2.5 uA");
    end else if (!cal_err) begin
      fail("calibration after light that stopped neither done nor flagged");
    end
  endtask

  // Threshold that the code and half give, in uA above the dark level
  function automatic real threshold_now();
    threshold_now = $itor(code) - 32.0 + (half ? 0.5 : 0.0) + offset_ua;
  endfunction

  // Wait for los to reach a level and return the time taken, or -1 after the limit
  task automatic wait_los(input logic level, input real limit_ns, output real waited_ns);
    real started;
    started = $realtime;
    waited_ns = -1.0;
    while ($realtime - started < limit_ns) begin
      #(ClockPeriod / 2);
      if (los === level) begin
        waited_ns = $realtime - started;
        break;
      end
    end
  endtask

  // Hold los at one level for several windows of light
  task automatic check_los_holds(input logic level, input real light, input string what);
    integer cycle;
    light_ua = light;
    light_on = 1'b1;
    for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
      #(ClockPeriod);
      if (los !== level) begin
        fail(what);
        break;
      end
    end
  endtask

  // Wait for los to move, in time, and check the threshold that comes with it
  task automatic check_los_moves(input logic level, input real lower_ua, input real upper_ua,
                                 input string what);
    real waited;
    wait_los(level, 2.0 * LosTimeNs, waited);
    if (waited < 0.0) begin
      fail({what, ": los did not move"});
    end else begin
      if (level && waited > worst_assert_ns) worst_assert_ns = waited;
      if (!level && waited > worst_deassert_ns) worst_deassert_ns = waited;
      if (waited > LosTimeNs) fail({what, ": los moved too late"});
      #(5 * ClockPeriod);
      if (threshold_now() < lower_ua || threshold_now() > upper_ua) fail({what, ": threshold out of range"});
    end
  endtask

  // Light clearly above the raised threshold drops los and restores the data threshold
  task automatic check_los_falls(input real light, input string what);
    light_ua = light;
    light_on = 1'b1;
    check_los_moves(1'b0, 9.5, 10.5, what);
  endtask

  // Light that stops or falls below the data threshold raises los and the threshold by the hysteresis
  task automatic check_los_rises(input real light, input string what);
    light_ua = light;
    light_on = (light > 0.0);
    check_los_moves(1'b1, 11.5, 12.5, what);
  endtask

  // One loss-of-signal sequence after a dark calibration at an offset
  task automatic check_los(input real offset);
    los_cases = los_cases + 1;
    cases     = cases + 1;
    bit_ns    = BitPeriod;
    run_calibration(offset, 1'b0);
    if (!cal_done || cal_err) begin
      fail("loss-of-signal calibration did not finish cleanly");
      return;
    end
    if (los !== 1'b1) fail("los low after calibration in the dark");
    if (threshold_now() < 11.5 || threshold_now() > 12.5) fail("raised threshold outside 11.5 to 12.5 uA");

    // Below and inside the hysteresis from the dark
    check_los_holds(1'b1, 9.0, "los fell at 9 uA");
    check_los_holds(1'b1, 11.0, "los fell at 11 uA, inside the hysteresis");

    // Above it, then inside it again from the light
    check_los_falls(13.0, "13 uA light");
    check_los_holds(1'b0, 11.0, "los rose at 11 uA, inside the hysteresis");

    // Light that stops and returns
    check_los_rises(0.0, "loss of 11 uA light");
    check_los_falls(13.0, "13 uA light returning");
    check_los_rises(0.0, "loss of 13 uA light");

    // Twice the rate, and light below the hysteresis after light
    bit_ns = BitPeriod / 2;
    check_los_falls(13.0, "13 uA light at 2.5 Gb/s");
    check_los_holds(1'b0, 20.0, "los rose at 20 uA, 2.5 Gb/s");
    check_los_rises(9.0, "fall to 9 uA light at 2.5 Gb/s");
    bit_ns = BitPeriod;
    light_on = 1'b0;
    if (!cal_done || cal_err) fail("calibration flags moved in loss-of-signal mode");
  endtask

  // Servo threshold, three codes and a half above the dark null
  task automatic check_servo_threshold(input string what);
    if (threshold_now() < 2.5 || threshold_now() > 3.5) fail({what, ": servo threshold outside 2.5 to 3.5 uA"});
  endtask

  // Dark calibration in servo mode alone
  task automatic check_servo_dark(input real offset);
    logic in_range;
    run_calibration(offset, 1'b0);
    cases       = cases + 1;
    servo_cases = servo_cases + 1;
    in_range    = (offset > -21.5) && (offset < 30.5);
    if (in_range) begin
      if (!cal_done || cal_err || servo_run !== 1'b1 || los !== 1'b0)
        fail("servo calibration did not finish cleanly");
      else
        check_servo_threshold("servo mode alone");
    end else if (offset < -23.0 || offset > 31.5) begin
      if (cal_done || !cal_err || servo_run !== 1'b0) fail("out-of-range offset in servo mode");
    end
  endtask

  // Wait for a number of cycles past the next window end, to the falling clock edge
  task automatic wait_window(input integer cycles);
    real period_ns;
    real end_ns;
    period_ns = LosWindow * ClockPeriod;
    end_ns    = done_ns + period_ns * ($floor(($realtime - done_ns) / period_ns) + 1.0);
    #(end_ns + (cycles + 0.5) * ClockPeriod - $realtime);
  endtask

  // Hold los at one level while the servo keeps running on its code
  task automatic hold_servo(input integer cycles, input logic level, input logic [5:0] servo_code,
                            input string what);
    integer cycle;
    for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
      #(ClockPeriod);
      if (los !== level || servo_run !== 1'b1 || code !== servo_code || !cal_done || cal_err) begin
        fail(what);
        break;
      end
    end
  endtask

  // Light that arrives ends the window with los low
  task automatic servo_light_arrives(input logic [5:0] servo_code, input string what);
    wait_window(4);
    light_ua = 13.0;
    light_on = 1'b1;
    hold_servo(LosWindow - 6, 1'b1, servo_code, {what, ": los fell before the window ended"});
    wait_window(1);
    if (los !== 1'b0) fail({what, ": los still high after a window of light"});
  endtask

  // Both modes on: light arriving and leaving after a dark calibration
  task automatic check_servo_los(input real offset);
    logic [5:0] servo_code;
    cases       = cases + 1;
    servo_cases = servo_cases + 1;
    bit_ns      = BitPeriod;
    run_calibration(offset, 1'b0);
    if (!cal_done || cal_err || servo_run !== 1'b1) begin
      fail("servo calibration with los did not finish cleanly");
      return;
    end
    if (los !== 1'b1) fail("los low after a servo calibration in the dark");
    check_servo_threshold("both modes");
    servo_code = code;

    // Light arrives, then stays
    servo_light_arrives(servo_code, "light arriving with both modes");
    hold_servo(3 * LosWindow, 1'b0, servo_code, "los rose under light with both modes");

    // Light leaves 20 cycles into a window: one empty window keeps los low
    wait_window(20);
    light_on = 1'b0;
    hold_servo(2 * LosWindow - 10, 1'b0, servo_code, "los rose after one empty window");
    wait_window(1);
    if (los !== 1'b1) fail("los low after two empty windows");
    hold_servo(2 * LosWindow, 1'b1, servo_code, "los fell in the dark with both modes");

    // A window with two changes after one empty window restarts the count
    servo_light_arrives(servo_code, "light returning with both modes");
    wait_window(20);
    light_on = 1'b0;
    wait_window(10);
    light_steady = 1'b1;
    light_on     = 1'b1;
    #(3 * ClockPeriod);
    light_on     = 1'b0;
    light_steady = 1'b0;
    hold_servo(2 * LosWindow + 40, 1'b0, servo_code, "los rose with two changes between empty windows");
    wait_window(1);
    if (los !== 1'b1) fail("los low after two empty windows that follow two changes");
    check_servo_threshold("both modes after light");
  endtask

  initial begin
    integer step;
    failures         = 0;
    unknown_outputs  = 0;
    undetected_light = 0;
    light_stop_cases = 0;
    worst_residual_ua = 0.0;
    cases            = 0;
    clock_on         = 1'b0;
    reset_seen       = 1'b0;
    light_on         = 1'b0;
    offset_ua        = 0.0;
    threshold_ua     = 0.0;
    photo_ua         = 0.0;
    light_ua         = LightUa;
    bit_ns           = BitPeriod;
    los_en           = 1'b0;
    los_cases        = 0;
    servo_en         = 1'b0;
    worst_assert_ns   = 0.0;
    worst_deassert_ns = 0.0;

    // Reset with no clock: outputs must be known
    $display("sar bench: reset test");
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    #5;
    if (((^{code, half, cal_done, cal_err, los, servo_run}) === 1'bx)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("FAIL unknown output in reset without a clock: %b %b %b %b %b %b",
               code, half, cal_done, cal_err, los, servo_run);
    end
    if (code !== 6'd32 || half !== 1'b0 || cal_done !== 1'b0 || cal_err !== 1'b0 || los !== 1'b0 || servo_run !== 1'b0)
      fail("reset values");

    // Every case up to the servo cases runs with servo_en held low
    $display("sar bench: servo_en held low for the cases before the servo mode");

    // Offsets across and beyond the range
    $display("sar bench: dark offsets");
    for (step = -70; step <= 70; step = step + 1) check_dark(0.47 * step);

    // Nulls of 1 and 2, where the code below the null saturates at 0
    $display("sar bench: nulls of 1 and 2");
    check_dark(30.4);
    if (!cal_done || cal_err) $display("  null 1 case failed");
    check_dark(29.4);
    if (!cal_done || cal_err) $display("  null 2 case failed");

    // Light during calibration
    $display("sar bench: light during calibration");
    for (step = -8; step <= 8; step = step + 1) check_light(0.61 * step);

    // Light that stops right after the search
    $display("sar bench: light that stops after the search");
    for (step = -8; step <= 8; step = step + 1) check_light_stop(0.61 * step + 0.3);

    // Reset during traffic
    $display("sar bench: reset during traffic");
    run_calibration(1.3, 1'b0);
    if (!cal_done) fail("calibration before traffic");
    light_on = 1'b1;
    #(200 * BitPeriod);
    check_light(1.3);

    // Stopped clock during the search
    $display("sar bench: stopped clock");
    offset_ua    = -4.2;
    threshold_ua = -4.2;
    light_on     = 1'b0;
    clock_on     = 1'b1;
    rst_n        = 1'b0;
    #(3 * ClockPeriod);
    rst_n = 1'b1;
    #(9 * ClockPeriod);
    clock_on = 1'b0;
    #(100 * ClockPeriod);
    if (cal_done || cal_err) fail("outputs moved while the clock was stopped");
    clock_on = 1'b1;
    #(RunCycles * ClockPeriod);
    cases = cases + 1;
    if (!cal_done || cal_err) fail("calibration after a stopped clock");
    else if ($itor(code) - 32.0 + 0.5 - 4.2 < 9.5 || $itor(code) - 32.0 + 0.5 - 4.2 > 10.5)
      fail("threshold after a stopped clock");

    // Loss of signal: the dark calibration, then light below, inside and above the hysteresis
    $display("sar bench: loss of signal");
    los_en = 1'b1;
    for (step = -6; step <= 6; step = step + 1) check_los(1.37 * step + 0.21);

    // Reset while los is high, then a clean calibration again
    $display("sar bench: reset while los is high");
    check_reset("loss-of-signal mode");

    // Nulls at the top of the range: 51 takes the raised code, 52 cannot
    $display("sar bench: nulls at the top of the range");
    run_calibration(-19.4, 1'b0);
    cases = cases + 1;
    if (!cal_done || cal_err || code !== 6'd63 || los !== 1'b1) fail("null 51 in loss-of-signal mode");
    run_calibration(-20.4, 1'b0);
    cases = cases + 1;
    if (cal_done || !cal_err) fail("null 52 in loss-of-signal mode not flagged");
    los_en = 1'b0;
    run_calibration(-20.4, 1'b0);
    cases = cases + 1;
    if (!cal_done || cal_err || code !== 6'd62) fail("null 52 with the mode off");

    // The mode turned on after that calibration saturates the raised code
    los_en = 1'b1;
    #(30 * ClockPeriod);
    if (los !== 1'b0) fail("los rose before a whole window after the mode turned on");
    #(100 * ClockPeriod);
    if (los !== 1'b1 || code !== 6'd63) fail("raised code of null 52 after the mode turned on");
    los_en = 1'b0;
    #(3 * ClockPeriod);
    if (los !== 1'b0 || code !== 6'd62) fail("mode turned off again");

    // Mode off: light and dark leave los low and the data threshold in place
    $display("sar bench: loss of signal off");
    run_calibration(-3.3, 1'b0);
    cases = cases + 1;
    check_los_holds(1'b0, 13.0, "los rose with the mode off, 13 uA light");
    light_on = 1'b0;
    check_los_holds(1'b0, 0.0, "los rose with the mode off, dark");
    if (threshold_now() < 9.5 || threshold_now() > 10.5) fail("data threshold moved with the mode off");

    // Servo mode alone: dark offsets across and beyond the range, then light
    $display("sar bench: servo mode");
    servo_en = 1'b1;
    los_en   = 1'b0;
    for (step = -70; step <= 70; step = step + 7) check_servo_dark(0.47 * step);
    run_calibration(-3.3, 1'b0);
    cases    = cases + 1;
    light_ua = 13.0;
    light_on = 1'b1;
    hold_servo(200, 1'b0, code, "servo code moved under light, servo mode alone");
    light_on = 1'b0;

    // Failed calibrations leave servo_run low
    $display("sar bench: failed calibrations in servo mode");
    for (step = -8; step <= 8; step = step + 4) begin
      check_light(0.61 * step);
      if (!cal_done && servo_run !== 1'b0) fail("servo_run high after a failed calibration");
    end

    // Range check with the servo on: 52 passes alone, 51 is the top with los
    $display("sar bench: nulls at the top of the range in servo mode");
    run_calibration(-20.4, 1'b0);
    cases = cases + 1;
    if (!cal_done || cal_err || code !== 6'd55 || servo_run !== 1'b1) fail("null 52 in servo mode");
    los_en = 1'b1;
    run_calibration(-20.4, 1'b0);
    cases = cases + 1;
    if (cal_done || !cal_err || servo_run !== 1'b0) fail("null 52 with both modes not flagged");
    run_calibration(-19.4, 1'b0);
    cases = cases + 1;
    if (!cal_done || cal_err || code !== 6'd54 || los !== 1'b1 || servo_run !== 1'b1) fail("null 51 with both modes");

    // Both modes: light arriving and leaving in windows
    $display("sar bench: servo and loss of signal");
    for (step = -4; step <= 4; step = step + 2) check_servo_los(1.37 * step + 0.21);

    // Reset in servo mode drops servo_run at once and holds it through calibration
    $display("sar bench: reset in servo mode");
    check_reset("servo mode");
    check_servo_threshold("after a reset");

    // servo_en toggled after calibration, with los high and then with los off
    $display("sar bench: servo_en toggled after calibration");
    servo_en = 1'b0;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b0 || los !== 1'b1 || threshold_now() < 11.5 || threshold_now() > 12.5)
      fail("servo off with los high");
    servo_en = 1'b1;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b1 || los !== 1'b1) fail("servo on again with los high");
    check_servo_threshold("servo on again with los high");
    los_en = 1'b0;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b1 || los !== 1'b0) fail("los off in servo mode");
    check_servo_threshold("los off in servo mode");
    servo_en = 1'b0;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b0 || threshold_now() < 9.5 || threshold_now() > 10.5) fail("servo off in fixed mode");
    servo_en = 1'b1;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b1) fail("servo on again in fixed mode");
    check_servo_threshold("servo on again in fixed mode");
    cases = cases + 1;

    // servo_en raised after a fixed-mode calibration
    servo_en = 1'b0;
    run_calibration(-6.1, 1'b0);
    cases = cases + 1;
    if (!cal_done || cal_err || servo_run !== 1'b0 || threshold_now() < 9.5 || threshold_now() > 10.5)
      fail("fixed-mode calibration before the servo turned on");
    servo_en = 1'b1;
    #(3 * ClockPeriod);
    if (servo_run !== 1'b1) fail("servo_run low after the servo turned on");
    check_servo_threshold("servo turned on after calibration");

    $display("los_cases = %0d", los_cases);
    $display("los_assert_ns = %0.1f", worst_assert_ns);
    $display("los_deassert_ns = %0.1f", worst_deassert_ns);
    $display("servo_cases = %0d", servo_cases);
    $display("servo_run_errors = %0d", servo_run_errors);
    $display("cases = %0d", cases);
    $display("undetected_light = %0d", undetected_light);
    $display("light_stop_cases = %0d", light_stop_cases);
    $display("light_stop_residual_ua = %0.2f", worst_residual_ua);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
