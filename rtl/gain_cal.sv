// Pump code from the two FDC readings through a sequential divider.
module gain_cal (
  input  logic              clk_ref,
  input  logic              rst_n,
  input  logic              load_a,
  input  logic              load_b,
  input  logic signed [13:0] reading,      // crossed from the FDC logic
  input  logic              start,         // readings in place, the next cycle divides
  input  logic       [15:0] kcal,
  input  logic        [4:0] n,
  input  logic        [2:0] m,
  input  logic              b_above,       // reading B was taken above reading A
  output logic signed [13:0] read_a,
  output logic signed [13:0] read_b,
  output logic        [6:0] code,
  output logic              fail
);

  // Mean y of 0.75 count, and the calibration window of codes
  localparam logic signed [13:0] READ_LIMIT = 14'sd3072;
  localparam logic        [8:0] CODE_MIN   = 9'd12;
  localparam logic        [8:0] CODE_MAX   = 9'd127;

  // READINGS
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      read_a <= '0;
      read_b <= '0;
    end else begin
      if (load_a) read_a <= reading;
      if (load_b) read_b <= reading;
    end
  end

  // NUMERATOR
  // kcal*n*m by shift and add while reading B is taken
  logic [22:0] numerator;
  logic [22:0] multiplicand;
  logic  [6:0] multiplier;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      numerator    <= '0;
      multiplicand <= '0;
      multiplier   <= '0;
    end else if (load_a) begin
      numerator    <= '0;
      multiplicand <= 23'(kcal);
      multiplier   <= 7'(n * m);
    end else if (multiplier != 7'd0) begin
      if (multiplier[0]) numerator <= numerator + multiplicand;
      multiplicand <= multiplicand << 1;
      multiplier   <= multiplier >> 1;
    end
  end

  // OPERANDS
  // code = round(kcal*n*m / difference) = floor((2*kcal*n*m + difference) / (2*difference))
  logic signed [14:0] difference;
  logic       [24:0] dividend;
  logic       [15:0] divisor;
  logic              readings_bad;

  assign difference   = b_above ? 15'(read_b) - 15'(read_a) : 15'(read_a) - 15'(read_b);
  assign dividend     = {1'b0, numerator, 1'b0} + 25'($unsigned(difference));
  assign divisor      = {difference, 1'b0};
  assign readings_bad = read_a > READ_LIMIT || read_a < -READ_LIMIT
                     || read_b > READ_LIMIT || read_b < -READ_LIMIT
                     || difference <= 0;

  // DIVIDER
  // Restoring division, one quotient bit a cycle from bit 8 down. Any
  // quotient of 256 or more sets bit 8, which is out of range in any case.
  logic [24:0] remainder;
  logic [24:0] shifted;
  logic [25:0] trial;
  logic  [8:0] quotient;
  logic  [3:0] bits_left;
  logic        invalid;

  assign trial = {1'b0, remainder} - {1'b0, shifted};

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      shifted   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      invalid   <= 1'b0;
    end else if (start) begin
      remainder <= dividend;
      shifted   <= {1'b0, divisor, 8'd0};
      quotient  <= '0;
      bits_left <= 4'd9;
      invalid   <= readings_bad;
    end else if (bits_left != 4'd0) begin
      if (!trial[25]) remainder <= trial[24:0];
      quotient  <= {quotient[7:0], !trial[25]};
      shifted   <= shifted >> 1;
      bits_left <= bits_left - 4'd1;
    end
  end

  assign code = quotient[6:0];
  assign fail = invalid || quotient < CODE_MIN || quotient > CODE_MAX;

endmodule
