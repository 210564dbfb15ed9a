// Start-up, calibration and lock sequencer of the PLL.
module pll_sequencer (
  input  logic       clk_ref,
  input  logic       rst_n,

  // CONTROL
  input  logic       enable,
  input  logic       mode,
  input  logic       restart,
  input  logic       band_override,
  input  logic [4:0] n_register,
  output logic [4:0] n,               // taken at each start-up
  output logic [3:0] state,

  // ANALOG CONTROLS
  output logic       en,
  output logic       lpf_bypass,      // ring's fixed-current low-pass bypassed
  output logic       hold,
  output logic       pre,
  output logic       pfd_en,
  output logic       fdc_en,
  output logic       div_rst,
  output logic       fdc_rst,
  output logic       fdc_running,     // divider and integrator released
  output logic       logic_restart,   // clears the FDC logic and its held results
  output logic [4:0] tap,
  output logic [4:0] pre_tap,

  // BAND SEARCH
  output logic       band_begin,
  output logic       band_up,
  output logic       band_down,
  input  logic       band_done,
  input  logic [2:0] band,

  // TAP SEARCH
  output logic       tap_begin,
  output logic       tap_step_end,
  output logic       fdc_early,
  output logic       fdc_late,
  input  logic [4:0] tap_trial,
  input  logic       tap_long_sum,
  input  logic       tap_last_step,
  input  logic       tap_end_hit,
  input  logic       tap_end_high,
  input  logic [4:0] tap_a,
  input  logic [4:0] tap_b,
  input  logic [4:0] tap_pre,

  // FDC RESULTS
  input  logic       sum_ready,
  input  logic       reading_ready,
  output logic       read_a_load,
  output logic       read_b_load,

  // GAIN AND CODE
  output logic       gain_start,
  input  logic       gain_fail,
  output logic       code_load,
  output logic       use_table,

  // LOCK
  output logic       lock_waiting,
  output logic       lock_watching,
  input  logic       lock_found,
  input  logic       lock_lost,

  // STATUS
  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lock_fail        // a second lock wait timed out
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] STARTUP = 4'd1;
  localparam logic [3:0] BAND    = 4'd2;
  localparam logic [3:0] TAP     = 4'd3;
  localparam logic [3:0] READ_A  = 4'd4;
  localparam logic [3:0] READ_B  = 4'd5;
  localparam logic [3:0] GAIN    = 4'd6;
  localparam logic [3:0] CLOSE   = 4'd7;
  localparam logic [3:0] SETTLE  = 4'd8;
  localparam logic [3:0] LOCKED  = 4'd9;

  localparam logic [7:0] STARTUP_LAST = 8'd15;
  localparam logic [7:0] GAIN_LAST    = 8'd10;   // nine quotient bits after the operands load
  localparam logic [7:0] SETTLE_LAST  = 8'd127;  // lock wait, past the 37 to 80 cycles a lock takes
  localparam logic [4:0] TAP_MID      = 5'd16;

  logic [3:0] state_next;
  logic [7:0] count;
  logic       pass;
  logic       early_seen;
  logic       pre_near;
  logic       fallback;             // mode taken at each start-up
  logic       div_free;
  logic       release_divider;
  logic       results_held;
  logic       settle_retried;       // the lock wait has timed out once since start-up or lock

  // FDC STEP TIMING
  // A step holds its tap from the first cycle, releases the divider and the
  // integrator on the falling edge of cycle delay, counts its samples, and
  // holds the divider and integrator reset for the last two cycles. The
  // divider leaves reset with its first carry about two ring periods after
  // the release, so the last sample comes half a reference period after the
  // edge of count samples + delay - 1 and is seen through the synchroniser at
  // count samples + delay + 1. The FDC logic keeps its results until the step
  // ends.
  // A tap-search step waits two cycles, so the divider is released 50 ns
  // after the tap changes, because vtune takes up to 17.5 ns to settle to
  // 1 mV at the three corners.
  logic       fdc_step;
  logic [7:0] samples;
  logic [7:0] delay;
  logic [7:0] step_last;
  logic       step_end;
  logic       ready;
  logic       reading_valid;
  logic       release_window;

  assign fdc_step       = state == TAP || state == READ_A || state == READ_B;
  assign samples        = state != TAP ? 8'd128 : tap_long_sum ? 8'd32 : 8'd16;
  assign delay          = state == TAP ? 8'd2 : 8'd5;
  assign step_last      = samples + delay + 8'd2;
  assign step_end       = fdc_step && count == step_last;
  assign ready          = state == TAP ? sum_ready : reading_ready;
  assign release_window = fdc_step && count >= delay && count <= samples + delay;

  // Samples that arrive before count samples + delay + 1 mean that the
  // carries slipped ahead of the reference. The previous step's flag is still
  // clearing through the synchroniser at counts 0 and 1.
  logic early_now;

  assign early_now     = fdc_step && count >= 8'd2 && count <= samples + delay && ready;
  assign fdc_early     = early_seen || early_now;
  assign fdc_late      = !ready;
  assign reading_valid = ready && !fdc_early;

  // NEXT STATE
  logic       starting;
  logic [3:0] after_band;
  logic [3:0] after_startup;
  logic       can_move;
  logic       tap_fail;
  logic       reading_fail;
  logic       gain_failed;
  logic       settle_timeout;

  assign after_band    = fallback ? GAIN : TAP;
  assign after_startup = band_override ? after_band : BAND;
  assign can_move      = !band_override && (tap_end_high ? band != 3'd7 : band != 3'd0);
  assign tap_fail      = state == TAP && step_end && tap_end_hit && (pass || !can_move);
  assign reading_fail  = (state == READ_A || state == READ_B) && step_end && !reading_valid;
  assign gain_failed   = state == GAIN && count == GAIN_LAST && !fallback && !cal_fail && gain_fail;
  assign settle_timeout = state == SETTLE && !lock_found && count == SETTLE_LAST;

  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (enable) state_next = STARTUP;
      STARTUP: if (count == STARTUP_LAST) state_next = after_startup;
      BAND:    if (band_done) state_next = after_band;
      TAP:
        if (step_end) begin
          if (tap_fail)           state_next = GAIN;
          else if (tap_last_step) state_next = READ_A;
        end
      READ_A:  if (step_end) state_next = reading_valid ? READ_B : GAIN;
      READ_B:  if (step_end) state_next = GAIN;
      GAIN:    if (count == GAIN_LAST) state_next = CLOSE;
      CLOSE:   state_next = SETTLE;
      SETTLE:
        if (lock_found)                           state_next = LOCKED;
        else if (settle_timeout && !settle_retried) state_next = after_startup;
      LOCKED:  if (lock_lost) state_next = after_startup;
      default: state_next = IDLE;
    endcase
    if (restart) state_next = STARTUP;
    if (!enable) state_next = IDLE;
  end

  assign starting = state_next == STARTUP && (state != STARTUP || restart);

  // STROBES
  logic rerun;

  // A lock wait that times out calibrates again from the band search, once.
  // The second time-out sets lock_fail and the loop stays closed in SETTLE.
  assign rerun        = (state == LOCKED && lock_lost) || (settle_timeout && !settle_retried);
  assign band_begin   = state_next == BAND && state != BAND;
  assign tap_begin    = state_next == TAP && (state != TAP || (step_end && tap_end_hit));
  assign tap_step_end = state == TAP && step_end;
  assign band_up      = tap_step_end && tap_end_hit && !tap_fail && tap_end_high;
  assign band_down    = tap_step_end && tap_end_hit && !tap_fail && !tap_end_high;
  assign read_a_load  = state == READ_A && step_end && reading_valid;
  assign read_b_load  = state == READ_B && step_end && reading_valid;
  assign gain_start   = state == GAIN && count == 8'd0 && !fallback && !cal_fail;
  assign code_load    = state == GAIN && count == GAIN_LAST;
  assign use_table    = fallback || cal_fail || gain_failed;
  assign lock_waiting  = state == SETTLE;
  assign lock_watching = state == LOCKED;

  // SEQUENCE
  logic fallback_next;
  logic free_next;

  assign fallback_next = starting ? mode : fallback;
  assign free_next     = state_next == BAND || state_next == CLOSE || state_next == SETTLE
                      || state_next == LOCKED;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      pass         <= 1'b0;
      early_seen   <= 1'b0;
      n            <= 5'd20;
      fallback     <= 1'b0;
      pre_near     <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      lock_fail    <= 1'b0;
      settle_retried <= 1'b0;
      locked       <= 1'b0;
      en           <= 1'b0;
      lpf_bypass   <= 1'b0;
      hold         <= 1'b0;
      pre          <= 1'b0;
      pfd_en       <= 1'b0;
      fdc_en       <= 1'b0;
      div_free     <= 1'b0;
      results_held <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next != state || restart || step_end) begin
        count      <= '0;
        early_seen <= 1'b0;
      end else begin
        count      <= count + 8'd1;
        early_seen <= fdc_early;
      end

      if (starting) begin
        n        <= n_register;
        fallback <= mode;
      end

      if (tap_begin) pass <= state == TAP;

      // Lock wait time-out
      if (starting || state_next == IDLE) begin
        lock_fail      <= 1'b0;
        settle_retried <= 1'b0;
      end else if (lock_found) begin
        settle_retried <= 1'b0;
      end else if (settle_timeout) begin
        if (settle_retried) lock_fail <= 1'b1;
        settle_retried <= 1'b1;
      end

      // Calibration status
      if (starting || rerun || state_next == IDLE) begin
        pre_near <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        if (tap_step_end && (tap_last_step || tap_fail))
          pre_near <= 1'b1;
        if (tap_fail || reading_fail || gain_failed)
          cal_fail <= 1'b1;
        if (code_load)
          cal_done <= 1'b1;
      end

      // Analog controls, registered so that they never glitch
      // The ring's low-pass bypass opens as the band search ends, before the
      // first tap step and before a fallback close. Every start-up and band
      // search closes it again, after a restart or a loss of lock too, so that
      // each calibration starts as the first did.
      locked       <= state_next == LOCKED;
      en           <= state_next != IDLE;
      lpf_bypass   <= state_next == STARTUP || state_next == BAND;
      hold         <= state_next >= STARTUP && state_next <= GAIN;
      pre          <= state_next >= STARTUP && state_next <= GAIN;
      pfd_en       <= state_next >= CLOSE;
      fdc_en       <= ((state_next == STARTUP || state_next == BAND) && !fallback_next)
                      || state_next == TAP || state_next == READ_A || state_next == READ_B;
      div_free     <= free_next;
      results_held <= fdc_step && !step_end && count >= samples + delay;
    end
  end

  // DIVIDER AND INTEGRATOR RELEASE
  // Released on the falling edge of clk_ref so that the first carry, about
  // two ring periods later, falls mid-period. This is a half-cycle path from
  // the rising-edge state.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) release_divider <= 1'b0;
    else        release_divider <= release_window;
  end

  assign fdc_rst       = !release_divider;
  assign fdc_running   = release_divider;
  assign logic_restart = !(release_divider || results_held);
  assign div_rst       = !(release_divider || div_free);

  // TAPS
  always_comb begin
    case (state)
      TAP:     tap = tap_trial;
      READ_A:  tap = tap_a;
      READ_B:  tap = tap_b;
      default: tap = TAP_MID;
    endcase
  end

  assign pre_tap = pre_near ? tap_pre : TAP_MID;

endmodule
