// Binary tap search on FDC sums for the taps that bracket N times f_ref.
module tap_search (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              begin_pass,   // the next cycle starts a pass at tap 16
  input  logic              step_end,     // this cycle ends an FDC step
  input  logic signed [6:0] sum,
  input  logic              early,        // carries ran ahead of the reference
  input  logic              late,         // carries fell behind, or none came
  output logic        [4:0] tap,
  output logic              long_sum,     // this step sums 32 samples
  output logic              last_step,    // a step ending now completes the pass
  output logic              end_hit,      // a step ending now lands at an end of the window
  output logic              end_high,     // that end is tap 31
  output logic        [4:0] tap_a,
  output logic        [4:0] tap_b,
  output logic        [2:0] m,
  output logic        [4:0] pre_tap
);

  // Largest sum of samples within 0.6 count of N for reading B
  localparam logic signed [9:0] B_LIMIT = 10'sd19;

  logic       [2:0] step;          // 0 to 3: 16 samples, 4 and 5: 32 samples
  logic       [4:0] result;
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
  assign slow      = counted < 0;
  assign long_sum  = step >= 3'd4;
  assign last_step = step == 3'd5;
  assign end_hit   = step == 3'd4 && (slow ? tap == 5'd31 : tap == 5'd1);
  assign end_high  = slow;

  // READING TAPS
  // m is the largest gap whose predicted sum at k+m stays within B_LIMIT
  logic signed [6:0] sum_k_next;
  logic signed [6:0] sum_k1_next;
  logic signed [7:0] gain;
  logic       [4:0] k_next;
  logic       [2:0] m_next;
  logic signed [9:0] predicted;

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

  assign gain = 8'(sum_k1_next) - 8'(sum_k_next);

  always_comb begin
    m_next    = 3'd1;
    predicted = '0;
    for (int gap = 2; gap <= 4; gap++) begin
      predicted = 10'(sum_k_next) + 10'(gap) * 10'(gain);
      if (predicted <= B_LIMIT && predicted >= -B_LIMIT)
        m_next = 3'(gap);
    end
  end

  // SEARCH
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step    <= '0;
      result  <= '0;
      tap     <= 5'd16;
      k       <= '0;
      sum_k   <= '0;
      sum_k1  <= '0;
      tap_a   <= '0;
      tap_b   <= '0;
      m       <= '0;
      pre_tap <= 5'd16;
    end else if (begin_pass) begin
      step    <= '0;
      result  <= '0;
      tap     <= 5'd16;
      pre_tap <= 5'd16;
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
