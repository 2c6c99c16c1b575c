// =============================================================================
// cal_logic.sv - calibration sequencer, window gate and SAR trim
// =============================================================================
`timescale 1ns / 1ps

module cal_logic #(
    parameter logic [8:0] TRIM_PRESET     = 9'd0,
    parameter int         TIMEOUT_PERIODS = 16
) (
    input  logic       EN,
    input  logic       RANGE,
    input  logic       CAL_REQ,
    input  logic       TWIN,
    input  logic       CLK,
    input  logic       DEC,
    output logic [8:0] TRIM,
    output logic       DONE,
    output logic       SEN,
    output logic       CHG,
    output logic       FLIP,
    output logic       CMP,
    output logic       RST,
    output logic       AZ,
    output logic       STB
);

  localparam int TimerBits = $clog2(TIMEOUT_PERIODS);
  localparam logic [TimerBits-1:0] TimerLast = TimerBits'(TIMEOUT_PERIODS - 1);

  logic                 request, request_sync1, request_sync2, request_sync3;
  logic                 request_clear, request_event;
  logic                 range_sync1, range_sync2, range_cal;
  logic                 busy, reset_phase, flip, flip_late, compare, strobe_fall;

  // armed clears the gate and is also read by the sequencer, by intent
  /* verilator lint_off SYNCASYNCNET */
  logic                 armed;
  /* verilator lint_on SYNCASYNCNET */
  logic                 edge_rise, edge_fall, window, window_end;
  logic [TimerBits-1:0] timer;
  logic [8:0]           trim, backup, trial;
  logic                 done, done_clear;
  logic                 start, restart, range_changed, time_up;

  // ---------------------------------------------------------------------------
  // Request capture
  // ---------------------------------------------------------------------------
  // The request flop is clocked by CAL_REQ itself so that a pulse far shorter
  // than CLK is kept. It is cleared once the synchroniser has passed it on,
  // and the sequencer acts on the synchronised rising edge exactly once.
  assign request_clear = !EN || request_sync2;

  always_ff @(posedge CAL_REQ or posedge request_clear)
    if (request_clear) request <= 1'b0;
    else               request <= 1'b1;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) {request_sync3, request_sync2, request_sync1} <= 3'b000;
    else     {request_sync3, request_sync2, request_sync1} <= {request_sync2, request_sync1, request};

  assign request_event = request_sync2 && !request_sync3;

  // range synchroniser
  always_ff @(posedge CLK or negedge EN)
    if (!EN) {range_sync2, range_sync1} <= 2'b00;
    else     {range_sync2, range_sync1} <= {range_sync1, RANGE};

  // ---------------------------------------------------------------------------
  // Window gate
  // ---------------------------------------------------------------------------
  // One flop per TWIN polarity, both cleared while the gate is not armed. The
  // first TWIN edge after arming sets one of them and opens the window, the
  // next edge sets the other and closes it, so both window edges pass through
  // a matched flop and the same XOR.
  always_ff @(posedge TWIN or negedge armed)
    if (!armed) edge_rise <= 1'b0;
    else        edge_rise <= 1'b1;

  always_ff @(negedge TWIN or negedge armed)
    if (!armed) edge_fall <= 1'b0;
    else        edge_fall <= 1'b1;

  assign window     = edge_rise ^ edge_fall;
  assign window_end = edge_rise & edge_fall;

  // ---------------------------------------------------------------------------
  // Sequencer controls
  // ---------------------------------------------------------------------------
  assign range_changed = range_sync2 != range_cal;
  assign start         = !busy && request_event;
  assign restart       = busy && range_changed;
  assign time_up       = armed && !flip && timer == TimerLast;

  // flip
  // The only flop that samples the gate's flag. It drives FLIP directly, so a
  // late resolution shortens the discharge by nanoseconds and nothing else
  // reads the flag before it has settled.
  always_ff @(posedge CLK or negedge EN)
    if (!EN)          flip <= 1'b0;
    else if (restart) flip <= 1'b0;
    else if (flip)    flip <= !flip_late;
    else              flip <= armed && window_end && !time_up;

  // sequence and trim
  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      busy        <= 1'b0;
      reset_phase <= 1'b0;
      armed       <= 1'b0;
      flip_late   <= 1'b0;
      compare     <= 1'b0;
      timer       <= '0;
      trial       <= '0;
      trim        <= TRIM_PRESET;
      backup      <= TRIM_PRESET;
      range_cal   <= 1'b0;
    end else if (start) begin
      busy        <= 1'b1;
      reset_phase <= 1'b1;
      backup      <= trim;
      trim        <= 9'h100;
      trial       <= 9'h100;
      range_cal   <= range_sync2;
    end else if (restart) begin
      reset_phase <= 1'b1;
      armed       <= 1'b0;
      flip_late   <= 1'b0;
      compare     <= 1'b0;
      timer       <= '0;
      trim        <= 9'h100;
      trial       <= 9'h100;
      range_cal   <= range_sync2;
    end else if (time_up) begin
      busy        <= 1'b0;
      armed       <= 1'b0;
      timer       <= '0;
      trial       <= '0;
      trim        <= backup;
    end else begin
      flip_late <= flip && !flip_late;
      compare   <= flip && flip_late;

      if (reset_phase) begin
        reset_phase <= 1'b0;
        armed       <= 1'b1;
        timer       <= '0;
      end else if (armed && !flip) begin
        timer <= timer + 1'b1;
      end

      if (flip && !flip_late)
        armed <= 1'b0;

      // DEC high means the oscillator is still fast, so the trial bit stays
      if (compare) begin
        trim  <= (DEC ? trim : trim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          busy <= 1'b0;
        end else begin
          armed <= 1'b1;
          timer <= '0;
        end
      end
    end

  // ---------------------------------------------------------------------------
  // Done flag
  // ---------------------------------------------------------------------------
  // A captured request clears DONE at once, before the synchroniser sees it.
  assign done_clear = !EN || request;

  always_ff @(posedge CLK or posedge done_clear)
    if (done_clear)                       done <= 1'b0;
    else if (start || restart || time_up) done <= 1'b0;
    else if (compare && trial[0])         done <= 1'b1;
    else if (!busy && range_changed)      done <= 1'b0;

  // ---------------------------------------------------------------------------
  // Compare and strobe
  // ---------------------------------------------------------------------------
  // Falling-edge copy of compare splits its CLK period into compare (high
  // half) and strobe (low half). DEC is sampled at the rising edge that ends
  // the strobe, while the latch still holds it.
  always_ff @(negedge CLK or negedge EN)
    if (!EN) strobe_fall <= 1'b0;
    else     strobe_fall <= compare;

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  assign TRIM = trim;
  assign DONE = done;
  assign SEN  = busy;
  assign CHG  = armed && window;
  assign AZ   = armed && !window_end;
  assign FLIP = flip;
  assign CMP  = compare && !strobe_fall;
  assign STB  = compare && strobe_fall;
  assign RST  = reset_phase || STB;

endmodule
