// Count of divider edges, Gray coded across to the reference clock.
module edge_counter (
  input  logic       clk_div,
  input  logic       clk_ref,
  input  logic       rst_n,
  output logic [7:0] count      // rising edges of clk_div, seen from clk_ref
);

  // DIVIDER SIDE
  logic [7:0] binary_div;
  logic [7:0] binary_next;
  logic [7:0] gray_div;

  assign binary_next = binary_div + 8'd1;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      binary_div <= '0;
      gray_div   <= '0;
    end else begin
      binary_div <= binary_next;
      gray_div   <= binary_next ^ (binary_next >> 1);
    end
  end

  // REFERENCE SIDE
  // Only one bit of gray_div moves at a time, so the synchroniser never
  // captures a count that was not there.
  logic [7:0] gray_meta;
  logic [7:0] gray_ref;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray_div;
      gray_ref  <= gray_meta;
    end
  end

  always_comb begin
    for (int bit_index = 0; bit_index < 8; bit_index++)
      count[bit_index] = ^(gray_ref >> bit_index);
  end

endmodule
