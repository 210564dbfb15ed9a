// Two-flop synchroniser of a held clk_div flag into clk_ref.
module flag_sync (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic flag,       // held high by its own domain until a restart
  output logic flag_ref
);

  logic flag_meta;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      flag_meta <= 1'b0;
      flag_ref  <= 1'b0;
    end else begin
      flag_meta <= flag;
      flag_ref  <= flag_meta;
    end
  end

endmodule
