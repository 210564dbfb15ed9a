// Plain sum of 16 or 32 FDC samples for the tap search, clocked by the divider's late clock.
module fdc_sum (
  input  logic              clk_div,
  input  logic              restart,       // asynchronous, high holds the sum idle
  input  logic              long_sum,      // 32 samples instead of 16
  input  logic        [1:0] fdc_y,
  output logic signed [6:0] sum,
  output logic              done
);

  logic [5:0] sample_count;
  logic [5:0] samples;

  assign samples = long_sum ? 6'd32 : 6'd16;

  // y is taken on the late clock's rising edge, as in fdc_logic
  always_ff @(posedge clk_div or posedge restart) begin
    if (restart) begin
      sample_count <= '0;
      sum          <= '0;
      done         <= 1'b0;
    end else if (!done) begin
      case (fdc_y)
        2'b11:   sum <= sum + 7'sd1;
        2'b00:   sum <= sum - 7'sd1;
        default: ;
      endcase
      sample_count <= sample_count + 6'd1;
      done         <= sample_count == samples - 6'd1;
    end
  end

endmodule
