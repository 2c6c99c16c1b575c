// =============================================================================
// tb_cal_logic.sv - self-checking Icarus bench for the calibration logic
// =============================================================================
`timescale 1ns / 1ps

module tb_cal_logic;

  localparam real        TargetSlow = 1.0e9 / 32768.0;  // ns
  localparam real        SpanRatio  = 2.4;               // C(511)/C(0) - 1
  localparam logic [8:0] Preset     = 9'd77;
  localparam int         Budget     = 96;                // CLK periods
  localparam real        PulseWidth = 20.0;              // ns

  logic       EN;
  logic       RANGE   = 1'b0;
  logic       CAL_REQ = 1'b0;
  logic       TWIN    = 1'b0;
  logic       CLK     = 1'b0;
  logic       DEC     = 1'b0;
  logic [8:0] TRIM;
  logic       DONE, SEN, CHG, FLIP, CMP, RST, AZ, STB;

  cal_logic #(.TRIM_PRESET(Preset)) dut (.*);

  // ---------------------------------------------------------------------------
  // Scoring
  // ---------------------------------------------------------------------------
  int    passed = 0;
  int    failed = 0;
  int    errors = 0;
  string case_name = "startup";

  task automatic expect_that(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 10)
        $display("  error in %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    errors    = 0;
  endtask

  task automatic end_case();
    if (errors == 0) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", case_name, errors);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Oscillator and host window
  // ---------------------------------------------------------------------------
  // Period T = ratio * target * (1 + 2.4 * TRIM / 511), so TRIM = 0 is the
  // fastest and ratio sets how fast the untrimmed core runs.
  real ratio    = 0.8;
  bit  osc_on   = 1'b0;
  bit  twin_run = 1'b1;

  function automatic real target_period();
    return RANGE ? TargetSlow / 8.0 : TargetSlow;
  endfunction

  function automatic real clk_period();
    int code;
    code = (^TRIM === 1'bx) ? 0 : int'(TRIM);
    return ratio * target_period() * (1.0 + SpanRatio * code / 511.0);
  endfunction

  function automatic int expected_code(input real r);
    expected_code = 0;
    for (int code = 0; code < 512; code++)
      if (r * (1.0 + SpanRatio * code / 511.0) < 1.0) expected_code = code;
  endfunction

  initial begin
    wait (osc_on);
    forever #(clk_period() / 2.0) CLK = ~CLK;
  end

  // TWIN halves last T_int = 2 target periods; twin_run low stops the host
  initial forever begin
    #(2.0 * target_period());
    if (twin_run) TWIN = ~TWIN;
  end

  // ---------------------------------------------------------------------------
  // TDC and comparator model
  // ---------------------------------------------------------------------------
  // The decision compares the measured charge and discharge times, as the
  // dual slope does. Outside the strobe DEC shows the wrong answer, so a
  // sample taken at the wrong time shows up as a wrong code.
  realtime chg_rise = 0, chg_width = 0, flip_rise = 0, flip_width = 0;
  bit      decision = 1'b0;

  always @(posedge STB) begin
    decision = flip_width < chg_width;
    DEC      = decision;
  end

  always @(negedge STB) #1 DEC = !decision;

  // ---------------------------------------------------------------------------
  // Sequence monitors
  // ---------------------------------------------------------------------------
  bit      strict = 1'b0;
  int      clk_count = 0, flips = 0, strobes = 0, windows = 0, done_rises = 0;
  int      twin_edges_armed = 0, window_end_clk = 0, flip_rise_clk = 0;
  int      request_clk = 0, done_clk = 0;
  realtime last_twin = 0, last_clk_rise = 0, last_clk_fall = 0, flip_fall = 0;

  always @(posedge CLK) begin
    clk_count++;
    last_clk_rise = $realtime;
  end

  always @(negedge CLK) last_clk_fall = $realtime;

  always @(TWIN) begin
    last_twin = $realtime;
    twin_edges_armed++;
  end

  always @(posedge AZ) twin_edges_armed = 0;
  always @(posedge CAL_REQ) request_clk = clk_count;

  always @(posedge DONE) begin
    done_clk = clk_count;
    done_rises++;
  end

  always @(posedge CHG) begin
    chg_rise = $realtime;
    if (strict) begin
      expect_that($realtime - last_twin < 1.0e-3, "charge starts off a TWIN edge");
      expect_that(twin_edges_armed == 1, "charge does not start on the first TWIN edge after arming");
      expect_that(AZ && SEN, "charge without auto-zero or sensing power");
    end
  end

  always @(negedge CHG) begin
    chg_width = $realtime - chg_rise;
    windows++;
    window_end_clk = clk_count;
    if (strict) begin
      expect_that($realtime - last_twin < 1.0e-3, "charge ends off a TWIN edge");
      expect_that(chg_width - 2.0 * target_period() < 1.0e-3 &&
                  2.0 * target_period() - chg_width < 1.0e-3,
                  $sformatf("charge of %0.3f ns is not one TWIN half", chg_width));
    end
  end

  always @(posedge FLIP) begin
    flips++;
    flip_rise     = $realtime;
    flip_rise_clk = clk_count;
    if (strict) begin
      expect_that($realtime == last_clk_rise, "flip starts off a CLK rising edge");
      expect_that(clk_count == window_end_clk + 1, "flip is not on the first CLK edge after the window");
    end
  end

  always @(negedge FLIP) begin
    flip_fall  = $realtime;
    flip_width = $realtime - flip_rise;
    if (strict)
      expect_that(clk_count == flip_rise_clk + 2 && $realtime == last_clk_rise,
                  "flip does not last exactly two CLK periods");
  end

  always @(posedge CMP)
    if (strict) expect_that($realtime == flip_fall, "compare does not follow the flip");

  always @(posedge STB) begin
    strobes++;
    if (strict) begin
      expect_that(windows == 1, $sformatf("%0d windows for one decision", windows));
      expect_that($realtime == last_clk_fall, "strobe starts off a CLK falling edge");
    end
    windows = 0;
  end

  always @(negedge STB)
    if (strict) expect_that($realtime == last_clk_rise, "strobe ends off a CLK rising edge");

  // phases one-hot and inside SEN
  always @(CHG or FLIP or CMP or STB or RST or AZ or SEN) begin
    #0.01;
    if (strict) begin
      expect_that(int'(CHG) + int'(FLIP) + int'(CMP) + int'(STB) <= 1, "phases overlap");
      expect_that(!(RST && (CHG || FLIP || CMP)), "reset overlaps a phase");
      expect_that(!(AZ && (FLIP || CMP || STB)), "auto-zero overlaps a phase");
      expect_that(SEN || !(CHG || FLIP || CMP || STB || RST || AZ), "phase without SEN");
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  function automatic bit outputs_known();
    return ^{TRIM, DONE, SEN, CHG, FLIP, CMP, RST, AZ, STB} !== 1'bx;
  endfunction

  function automatic bit phases_idle();
    return {SEN, CHG, FLIP, CMP, RST, AZ, STB} == 7'b0;
  endfunction

  task automatic pulse_request();
    CAL_REQ = 1'b1;
    #(PulseWidth);
    CAL_REQ = 1'b0;
  endtask

  task automatic wait_periods(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic wait_done_or(input int limit);
    for (int n = 0; n < limit && !DONE; n++) @(posedge CLK);
  endtask

  // one calibration, request placed at a fraction of the TWIN period
  task automatic calibrate(input real phase, output int periods, output int code);
    wait_periods(3);
    @(posedge TWIN);
    #(phase * 4.0 * target_period());
    strobes     = 0;
    windows     = 0;
    fork
      pulse_request();
      begin
        #1;
        expect_that(!DONE, "DONE still high just after the request");
      end
    join
    wait_done_or(4 * Budget);
    periods = done_clk - request_clk;
    code    = TRIM;
    expect_that(DONE, "DONE never rose");
    expect_that(strobes == 9, $sformatf("%0d decisions", strobes));
    #1;
    expect_that(phases_idle(), "sensing path still active after DONE");
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  real ratios[5] = '{0.34, 0.5, 0.65, 0.8, 0.95};
  int  worst = 0;
  int  unknown_outputs = 0;

  task automatic expect_known(input string message);
    if (!outputs_known()) unknown_outputs++;
    expect_that(outputs_known(), message);
  endtask

  initial begin
    int periods, code, want, saved;

    // reset from unknown
    begin_case("reset from unknown state");
    #5 EN = 1'b0;
    #5;
    expect_known("an output is X or Z in reset");
    expect_that(TRIM == Preset && !DONE && phases_idle(), "reset values");
    strict = 1'b1;
    osc_on = 1'b1;
    #1000 EN = 1'b1;
    wait_periods(20);
    expect_known("an output is X or Z after reset");
    expect_that(TRIM == Preset && !DONE && phases_idle(), "calibration without a request");
    end_case();

    // phase sweep on both ranges
    for (int r = 0; r < 2; r++) begin
      RANGE = r[0];
      wait_periods(4);
      foreach (ratios[k]) begin
        int low, high;
        ratio = ratios[k];
        want  = expected_code(ratio);
        low   = 1000;
        high  = 0;
        begin_case($sformatf("sweep %s range, T(0) = %0.2f target, 8 phases",
                             r ? "fast" : "slow", ratio));
        for (int p = 0; p < 8; p++) begin
          calibrate((p + 0.37) / 8.0, periods, code);
          expect_that(code >= want - 1 && code <= want + 1,
                      $sformatf("code %0d, expected %0d", code, want));
          expect_that(periods <= Budget, $sformatf("%0d periods to DONE", periods));
          low   = periods < low ? periods : low;
          high  = periods > high ? periods : high;
          worst = periods > worst ? periods : worst;
        end
        $display("  code %0d (expected %0d), %0d to %0d CLK periods to DONE", code, want, low,
                 high);
        end_case();
      end
    end
    RANGE = 1'b0;
    ratio = 0.8;
    want  = expected_code(ratio);
    wait_periods(4);

    // short requests between CLK edges
    begin_case("20 ns request inside CLK high and CLK low");
    @(posedge CLK);
    #(clk_period() / 4.0);
    strobes = 0;
    pulse_request();
    wait_done_or(4 * Budget);
    expect_that(DONE && strobes == 9, "request in CLK high lost");
    @(negedge CLK);
    #(clk_period() / 4.0);
    strobes = 0;
    pulse_request();
    #1 expect_that(!DONE, "DONE not cleared by the request");
    wait_done_or(4 * Budget);
    expect_that(DONE && strobes == 9 && TRIM == want, "request in CLK low lost");
    end_case();

    // second request during a calibration
    begin_case("request during a calibration is ignored");
    done_rises = 0;
    strobes    = 0;
    pulse_request();
    wait (strobes == 3);
    wait_periods(2);
    pulse_request();
    wait_done_or(4 * Budget);
    wait_periods(2 * Budget);
    expect_that(DONE && done_rises == 1, "DONE not high once");
    expect_that(strobes == 9, $sformatf("%0d decisions", strobes));
    expect_that(TRIM == want, "wrong code");
    end_case();

    // request around the last decision, at several offsets
    begin_case("request near the last decision gives one clean DONE");
    for (int j = 0; j < 5; j++) begin
      strobes = 0;
      flips   = 0;
      pulse_request();
      wait (flips == 9);
      #((j + 0.3) * clk_period());
      done_rises = 0;
      pulse_request();
      wait_done_or(8 * Budget);
      wait_periods(2 * Budget);
      expect_that(DONE && done_rises == 1,
                  $sformatf("offset %0d: DONE rose %0d times", j, done_rises));
      expect_that(phases_idle() && TRIM == want, "not idle on the right code");
    end
    end_case();

    // host window missing from the start
    begin_case("timeout without TWIN restores the trim word");
    strict = 1'b0;
    RANGE  = 1'b0;
    ratio  = 0.8;
    wait_periods(4);
    twin_run = 1'b0;
    saved   = TRIM;
    pulse_request();
    wait_periods(4);
    expect_that(SEN && TRIM == 9'h100, "calibration did not start");
    wait_periods(20);
    expect_that(!DONE && phases_idle() && TRIM == saved, "no abort within 24 periods");
    twin_run = 1'b1;
    wait_periods(30);
    expect_that(!DONE && phases_idle() && TRIM == saved, "activity after the abort");
    end_case();

    // host window lost during the search
    begin_case("timeout during the search restores the trim word");
    saved  = TRIM;
    strobes = 0;
    pulse_request();
    wait (strobes == 4);
    twin_run = 1'b0;
    wait_periods(30);
    expect_that(!DONE && phases_idle() && TRIM == saved, "no abort after TWIN stopped");
    twin_run = 1'b1;
    strict   = 1'b1;
    end_case();

    // RANGE raised during the search
    begin_case("RANGE change during a calibration restarts it");
    strict  = 1'b0;
    strobes = 0;
    pulse_request();
    wait (strobes == 3);
    RANGE = 1'b1;
    wait_done_or(16 * Budget);
    expect_that(DONE, "no DONE after the restart");
    expect_that(strobes >= 12, $sformatf("%0d decisions, no restart", strobes));
    expect_that(TRIM == want, $sformatf("code %0d after the restart, expected %0d", TRIM, want));
    strict = 1'b1;
    end_case();

    // RANGE changed after DONE
    begin_case("RANGE change after DONE clears DONE and keeps TRIM");
    saved = TRIM;
    RANGE  = 1'b0;
    wait_periods(4);
    expect_that(!DONE && !SEN && TRIM == saved, "DONE kept or TRIM lost");
    end_case();

    // enable dropped mid-search
    begin_case("EN low during a calibration resets at once");
    strict  = 1'b0;
    strobes = 0;
    pulse_request();
    wait (strobes == 5);
    wait_periods(1);
    #(clk_period() / 3.0) EN = 1'b0;
    #1;
    expect_that(outputs_known() && TRIM == Preset && !DONE && phases_idle(), "not reset");
    #1000 EN = 1'b1;
    wait_periods(4);
    strict  = 1'b1;
    strobes = 0;
    pulse_request();
    wait_done_or(4 * Budget);
    expect_that(DONE && TRIM == want, "no calibration after the reset");
    end_case();

    $display("worst CAL_REQ to DONE: %0d CLK periods (budget %0d)", worst, Budget);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  // whole-run guard
  initial begin
    #2.0e9;
    $display("run did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
