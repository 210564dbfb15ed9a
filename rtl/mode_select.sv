// Pump code and band from calibration, table or override.
module mode_select (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        load,             // take the code at the end of the gain step
  input  logic        use_table,        // fallback mode or a failed calibration
  input  logic  [6:0] cal_code,
  input  logic [55:0] icp_table,
  input  logic  [4:0] n,
  input  logic  [2:0] band_search,
  input  logic        band_override,
  input  logic  [2:0] override_band,
  input  logic        icp_override,
  input  logic  [6:0] override_icp,
  output logic  [2:0] band,
  output logic  [6:0] icp
);

  // TABLE CODE
  // The table holds codes for N = 16, scaled here by N/16 and rounded.
  logic  [6:0] table_entry;
  logic [11:0] scaled;
  logic  [7:0] table_code;

  assign band        = band_override ? override_band : band_search;
  assign table_entry = icp_table[7 * band +: 7];
  assign scaled      = 12'(table_entry) * 12'(n) + 12'd8;
  assign table_code  = 8'(scaled >> 4);

  // CODE
  logic [6:0] code;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (load)
      code <= !use_table ? cal_code : table_code > 8'd127 ? 7'd127 : table_code[6:0];
  end

  assign icp = icp_override ? override_icp : code;

endmodule
