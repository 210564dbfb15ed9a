// Reset test of pll_ctrl: counts output bits that are unknown after reset.
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam int CYCLES = 8;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        clk_div = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic  [7:0] paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        en;
  logic        lpf_bypass;
  logic  [2:0] band;
  logic  [6:0] icp;
  logic  [4:0] mod;
  logic  [3:0] nhalf;
  logic  [4:0] fdc_ih;
  logic        div_rst;
  logic        pfd_en;
  logic        hold;
  logic        pre;
  logic  [4:0] tap;
  logic  [4:0] pre_tap;
  logic        fdc_en;
  logic        fdc_rst;
  logic  [1:0] fdc_y = 2'b00;
  logic        phase_big = 1'b0;
  logic        locked;
  logic        cal_done;
  logic        cal_fail;
  logic        lock_fail;

  pll_ctrl dut (.*);

  always #10 clk_ref = !clk_ref;

  // OUTPUTS
  // One vector of every output bit; a bit that is ever x or z is counted once.
  localparam int WIDTH = 32 + 1 + 1 + 1 + 3 + 7 + 5 + 4 + 5 + 1 + 1 + 1 + 1 + 5 + 5 + 1 + 1 + 4;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;

  assign outputs = {prdata, pready, en, lpf_bypass, band, icp, mod, nhalf, fdc_ih, div_rst, pfd_en, hold, pre,
                    tap, pre_tap, fdc_en, fdc_rst, locked, cal_done, cal_fail, lock_fail};

  task automatic sample_outputs();
    for (int index = 0; index < WIDTH; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  int count;

  initial begin
    // Reset from high so that the asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #44 rst_n = 1'b1;

    // APB idle
    repeat (CYCLES) begin
      @(negedge clk_ref);
      sample_outputs();
      @(posedge clk_ref);
      #1 sample_outputs();
    end

    // APB reads of every register and one unmapped address
    for (int address = 0; address <= 8'h40; address += 4) begin
      @(negedge clk_ref);
      psel    = 1'b1;
      penable = 1'b0;
      paddr   = 8'(address);
      #1 sample_outputs();
      @(negedge clk_ref);
      penable = 1'b1;
      #1 sample_outputs();
      @(negedge clk_ref);
      psel    = 1'b0;
      penable = 1'b0;
      #1 sample_outputs();
    end

    count = 0;
    for (int index = 0; index < WIDTH; index++)
      if (unknown[index]) count++;
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
