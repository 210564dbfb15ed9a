// FDC modulus control and sinc2 decimator, clocked by the divider's late clock.
module fdc_logic (
  input  logic              clk_div,
  input  logic              restart,        // asynchronous, high holds the FDC idle
  input  logic        [4:0] n,
  input  logic        [1:0] fdc_y,
  output logic        [4:0] modulus,
  output logic signed [13:0] reading,       // mean of y in units of 1/4096 count
  output logic              done,
  output logic        [3:0] illegal_count   // saturating count of the code 10
);

  // SAMPLE DECODE
  logic signed [1:0] y_sample;
  logic              illegal;

  always_comb begin
    illegal = 1'b0;
    case (fdc_y)
      2'b11:   y_sample = 2'sd1;
      2'b01:   y_sample = 2'sd0;
      2'b00:   y_sample = -2'sd1;
      default: begin
        y_sample = 2'sd0;
        illegal  = 1'b1;
      end
    endcase
  end

  // Y AND MODULUS REGISTERS
  // clk_div is the divider's late clock, which rises two ring periods after
  // the carry, once the quantizer has decided. The next modulus is computed
  // from fdc_y ahead of its register, so the count started by carry n uses
  // y[n] and the path to the divider's latch is clock to Q and the idle mux.
  logic signed [1:0] y_now;
  logic        [4:0] modulus_next;
  logic        [4:0] modulus_held;
  logic              modulus_valid;

  assign modulus_next = n + 5'(2 * y_sample) - 5'(y_now);

  always_ff @(posedge clk_div or posedge restart) begin
    if (restart) begin
      y_now         <= '0;
      modulus_held  <= '0;
      modulus_valid <= 1'b0;
    end else begin
      y_now         <= y_sample;
      modulus_held  <= modulus_next;
      modulus_valid <= 1'b1;
    end
  end

  // MODULUS
  assign modulus = modulus_valid ? modulus_held : n;

  // SINC2 DECIMATOR
  // Two cascaded 64-sample sums give the triangular window 0, 1 .. 64 .. 1
  // over 128 samples, whose weights add up to 4096.
  logic        [7:0] sample_index;
  logic        [6:0] weight;
  logic signed [13:0] sum;

  assign weight = (sample_index[7:6] == 2'b00) ? sample_index[6:0]
                                               : 7'(8'd128 - sample_index);

  always_ff @(posedge clk_div or posedge restart) begin
    if (restart) begin
      sample_index  <= '0;
      sum           <= '0;
      reading       <= '0;
      done          <= 1'b0;
      illegal_count <= '0;
    end else begin
      if (illegal && illegal_count != 4'hf)
        illegal_count <= illegal_count + 4'd1;

      if (!done) begin
        if (y_sample == 2'sd1)
          sum <= sum + $signed({7'b0, weight});
        else if (y_sample == -2'sd1)
          sum <= sum - $signed({7'b0, weight});
        sample_index <= sample_index + 8'd1;
      end

      if (!done && sample_index == 8'd127) begin
        reading <= (y_sample == 2'sd1)  ? sum + 14'sd1 :
                   (y_sample == -2'sd1) ? sum - 14'sd1 : sum;
        done    <= 1'b1;
      end
    end
  end

endmodule
