// Binary tap search on FDC sums for the taps that bracket N times f_ref.
module tap_search (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              begin_pass,   // the next cycle starts a pass
  input  logic              step_end,     // this cycle ends an FDC step
  input  logic signed [6:0] sum,
  input  logic              early,        // carries ran ahead of the reference
  input  logic              late,         // carries fell behind, or none came
  output logic        [4:0] tap,
  output logic              long_sum,     // this step sums 32 samples
  output logic              last_step,    // a step ending now completes the pass
  output logic              end_hit,      // a step ending now lands at an end of the window
  output logic              end_high,     // that end is the upper one
  output logic        [4:0] tap_a,
  output logic        [4:0] tap_b,
  output logic        [2:0] m,
  output logic        [4:0] pre_tap
);

  // 0.6 count of N over 32 samples, in eighths of a sample
  localparam logic [13:0] B_LIMIT = 14'd153;

  logic       [2:0] step;          // 0 to 3: 16 samples, 4 and 5: 32 samples
  logic       [4:0] result;
  logic             half;          // pass over the half of the window next to the old band
  logic             upper_half;    // that half is taps 16 to 31
  logic       [4:0] k;
  logic signed [6:0] sum_k;
  logic signed [6:0] sum_k1;

  // STEP OUTCOME
  // A late step counts as slow and an early one as fast, since an FDC past
  // its range can wrap and give the wrong sign.
  logic signed [6:0] counted;
  logic              slow;

  always_comb begin
    if (late)       counted = long_sum ? -7'sd32 : -7'sd16;
    else if (early) counted = long_sum ? 7'sd32 : 7'sd16;
    else            counted = sum;
  end

  // The fifth decision lands at an end when tap 31 is still slow or tap 1
  // already fast. Tap 0 has not been summed by then, so k = 0 counts as an end.
  // A half pass meets tap 16 only in its last step, as k + 1 of the lower half
  // or k of the upper half. A sum there on the far side of the target means
  // that the target lies outside the half, which is also an end. A zero sum
  // is not.
  logic beyond_half;

  assign slow        = counted < 0;
  assign beyond_half = half && tap == 5'd16 && (upper_half ? counted > 0 : slow);
  assign long_sum    = step >= 3'd4;
  assign last_step   = step == 3'd5;
  assign end_hit     = step == 3'd4 && (slow ? tap == 5'd31 : tap == 5'd1)
                    || step == 3'd5 && beyond_half;
  assign end_high    = slow;

  // READING TAPS
  // m is the largest gap whose predicted sum at reading B, widened by the
  // margin, stays within B_LIMIT. Each 32-sample sum may be one count off,
  // which moves the prediction by up to 2m - 1 counts, and the ring's gain
  // may grow by up to 1/8 a tap, which adds gain*m*(m - 1)/16.
  logic signed [6:0] sum_k_next;
  logic signed [6:0] sum_k1_next;
  logic signed [7:0] gain;
  logic        [7:0] gain_size;
  logic       [4:0] k_next;
  logic       [2:0] m_next;
  logic signed [10:0] predicted;
  logic       [10:0] predicted_size;
  logic       [13:0] margin;

  always_comb begin
    k_next      = k;
    sum_k_next  = sum_k;
    sum_k1_next = sum_k1;
    if (step == 3'd4) begin
      k_next = slow ? tap : tap - 5'd1;
      if (slow) sum_k_next = counted;
      else      sum_k1_next = counted;
    end else if (tap == k) begin
      sum_k_next = counted;
    end else begin
      sum_k1_next = counted;
    end
  end

  assign gain      = 8'(sum_k1_next) - 8'(sum_k_next);
  assign gain_size = gain < 0 ? -gain : gain;

  // Reading B lies below k + 1 where k + gap passes tap 31
  always_comb begin
    m_next         = 3'd1;
    predicted      = '0;
    predicted_size = '0;
    margin         = '0;
    for (int gap = 2; gap <= 4; gap++) begin
      if (6'(k_next) + 6'(gap) > 6'd31)
        predicted = 11'(sum_k1_next) - 11'(gap) * 11'(gain);
      else
        predicted = 11'(sum_k_next) + 11'(gap) * 11'(gain);
      predicted_size = predicted < 0 ? -predicted : predicted;
      margin = 14'(8 * (2 * gap - 1)) + 14'(gain_size) * 14'(gap * (gap - 1) / 2);
      if (14'(predicted_size) * 14'd8 + margin <= B_LIMIT)
        m_next = 3'(gap);
    end
  end

  // SEARCH
  // A pass that begins as a step ends at a window end follows a band move one
  // band toward N*f_ref. The band search read that band's V_mid on the far side
  // of the target, so the target lies in the half next to the old band, and
  // the pass starts at its second step with tap 16 taken as decided. A target
  // outside that half ends the pass at tap 16, and calibration fails.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      result     <= '0;
      half       <= 1'b0;
      upper_half <= 1'b0;
      tap        <= 5'd16;
      k          <= '0;
      sum_k      <= '0;
      sum_k1     <= '0;
      tap_a      <= '0;
      tap_b      <= '0;
      m          <= '0;
      pre_tap    <= 5'd16;
    end else if (begin_pass) begin
      pre_tap <= 5'd16;
      if (step_end && end_hit) begin
        half       <= 1'b1;
        upper_half <= !slow;
        step       <= 3'd1;
        result     <= slow ? 5'd0 : 5'd16;
        tap        <= slow ? 5'd8 : 5'd24;
      end else begin
        half       <= 1'b0;
        upper_half <= 1'b0;
        step       <= '0;
        result     <= '0;
        tap        <= 5'd16;
      end
    end else if (step_end) begin
      step <= step + 3'd1;
      if (step < 3'd3) begin
        // binary steps over taps 16, 8, 4, 2 from the top
        if (slow) result <= tap;
        tap <= (slow ? tap : result) | (5'd8 >> step);
      end else if (step == 3'd3) begin
        if (slow) result <= tap;
        tap <= (slow ? tap : result) + 5'd1;
      end else if (step == 3'd4) begin
        k      <= k_next;
        sum_k  <= sum_k_next;
        sum_k1 <= sum_k1_next;
        if (end_hit)
          pre_tap <= slow ? 5'd31 : 5'd0;
        else
          tap <= slow ? tap + 5'd1 : tap - 5'd1;
      end else if (step == 3'd5) begin
        sum_k  <= sum_k_next;
        sum_k1 <= sum_k1_next;
        m      <= m_next;
        if (end_hit)
          pre_tap <= slow ? 5'd31 : 5'd0;
        else
          pre_tap <= (sum_k_next < 0 ? -sum_k_next : sum_k_next)
                     <= (sum_k1_next < 0 ? -sum_k1_next : sum_k1_next) ? k : k + 5'd1;
        if (6'(k) + 6'(m_next) > 6'd31) begin
          tap_a <= k + 5'd1;
          tap_b <= k + 5'd1 - 5'(m_next);
        end else begin
          tap_a <= k;
          tap_b <= k + 5'(m_next);
        end
      end
    end
  end

endmodule
