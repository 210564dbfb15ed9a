// Binary band search on divider edges counted over 32 reference cycles.
module band_search (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       begin_search,   // the next cycle is the search's first
  input  logic       move_up,
  input  logic       move_down,
  input  logic [7:0] edges,          // running count of divider edges
  output logic [2:0] band,
  output logic       done            // this cycle is the search's last
);

  // Each trial samples the count at cycles 1 and 33. The count reaches this
  // side through a two-flop synchroniser, so the window is the 32 cycles
  // from the band switch on, the ring's settling included. A trial can then
  // read a ring up to about 2% fast as slow, which the bands' overlap absorbs.
  localparam logic [5:0] TRIAL_LAST  = 6'd33;
  localparam logic [5:0] WINDOW_OPEN = 6'd1;
  localparam logic [7:0] TARGET      = 8'd32;

  logic       running;
  logic [1:0] trial;
  logic [5:0] cycle;
  logic [7:0] edges_open;
  logic [2:0] result;
  logic       below_found;
  logic [2:0] below_band;
  logic [7:0] below_edges;
  logic       above_found;
  logic [2:0] above_band;
  logic [7:0] above_edges;

  // TRIAL OUTCOME
  logic [7:0] measured;
  logic       slow;
  logic [2:0] result_next;
  logic       below_found_next;
  logic [2:0] below_band_next;
  logic [7:0] below_edges_next;
  logic       above_found_next;
  logic [2:0] above_band_next;
  logic [7:0] above_edges_next;
  logic [2:0] final_band;

  assign measured = edges - edges_open;
  assign slow     = measured <= TARGET;
  assign done     = running && trial == 2'd2 && cycle == TRIAL_LAST;

  always_comb begin
    result_next      = result;
    below_found_next = below_found;
    below_band_next  = below_band;
    below_edges_next = below_edges;
    above_found_next = above_found;
    above_band_next  = above_band;
    above_edges_next = above_edges;
    if (slow) begin
      result_next      = band;
      below_found_next = 1'b1;
      below_band_next  = band;
      below_edges_next = measured;
    end else begin
      above_found_next = 1'b1;
      above_band_next  = band;
      above_edges_next = measured;
    end
  end

  // Nearer of the two bands that bracket the target
  always_comb begin
    if (!below_found_next)
      final_band = 3'd0;
    else if (!above_found_next)
      final_band = 3'd7;
    else if (above_edges_next - TARGET < TARGET - below_edges_next)
      final_band = above_band_next;
    else
      final_band = below_band_next;
  end

  // SEARCH
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      trial       <= '0;
      cycle       <= '0;
      edges_open  <= '0;
      result      <= '0;
      below_found <= 1'b0;
      below_band  <= '0;
      below_edges <= '0;
      above_found <= 1'b0;
      above_band  <= '0;
      above_edges <= '0;
      band        <= '0;
    end else if (begin_search) begin
      running     <= 1'b1;
      trial       <= '0;
      cycle       <= '0;
      result      <= '0;
      below_found <= 1'b0;
      above_found <= 1'b0;
      band        <= 3'b100;
    end else if (running) begin
      cycle <= cycle + 6'd1;
      if (cycle == WINDOW_OPEN) edges_open <= edges;

      if (cycle == TRIAL_LAST) begin
        cycle       <= '0;
        trial       <= trial + 2'd1;
        result      <= result_next;
        below_found <= below_found_next;
        below_band  <= below_band_next;
        below_edges <= below_edges_next;
        above_found <= above_found_next;
        above_band  <= above_band_next;
        above_edges <= above_edges_next;
        if (trial == 2'd2) begin
          running <= 1'b0;
          band    <= final_band;
        end else begin
          band    <= result_next | (3'b010 >> trial);
        end
      end
    end else if (move_up && band != 3'd7) begin
      band <= band + 3'd1;
    end else if (move_down && band != 3'd0) begin
      band <= band - 3'd1;
    end
  end

endmodule
