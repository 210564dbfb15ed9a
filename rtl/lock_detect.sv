// Lock and loss-of-lock detection on the held phase_big flag.
module lock_detect (
  input  logic clk_ref,
  input  logic rst_n,
  input  logic waiting,      // settling after the loop is closed
  input  logic watching,     // locked
  input  logic phase_big,
  output logic lock_found,   // this cycle is the 16th in a row without phase_big
  output logic lock_lost     // this cycle makes 4 of the last 8 with phase_big
);

  logic [3:0] clean_cycles;
  logic [6:0] history;
  logic [3:0] big_cycles;

  assign lock_found = waiting && !phase_big && clean_cycles == 4'd15;

  always_comb begin
    big_cycles = 4'(phase_big);
    for (int index = 0; index < 7; index++)
      big_cycles = big_cycles + 4'(history[index]);
  end

  assign lock_lost = watching && big_cycles >= 4'd4;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      clean_cycles <= '0;
      history      <= '0;
    end else begin
      clean_cycles <= (waiting && !phase_big && clean_cycles != 4'd15) ? clean_cycles + 4'd1 : '0;
      history      <= watching ? {history[5:0], phase_big} : '0;
    end
  end

endmodule
