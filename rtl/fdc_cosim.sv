// Single-vector wrapper of fdc_logic for ngspice's d_cosim.
module fdc_cosim (
  input  logic [8:0]  din,   // clk_div restart n[4:0] fdc_y[1:0]
  output logic [23:0] dout   // modulus[4:0] done reading[13:0] illegal_count[3:0]
);

  logic        [4:0] modulus;
  logic signed [13:0] reading;
  logic              done;
  logic        [3:0] illegal_count;

  fdc_logic logic_core (
    .clk_div       (din[8]),
    .restart       (din[7]),
    .n             (din[6:2]),
    .fdc_y         (din[1:0]),
    .modulus       (modulus),
    .reading       (reading),
    .done          (done),
    .illegal_count (illegal_count)
  );

  assign dout = {modulus, done, reading, illegal_count};

endmodule
