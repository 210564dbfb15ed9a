// FDC modulus control and sinc2 decimator, clocked by the divider carry.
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

  // Y REGISTERS
  // The quantizer decides within one ring period of the carry's rising edge,
  // so y is taken on the falling edge, in time for the divider's latch at its
  // terminal count. Taking it one carry later makes the loop unstable.
  logic signed [1:0] y_now;
  logic signed [1:0] y_last;

  always_ff @(negedge clk_div or posedge restart) begin
    if (restart) begin
      y_now  <= '0;
      y_last <= '0;
    end else begin
      y_now  <= y_sample;
      y_last <= y_now;
    end
  end

  // MODULUS
  assign modulus = n + 5'(2 * y_now) - 5'(y_last);

  // SINC2 DECIMATOR
  // Two cascaded 64-sample sums give the triangular window 0, 1 .. 64 .. 1
  // over 128 samples, whose weights add up to 4096.
  logic        [7:0] sample_index;
  logic        [6:0] weight;
  logic signed [13:0] sum;

  assign weight = (sample_index[7:6] == 2'b00) ? sample_index[6:0]
                                               : 7'(8'd128 - sample_index);

  always_ff @(negedge clk_div or posedge restart) begin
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
