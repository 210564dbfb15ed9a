// Control logic of the wadringclock PLL.
module pll_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_div,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic  [7:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  // ANALOG
  output logic        en,
  output logic        lpf_bypass,
  output logic  [2:0] band,
  output logic  [6:0] icp,
  output logic  [4:0] mod,
  output logic  [3:0] nhalf,
  output logic  [4:0] fdc_ih,
  output logic        div_rst,
  output logic        pfd_en,
  output logic        hold,
  output logic        pre,
  output logic  [4:0] tap,
  output logic  [4:0] pre_tap,
  output logic        fdc_en,
  output logic        fdc_rst,
  input  logic  [1:0] fdc_y,
  input  logic        phase_big,

  // STATUS
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        lock_fail
);

  // REGISTERS
  logic        enable;
  logic        mode;
  logic        restart;
  logic        band_override;
  logic        icp_override;
  logic  [4:0] n_register;
  logic [15:0] kcal;
  logic [55:0] icp_table;
  logic  [2:0] override_band;
  logic  [6:0] override_icp;
  logic  [3:0] state;
  logic  [4:0] tap_a;
  logic  [4:0] tap_b;
  logic  [2:0] m;
  logic signed [13:0] read_a;
  logic signed [13:0] read_b;

  pll_regs registers (
    .clk_ref, .rst_n,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .enable, .mode, .restart, .band_override, .icp_override,
    .n             (n_register),
    .kcal, .icp_table, .override_band, .override_icp,
    .locked, .cal_done, .cal_fail, .lock_fail, .band, .icp, .state,
    .tap_a, .tap_b, .m, .read_a, .read_b
  );

  // SEQUENCER
  logic [4:0] n;
  logic       band_begin;
  logic       band_up;
  logic       band_down;
  logic       band_done;
  logic       tap_begin;
  logic       tap_step_end;
  logic       fdc_early;
  logic       fdc_late;
  logic [4:0] tap_trial;
  logic       tap_long_sum;
  logic       tap_last_step;
  logic       tap_end_hit;
  logic       tap_end_high;
  logic [4:0] tap_pre;
  logic       sum_ready;
  logic       reading_ready;
  logic       read_a_load;
  logic       read_b_load;
  logic       gain_start;
  logic       gain_fail;
  logic       code_load;
  logic       use_table;
  logic       lock_waiting;
  logic       lock_watching;
  logic       lock_found;
  logic       lock_lost;
  logic       fdc_running;
  logic       logic_restart;
  logic       loop_closed;

  pll_sequencer sequencer (
    .clk_ref, .rst_n,
    .enable, .mode, .restart, .band_override, .n_register, .n, .state,
    .en, .lpf_bypass, .hold, .pre, .pfd_en (loop_closed), .fdc_en, .div_rst, .fdc_rst, .fdc_running, .logic_restart,
    .tap, .pre_tap,
    .band_begin, .band_up, .band_down, .band_done, .band,
    .tap_begin, .tap_step_end, .fdc_early, .fdc_late, .tap_trial, .tap_long_sum,
    .tap_last_step, .tap_end_hit, .tap_end_high, .tap_a, .tap_b, .tap_pre,
    .sum_ready, .reading_ready, .read_a_load, .read_b_load,
    .gain_start, .gain_fail, .code_load, .use_table,
    .lock_waiting, .lock_watching, .lock_found, .lock_lost,
    .locked, .cal_done, .cal_fail, .lock_fail
  );

  // BAND SEARCH
  logic [7:0] divider_edges;
  logic [2:0] band_searched;

  edge_counter divider_counter (
    .clk_div, .clk_ref, .rst_n,
    .count (divider_edges)
  );

  band_search band_searcher (
    .clk_ref, .rst_n,
    .begin_search (band_begin),
    .move_up      (band_up),
    .move_down    (band_down),
    .edges        (divider_edges),
    .band         (band_searched),
    .done         (band_done)
  );

  // TAP SEARCH
  logic signed [6:0] sum;
  logic              sum_done;

  fdc_sum sample_sum (
    .clk_div,
    .restart  (logic_restart),
    .long_sum (tap_long_sum),
    .fdc_y,
    .sum,
    .done     (sum_done)
  );

  flag_sync sum_sync (
    .clk_ref, .rst_n,
    .flag     (sum_done),
    .flag_ref (sum_ready)
  );

  tap_search tap_searcher (
    .clk_ref, .rst_n,
    .begin_pass (tap_begin),
    .step_end   (tap_step_end),
    .sum,
    .early      (fdc_early),
    .late       (fdc_late),
    .tap        (tap_trial),
    .long_sum   (tap_long_sum),
    .last_step  (tap_last_step),
    .end_hit    (tap_end_hit),
    .end_high   (tap_end_high),
    .tap_a, .tap_b, .m,
    .pre_tap    (tap_pre)
  );

  // FIRST COUNT
  // The divider's first carry comes about two ring periods after a release,
  // which lags the phase at which the FDC runs and the loop closes. The count
  // that it starts is two periods short, so the second carry comes where the
  // first was due: the FDC logic registers that modulus on the first clk_div
  // edge and the closed loop holds it until the second. The phase detector is
  // enabled after the first carry, which would otherwise pump down for nearly
  // a reference period.
  logic       started;          // clk_div has risen since the release
  logic       restarted;        // and risen again
  logic       first_count;
  logic [4:0] n_short;
  logic [4:0] n_first;

  always_ff @(posedge clk_div or posedge div_rst) begin
    if (div_rst) begin
      started   <= 1'b0;
      restarted <= 1'b0;
    end else begin
      started   <= 1'b1;
      restarted <= started;
    end
  end

  assign n_short     = n - 5'd2;
  assign n_first     = started ? n : n_short;
  assign first_count = started && !restarted;
  assign pfd_en      = loop_closed && started;

  // READINGS
  logic signed [13:0] reading;
  logic               reading_done;
  logic         [4:0] modulus;
  // Code 10 is taken as 0 by fdc_logic; its count is not used here.
  /* verilator lint_off UNUSEDSIGNAL */
  logic         [3:0] illegal_count;
  /* verilator lint_on UNUSEDSIGNAL */

  fdc_logic readings (
    .clk_div,
    .restart (logic_restart),
    .n       (n_first),
    .fdc_y,
    .modulus,
    .reading,
    .done    (reading_done),
    .illegal_count
  );

  flag_sync reading_sync (
    .clk_ref, .rst_n,
    .flag     (reading_done),
    .flag_ref (reading_ready)
  );

  // GAIN CALIBRATION
  logic [6:0] cal_code;

  gain_cal gain (
    .clk_ref, .rst_n,
    .load_a  (read_a_load),
    .load_b  (read_b_load),
    .reading,
    .start   (gain_start),
    .kcal, .n, .m,
    .b_above (tap_b > tap_a),
    .read_a, .read_b,
    .code    (cal_code),
    .fail    (gain_fail)
  );

  // MODE SELECT
  mode_select selector (
    .clk_ref, .rst_n,
    .load        (code_load),
    .use_table,
    .cal_code,
    .icp_table,
    .n,
    .band_search (band_searched),
    .band_override, .override_band, .icp_override, .override_icp,
    .band, .icp
  );

  // LOCK
  lock_detect lock (
    .clk_ref, .rst_n,
    .waiting  (lock_waiting),
    .watching (lock_watching),
    .phase_big,
    .lock_found, .lock_lost
  );

  // The modulus returns to N as soon as the divider is held, although the FDC
  // logic keeps its last y until the step ends.
  assign mod    = fdc_running ? modulus : first_count ? n_short : n;
  assign nhalf  = n[4:1];
  assign fdc_ih = n;

endmodule
