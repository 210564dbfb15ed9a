// APB register block of the PLL control logic.
module pll_regs (
  input  logic        clk_ref,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic  [7:0] paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,          // bits 31 to 16 are never written
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,

  // CONTROL
  output logic        enable,
  output logic        mode,
  output logic        restart,         // one-cycle pulse
  output logic        band_override,
  output logic        icp_override,
  output logic  [4:0] n,
  output logic [15:0] kcal,
  output logic [55:0] icp_table,       // entry b in bits 7*b+6 .. 7*b
  output logic  [2:0] override_band,
  output logic  [6:0] override_icp,

  // STATUS AND RESULTS
  input  logic        locked,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        lock_fail,
  input  logic  [2:0] band,
  input  logic  [6:0] icp,
  input  logic  [3:0] state,
  input  logic  [4:0] tap_a,
  input  logic  [4:0] tap_b,
  input  logic  [2:0] m,
  input  logic signed [13:0] read_a,
  input  logic signed [13:0] read_b
);

  `include "icp_table.svh"

  localparam logic [7:0] ADDR_CTRL       = 8'h00;
  localparam logic [7:0] ADDR_N          = 8'h04;
  localparam logic [7:0] ADDR_STATUS     = 8'h08;
  localparam logic [7:0] ADDR_KCAL       = 8'h0c;
  localparam logic [7:0] ADDR_TABLE_LAST = 8'h2c;
  localparam logic [7:0] ADDR_CAL_TAPS   = 8'h30;
  localparam logic [7:0] ADDR_CAL_READ_A = 8'h34;
  localparam logic [7:0] ADDR_CAL_READ_B = 8'h38;
  localparam logic [7:0] ADDR_OVERRIDE   = 8'h3c;

  logic       write;
  logic       table_hit;
  logic [2:0] table_index;
  logic [4:0] n_written;
  logic [4:0] n_clipped;

  assign pready      = 1'b1;
  assign write       = psel && penable && pwrite;
  assign table_hit   = paddr >= 8'h10 && paddr <= ADDR_TABLE_LAST && paddr[1:0] == 2'b00;
  assign table_index = 3'((paddr - 8'h10) >> 2);

  assign n_written = pwdata[4:0];
  assign n_clipped = n_written < 5'd12 ? 5'd12 : n_written > 5'd20 ? 5'd20 : n_written;

  // WRITES
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      mode          <= 1'b0;
      restart       <= 1'b0;
      band_override <= 1'b0;
      icp_override  <= 1'b0;
      n             <= 5'd20;
      kcal          <= 16'd3076;
      icp_table     <= {ICP_TABLE7, ICP_TABLE6, ICP_TABLE5, ICP_TABLE4,
                        ICP_TABLE3, ICP_TABLE2, ICP_TABLE1, ICP_TABLE0};
      override_band <= 3'd0;
      override_icp  <= 7'd0;
    end else begin
      restart <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL: begin
            enable        <= pwdata[0];
            mode          <= pwdata[1];
            restart       <= pwdata[2];
            band_override <= pwdata[3];
            icp_override  <= pwdata[4];
          end
          ADDR_N:        n <= n_clipped;
          ADDR_KCAL:     kcal <= pwdata[15:0];
          ADDR_OVERRIDE: begin
            override_band <= pwdata[2:0];
            override_icp  <= pwdata[14:8];
          end
          default:
            if (table_hit) icp_table[7 * table_index +: 7] <= pwdata[6:0];
        endcase
      end
    end
  end

  // READS
  always_comb begin
    prdata = 32'd0;
    if (psel) begin
      case (paddr)
        ADDR_CTRL:       prdata = {27'd0, icp_override, band_override, 1'b0, mode, enable};
        ADDR_N:          prdata = {27'd0, n};
        ADDR_STATUS:     prdata = {12'd0, state, 2'd0, lock_fail, icp, band, cal_fail, cal_done, locked};
        ADDR_KCAL:       prdata = {16'd0, kcal};
        ADDR_CAL_TAPS:   prdata = {13'd0, m, 3'd0, tap_b, 3'd0, tap_a};
        ADDR_CAL_READ_A: prdata = {18'd0, read_a};
        ADDR_CAL_READ_B: prdata = {18'd0, read_b};
        ADDR_OVERRIDE:   prdata = {17'd0, override_icp, 5'd0, override_band};
        default:
          if (table_hit) prdata = {25'd0, icp_table[7 * table_index +: 7]};
      endcase
    end
  end

endmodule
