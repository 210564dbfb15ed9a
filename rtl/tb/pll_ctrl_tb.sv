// Self-checking testbench of pll_ctrl around event-level models of the ring, divider and FDC.
`timescale 1ps / 1fs

module pll_ctrl_tb;

  localparam real REF_PERIOD = 20000.0;
  localparam real F_REF      = 50.0e6;
  localparam real VDD        = 1.8;

  localparam logic [7:0] ADDR_CTRL       = 8'h00;
  localparam logic [7:0] ADDR_N          = 8'h04;
  localparam logic [7:0] ADDR_STATUS     = 8'h08;
  localparam logic [7:0] ADDR_KCAL       = 8'h0c;
  localparam logic [7:0] ADDR_TABLE      = 8'h10;
  localparam logic [7:0] ADDR_CAL_TAPS   = 8'h30;
  localparam logic [7:0] ADDR_CAL_READ_A = 8'h34;
  localparam logic [7:0] ADDR_CAL_READ_B = 8'h38;
  localparam logic [7:0] ADDR_OVERRIDE   = 8'h3c;

  `include "icp_table.svh"

  localparam logic [55:0] TABLE_RESET = {ICP_TABLE7, ICP_TABLE6, ICP_TABLE5, ICP_TABLE4,
                                         ICP_TABLE3, ICP_TABLE2, ICP_TABLE1, ICP_TABLE0};

  localparam int IDLE = 0, STARTUP = 1, BAND = 2, TAP = 3, READ_A = 4, READ_B = 5, GAIN = 6,
                 CLOSE = 7, SETTLE = 8, LOCKED = 9;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        clk_div;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic  [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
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

  always #(REF_PERIOD / 2.0) clk_ref = !clk_ref;

  int failures = 0;
  int cases = 0;
  string case_name;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0.1f ns: %s", case_name, $realtime / 1000.0, message);
  endtask

  // RING MODEL
  // f = f_band0 * band_ratio^b * (1 + gain_b * (v - v_centre)), in Hz and volts.
  // A dead ring stands for a missing divider input.
  real f_band0     = 800.0e6;
  real band_ratio  = 1.08;
  real gain        = 0.5;
  real gain_growth = 1.0;        // gain of band b is gain * gain_growth^b
  real v_centre    = 0.9;
  bit  ring_dead   = 1'b0;
  real ring_drop   = 0.0;        // fractional slowing of the held ring once the band search ends
  int  n_value     = 20;

  function automatic real tap_volts(input int tap_index);
    return VDD * (16 + tap_index) / 64.0;
  endfunction

  function automatic real ring_hz(input int band_index, input real volts);
    real hz;
    hz = f_band0 * (band_ratio ** band_index)
         * (1.0 + gain * (gain_growth ** band_index) * (volts - v_centre));
    return (hz < 1.0e6) ? 1.0e6 : hz;
  endfunction

  function automatic real ybar(input int band_index, input int tap_index);
    return ring_hz(band_index, tap_volts(tap_index)) / F_REF - n_value;
  endfunction

  // Held ring at its tap, whose voltage settles with vtune_tau (ps); a closed
  // loop is taken as locked at N times f_ref.
  real vtune = 0.9;
  real vtune_time = 0.0;
  real vtune_tau = 0.0;

  function automatic real ring_period();
    real target;
    target = tap_volts(int'(tap));
    if (vtune_tau > 0.0)
      vtune = target + (vtune - target) * $exp(-($realtime - vtune_time) / vtune_tau);
    else
      vtune = target;
    vtune_time = $realtime;
    if (!hold) return REF_PERIOD / n_value;
    return 1.0e12 / (ring_hz(int'(band), vtune) * (lpf_bypass ? 1.0 : 1.0 - ring_drop));
  endfunction

  logic ring = 1'b0;

  always begin
    if (en !== 1'b1 || ring_dead) begin
      ring = 1'b0;
      @(posedge clk_ref);
    end else begin
      #(ring_period() / 2.0) ring = !ring;
    end
  end

  // DIVIDER MODEL
  // A count of mod ring periods from each carry, which is high for nhalf of
  // them. mod is taken two ring periods after the carry falls, so that the
  // shortest count (9 at N = 12) still ends on time. As on transistors, the
  // first carry after a release comes on the second ring edge, whatever mod
  // is. The logic's clk_div is the carry through two flip-flops on the ring,
  // held low by div_rst and while en is low.
  // The carry moves by nonblocking assignments, so that the first of them
  // takes the carry from before the same ring edge.
  logic carry = 1'b0;
  logic late_first = 1'b0;
  logic late_clock = 1'b0;
  int   divider_count = 0;
  int   mod_latched = 20;
  int   late_rises = 0;             // clk_div rises since the release

  assign clk_div = late_clock;

  always @(posedge late_clock or posedge div_rst) begin
    if (div_rst) late_rises = 0;
    else         late_rises++;
  end

  always @(posedge ring or posedge div_rst) begin
    if (div_rst) begin
      divider_count = 0;
      carry         <= 1'b0;
      mod_latched   = 2;
    end else begin
      divider_count++;
      if (divider_count == int'(nhalf))     carry <= 1'b0;
      if (divider_count == int'(nhalf) + 2) mod_latched = int'(mod);
      if (divider_count == mod_latched) begin
        divider_count = 0;
        mod_latched   = 0;          // until the latch takes mod
        carry         <= 1'b1;
      end
    end
  end

  always @(posedge ring or negedge en or posedge div_rst) begin
    if (en !== 1'b1 || div_rst) begin
      late_first <= 1'b0;
      late_clock <= 1'b0;
    end else begin
      late_first <= carry;
      late_clock <= late_first;
    end
  end

  // FDC MODEL
  // Flip-flop set by the reference and cleared by the carry, pump +N while
  // it is set and -N while the carry is high (in quantizer steps a reference
  // period), sampled at the carry's rising edge, comparators centred on the
  // gamma charge, and y = +1 for a fast ring half a ring period later. As on
  // transistors, the integrator is held until the first carry after the
  // release, so the first sample is 0.
  real  level = 0.0;
  bit   integrating = 1'b0;
  real  level_time = 0.0;
  bit   flip_flop = 1'b0;
  bit   carry_seen = 1'b0;
  bit   reference_seen = 1'b0;
  real  sample;
  // With phase_wraps every carry is measured from the latest reference edge,
  // so an FDC past its range sees the carry's phase modulo a reference
  // period and can give the wrong sign.
  bit   phase_wraps = 1'b0;
  bit   garbled_y = 1'b0;           // quantizer stuck at the illegal code 10
  real  reference_time = 0.0;

  always @(posedge clk_ref or negedge clk_ref or posedge carry or negedge carry
           or posedge fdc_rst or negedge fdc_rst) begin
    if (fdc_rst !== 1'b0 || fdc_en !== 1'b1) begin
      level       = 0.0;
      flip_flop   = 1'b0;
      integrating = 1'b0;
    end else begin
      if (integrating)
        level = level + n_value * ((flip_flop ? 1.0 : 0.0) - (carry_seen ? 1.0 : 0.0))
                        * ($realtime - level_time) / REF_PERIOD;
      // The flip-flop is taken as set at the first carry, so that a wrapping
      // FDC does not measure it from a reference edge before the release.
      if (carry && !carry_seen && !integrating) begin
        level       = int'(nhalf);
        flip_flop   = 1'b1;
        integrating = 1'b1;
      end
      if (carry && !carry_seen) begin
        if (!flip_flop && phase_wraps)
          level = level + n_value * ($realtime - reference_time) / REF_PERIOD;
        flip_flop = 1'b0;
        sample    = level - int'(nhalf);
        fdc_y <= #(ring_period() / 2.0) garbled_y ? 2'b10
                                   : (sample < -0.5) ? 2'b11 : (sample > 0.5) ? 2'b00 : 2'b01;
      end
      if (clk_ref && !reference_seen) begin
        if (flip_flop && phase_wraps) level = level - n_value;
        flip_flop      = 1'b1;
        reference_time = $realtime;
      end
    end
    level_time     = $realtime;
    carry_seen     = carry;
    reference_seen = clk_ref;
  end

  // LOCK-WINDOW FLAG
  // Held high for settle_cycles after the loop closes, then low unless forced.
  int settle_cycles = 40;
  int since_close = 0;
  bit force_big = 1'b0;

  always @(negedge clk_ref) begin
    since_close = pfd_en ? since_close + 1 : 0;
    phase_big <= pfd_en && (since_close <= settle_cycles || force_big);
  end

  // STATE TRACE
  int cycle = 0;
  int entered [10];
  int state_now;

  assign state_now = int'(dut.state);

  always @(posedge clk_ref) begin
    cycle++;
    if (dut.state != dut.sequencer.state_next) entered[dut.sequencer.state_next] = cycle;
  end

  // TAP STEPS
  // Tap and length in cycles of each tap-search step since the last start-up
  string taps_visited = "";
  string step_lengths = "";
  int    step_start = -1;

  always @(posedge clk_ref) begin
    #1000;
    if (state_now == STARTUP) begin
      taps_visited = "";
      step_lengths = "";
      step_start   = -1;
    end else if (state_now == TAP && dut.sequencer.count == 8'd0) begin
      if (step_start >= 0) step_lengths = {step_lengths, $sformatf(" %0d", cycle - step_start)};
      taps_visited = {taps_visited, $sformatf(" %0d", tap)};
      step_start   = cycle;
    end else if (state_now != TAP && step_start >= 0) begin
      step_lengths = {step_lengths, $sformatf(" %0d", cycle - step_start)};
      step_start   = -1;
    end
  end

  task automatic expect_steps(input string taps, input string lengths);
    if (taps_visited != taps) fail($sformatf("taps visited%s, expected %s", taps_visited, taps));
    if (step_lengths != lengths) fail($sformatf("step lengths%s, expected %s", step_lengths, lengths));
  endtask

  // ANALOG RULES AT EVERY CYCLE
  always @(posedge clk_ref) begin
    #1000;
    if (rst_n) begin
      if (!en && (fdc_en || hold || pre || pfd_en || !div_rst))
        fail("a control is active with en low");
      if (pfd_en && (hold || pre || fdc_en))
        fail("hold, pre or fdc_en high with the loop closed");
      if (fdc_ih !== 5'(n_value) && state_now != IDLE)
        fail($sformatf("fdc_ih %0d, expected N %0d", fdc_ih, n_value));
      if (nhalf !== 4'(n_value / 2) && state_now != IDLE)
        fail($sformatf("nhalf %0d, expected %0d", nhalf, n_value / 2));
      // two periods short for the count that the first carry starts
      if (fdc_rst && mod !== 5'(n_value - 2 * int'(late_rises == 1)) && state_now != IDLE)
        fail($sformatf("mod %0d with the FDC idle and %0d clk_div edges since the release, expected N %0d",
                       mod, late_rises, n_value));
      if ((state_now == STARTUP || state_now == BAND) && (tap !== 5'd16 || pre_tap !== 5'd16))
        fail("start-up or band search away from V_mid");
      if (lpf_bypass !== (state_now == STARTUP || state_now == BAND))
        fail($sformatf("lpf_bypass %b in state %0d", lpf_bypass, state_now));
    end
  end

  // The low-pass bypass moves only on a rising edge of clk_ref
  always @(lpf_bypass) begin
    if (rst_n && $realtime > 0 && clk_ref !== 1'b1)
      fail("lpf_bypass moved off the rising edge of clk_ref");
  end

  // The divider is released only on a clock edge: falling at an FDC start, rising to close
  always @(negedge div_rst) begin
    #1;
    if (rst_n) begin
      if (state_now == TAP || state_now == READ_A || state_now == READ_B) begin
        if (clk_ref !== 1'b0) fail("FDC step released off the falling edge of clk_ref");
      end else if (clk_ref !== 1'b1) begin
        fail("divider released off the rising edge of clk_ref");
      end
    end
  end

  // APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk_ref);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk_ref);
    penable = 1'b1;
    @(negedge clk_ref);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk_ref);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk_ref);
    penable = 1'b1;
    #1000 data = prdata;
    if (pready !== 1'b1) fail("pready low");
    @(negedge clk_ref);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [31:0] expected, input string what);
    logic [31:0] data;
    apb_read(address, data);
    if (data !== expected) fail($sformatf("%s: read %h, expected %h", what, data, expected));
  endtask

  task automatic reset_dut();
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #30000 rst_n = 1'b1;
    ring_dead     = 1'b0;
    phase_wraps   = 1'b0;
    garbled_y     = 1'b0;
    vtune_tau     = 0.0;
    ring_drop     = 0.0;
    force_big     = 1'b0;
    settle_cycles = 40;
    n_value       = 20;
  endtask

  task automatic wait_state(input int wanted, input int limit_cycles);
    int start;
    start = cycle;
    while (state_now != wanted && cycle - start < limit_cycles) @(posedge clk_ref);
    if (state_now != wanted) fail($sformatf("state %0d not reached within %0d cycles (at %0d)",
                                            wanted, limit_cycles, state_now));
  endtask

  // EXPECTED RESULTS
  function automatic int band_edges_x100(input int band_index);
    return int'(100.0 * 32.0 * ring_hz(band_index, VDD / 2.0) / (n_value * F_REF));
  endfunction

  // Band of the binary search on ideal counts
  function automatic int ideal_band();
    int result, trial, below, above;
    result = 0; below = -1; above = -1;
    for (int bit_index = 2; bit_index >= 0; bit_index--) begin
      trial = result | (1 << bit_index);
      if (band_edges_x100(trial) <= 3200) begin result = trial; below = trial; end
      else above = trial;
    end
    if (below < 0) return 0;
    if (above < 0) return 7;
    return (band_edges_x100(above) - 3200 < 3200 - band_edges_x100(below)) ? above : below;
  endfunction

  function automatic real abs_value(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic int round_divide(input longint numerator, input longint denominator);
    return int'((2 * numerator + denominator) / (2 * denominator));
  endfunction

  // ONE CALIBRATION AND LOCK
  // Enables the PLL, follows the sequence and checks each result that the
  // models predict. Counts cycles from the start-up. moves_expected is -1 for
  // a band move down. A full tap-search pass takes 158 cycles, and the pass
  // after a band move starts at its second step, 21 cycles later.
  int lock_cycles;

  task automatic run_sequence(input bit fallback_mode, input bit expect_fail, input int kcal,
                              input int moves_expected, input logic [4:0] overrides);
    logic [31:0] data;
    int band_expected, band_found, tap_a, tap_b, m, k, pre_expected, moves;
    int read_a, read_b, difference, code_expected, table_entry;
    real ideal_code, y_a, y_b;
    bit  band_forced;

    band_forced = overrides[3];
    moves = moves_expected < 0 ? -moves_expected : moves_expected;
    apb_write(ADDR_CTRL, {27'd0, overrides[4:3], 1'b0, fallback_mode, 1'b1});
    wait_state(STARTUP, 2);
    if (!band_forced) begin
      wait_state(BAND, 20);
      if (entered[BAND] - entered[STARTUP] != 16)
        fail($sformatf("start-up took %0d cycles", entered[BAND] - entered[STARTUP]));
      #1000;
      if (!en || !hold || !pre || pfd_en) fail("controls wrong in the band search");
      if (lpf_bypass !== 1'b1) fail("low-pass bypass open in the band search");
      if (fdc_en !== !fallback_mode) fail("fdc_en wrong in the band search");

      band_expected = ideal_band();
      while (state_now == BAND && cycle - entered[BAND] < 110) begin
        @(negedge clk_ref);
        if (state_now == BAND && lpf_bypass !== 1'b1) fail("low-pass bypass open in the band search");
      end
      wait_state(fallback_mode ? GAIN : TAP, 2);
      #1000;
      if (lpf_bypass !== 1'b0)
        fail(fallback_mode ? "low-pass bypass closed after the band search in fallback mode"
                           : "low-pass bypass closed at the first tap step");
      band_found = int'(band);
      if (entered[state_now] - entered[BAND] != 102)
        fail($sformatf("band search took %0d cycles", entered[state_now] - entered[BAND]));
      // Counts within two of a tie may round either way
      if (band_found != band_expected
          && abs_value(abs_value(band_edges_x100(band_found) - 3200)
                  - abs_value(band_edges_x100(band_expected) - 3200)) > 200)
        fail($sformatf("band %0d, expected %0d", band_found, band_expected));
    end else begin
      wait_state(fallback_mode ? GAIN : TAP, 20);
      if (entered[state_now] - entered[STARTUP] != 16)
        fail($sformatf("start-up took %0d cycles", entered[state_now] - entered[STARTUP]));
      band_found = int'(band);
    end

    if (!fallback_mode && !expect_fail) begin
      wait_state(READ_A, 300);
      if (entered[READ_A] - entered[TAP] != 158 + moves * 100)
        fail($sformatf("tap search took %0d cycles", entered[READ_A] - entered[TAP]));
      if (int'(band) != band_found + moves_expected)
        fail($sformatf("band %0d after the tap search, %0d before, %0d moves expected", band,
                       band_found, moves_expected));
      band_found = int'(band);
      wait_state(GAIN, 280);
      if (entered[GAIN] - entered[READ_A] != 272)
        fail($sformatf("readings took %0d cycles", entered[GAIN] - entered[READ_A]));
    end

    // Bypass open through the tap search, readings and gain step
    while (state_now != CLOSE && cycle - entered[STARTUP] < 800) begin
      @(negedge clk_ref);
      if (state_now >= TAP && state_now <= CLOSE && lpf_bypass !== 1'b0)
        fail($sformatf("low-pass bypass closed in state %0d", state_now));
    end
    wait_state(CLOSE, 2);
    if (!expect_fail && entered[CLOSE] - entered[GAIN] != 11)
      fail($sformatf("gain step took %0d cycles", entered[CLOSE] - entered[GAIN]));
    if (fallback_mode && !band_forced && entered[CLOSE] - entered[STARTUP] != 129)
      fail($sformatf("fallback closed %0d cycles after start-up", entered[CLOSE] - entered[STARTUP]));
    @(negedge clk_ref);
    if (hold || pre || !pfd_en || div_rst || fdc_en) fail("controls wrong after close");
    if (!cal_done) fail("cal_done low after close");
    if (cal_fail !== expect_fail) fail($sformatf("cal_fail %0d, expected %0d", cal_fail, expect_fail));

    // Code
    apb_read(ADDR_TABLE + 8'(4 * int'(band)), data);
    table_entry = int'(data[6:0]);
    if (overrides[4]) begin
      apb_read(ADDR_OVERRIDE, data);
      if (icp !== data[14:8]) fail($sformatf("icp %0d with the override at %0d", icp, data[14:8]));
    end else if (fallback_mode || expect_fail) begin
      code_expected = round_divide(table_entry * n_value, 16);
      if (code_expected > 127) code_expected = 127;
      if (int'(icp) != code_expected)
        fail($sformatf("table code %0d, expected %0d", icp, code_expected));
      $display("  band %0d, table code %0d", band, icp);
    end else begin
      apb_read(ADDR_CAL_TAPS, data);
      tap_a = int'(data[4:0]);
      tap_b = int'(data[12:8]);
      m     = int'(data[18:16]);
      apb_read(ADDR_CAL_READ_A, data);
      read_a = int'($signed(data[13:0]));
      apb_read(ADDR_CAL_READ_B, data);
      read_b = int'($signed(data[13:0]));
      difference = (tap_b > tap_a) ? read_b - read_a : read_a - read_b;
      y_a = ybar(band_found, tap_a);
      y_b = ybar(band_found, tap_b);

      k = (tap_b > tap_a) ? tap_a : tap_a - 1;
      if (m < 1 || m > 4 || abs_value(tap_b - tap_a) != m)
        fail($sformatf("taps %0d and %0d with m %0d", tap_a, tap_b, m));
      if (tap_b < tap_a && k + m <= 31)
        fail("readings taken below tap k although k + m is inside the window");
      if (ybar(band_found, k) > 0.15 || ybar(band_found, k + 1) < -0.15)
        fail($sformatf("taps %0d and %0d do not bracket N f_ref (%0.3f, %0.3f)", k, k + 1,
                       ybar(band_found, k), ybar(band_found, k + 1)));
      if (abs_value(y_b) > 0.6)
        fail($sformatf("reading B at %0.3f count", y_b));
      if (abs_value(y_b - y_a) < 0.25)
        fail($sformatf("readings %0.3f count apart", abs_value(y_b - y_a)));
      if (abs_value(read_a - 4096.0 * y_a) > 8.0 || abs_value(read_b - 4096.0 * y_b) > 8.0)
        fail($sformatf("readings %0d and %0d, model %0.1f and %0.1f", read_a, read_b,
                       4096.0 * y_a, 4096.0 * y_b));

      pre_expected = (abs_value(ybar(band_found, k)) <= abs_value(ybar(band_found, k + 1))) ? k : k + 1;
      if (int'(dut.sequencer.pre_tap) != pre_expected
          && abs_value(abs_value(ybar(band_found, k)) - abs_value(ybar(band_found, k + 1))) > 0.1)
        fail($sformatf("pre_tap %0d, nearest tap %0d", dut.sequencer.pre_tap, pre_expected));

      code_expected = round_divide(longint'(kcal) * n_value * m, difference);
      ideal_code    = kcal * n_value * m / (4096.0 * (tap_b > tap_a ? y_b - y_a : y_a - y_b));
      if (int'(icp) != code_expected)
        fail($sformatf("code %0d, expected round(%0d*%0d*%0d/%0d) = %0d", icp, kcal, n_value, m,
                       difference, code_expected));
      if (abs_value(icp - ideal_code) > 1.0 + 0.03 * ideal_code)
        fail($sformatf("code %0d, model %0.2f", icp, ideal_code));
      $display("  band %0d, taps %0d and %0d, m %0d, readings %0d and %0d (model %0.1f, %0.1f), code %0d (model %0.2f)",
               band_found, tap_a, tap_b, m, read_a, read_b, 4096.0 * y_a, 4096.0 * y_b, icp,
               ideal_code);
    end

    // Lock
    wait_state(LOCKED, settle_cycles + 40);
    if (entered[LOCKED] - entered[CLOSE] != settle_cycles + 16)
      fail($sformatf("locked %0d cycles after close with phase_big low after %0d",
                     entered[LOCKED] - entered[CLOSE], settle_cycles));
    @(negedge clk_ref);
    if (!locked) fail("locked low in the locked state");
    apb_read(ADDR_STATUS, data);
    if (data !== {12'd0, 4'd9, 3'd0, icp, band, cal_fail, 1'b1, 1'b1})
      fail($sformatf("STATUS %h", data));
    lock_cycles = entered[LOCKED] - entered[STARTUP];
    $display("  closed %0d and locked %0d cycles after start-up (%0.2f us)",
             entered[CLOSE] - entered[STARTUP], lock_cycles, lock_cycles * REF_PERIOD / 1.0e6);
  endtask

  task automatic set_ring(input real f0, input real ratio, input real ring_gain, input real centre,
                          input real growth);
    f_band0     = f0;
    band_ratio  = ratio;
    gain        = ring_gain;
    v_centre    = centre;
    gain_growth = growth;
  endtask

  task automatic start_case(input string name, input int n_setting);
    case_name = name;
    cases++;
    $display("%s", name);
    reset_dut();
    n_value = n_setting;
    apb_write(ADDR_N, n_setting);
  endtask

  // CASES
  logic [31:0] data;
  int first_wait;
  int second_wait;

  initial begin
    // Registers after reset
    case_name = "registers";
    cases++;
    $display("%s", case_name);
    reset_dut();
    expect_read(ADDR_CTRL, 32'd0, "CTRL after reset");
    expect_read(ADDR_N, 32'd20, "N after reset");
    expect_read(ADDR_STATUS, 32'd0, "STATUS after reset");
    expect_read(ADDR_KCAL, 32'd3076, "KCAL after reset");
    expect_read(ADDR_CAL_TAPS, 32'd0, "CAL_TAPS after reset");
    expect_read(ADDR_OVERRIDE, 32'd0, "OVERRIDE after reset");
    if (en || lpf_bypass || fdc_en || hold || pre || pfd_en || !div_rst || !fdc_rst || locked)
      fail("outputs not idle after reset");
    apb_write(ADDR_N, 32'd5);
    expect_read(ADDR_N, 32'd12, "N below the range");
    apb_write(ADDR_N, 32'd31);
    expect_read(ADDR_N, 32'd20, "N above the range");
    apb_write(ADDR_N, 32'd13);
    expect_read(ADDR_N, 32'd13, "N inside the range");
    apb_write(ADDR_CTRL, 32'h1e);
    expect_read(ADDR_CTRL, 32'h1a, "CTRL restart reads 0");
    apb_write(ADDR_CTRL, 32'h0);
    for (int entry = 0; entry < 8; entry++)
      expect_read(ADDR_TABLE + 8'(4 * entry), 32'(TABLE_RESET[7 * entry +: 7]),
                  $sformatf("ICP_TABLE%0d after reset", entry));
    apb_write(ADDR_TABLE + 8'd8, 32'h7f);
    expect_read(ADDR_TABLE + 8'd8, 32'h7f, "ICP_TABLE2");
    expect_read(ADDR_TABLE + 8'd12, 32'(TABLE_RESET[21 +: 7]), "ICP_TABLE3");
    apb_write(ADDR_OVERRIDE, 32'h0000_5a05);
    expect_read(ADDR_OVERRIDE, 32'h0000_5a05, "OVERRIDE");
    apb_write(ADDR_KCAL, 32'h0001_1234);
    expect_read(ADDR_KCAL, 32'h0000_1234, "KCAL");
    apb_write(ADDR_STATUS, 32'hffff_ffff);
    expect_read(ADDR_STATUS, 32'd0, "STATUS is read-only");
    #1000;
    @(negedge clk_ref);
    if (state_now != IDLE) fail("left idle without enable");

    // Nominal FDC mode, N = 20 at 1 GHz, about 0.28 count a tap
    start_case("fdc_n20", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    if (lock_cycles > 750) fail("lock sequence over 15 us");

    // Same with the ring's control input settling slowly after each tap change
    // (3.3 ns, 1 mV after a 0.2 V step in 17.5 ns)
    start_case("fdc_n20_vtune_settling", 20);
    vtune_tau = 3300.0;
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);

    // N = 12 at 600 MHz
    start_case("fdc_n12", 12);
    set_ring(480.0e6, 1.08, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);

    // Odd N
    start_case("fdc_n17", 17);
    set_ring(700.0e6, 1.08, 0.6, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);

    // Low ring gain, about 0.134 count a tap at N = 20: m of 2 or 3, since
    // the margin for the sums' errors rules out 4
    start_case("fdc_low_gain", 20);
    set_ring(800.0e6, 1.03, 0.24, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    apb_read(ADDR_CAL_TAPS, data);
    if (data[18:16] < 3'd2 || data[18:16] > 3'd3)
      fail($sformatf("m %0d at low gain, expected 2 or 3", data[18:16]));

    // High ring gain, about 0.59 count a tap at N = 20: m = 1
    start_case("fdc_high_gain", 20);
    set_ring(800.0e6, 1.15, 1.05, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    apb_read(ADDR_CAL_TAPS, data);
    if (data[18:16] != 3'd1) fail($sformatf("m %0d at high gain, expected 1", data[18:16]));

    // Target at tap 29 with k + m past 31
    start_case("fdc_top_taps", 20);
    set_ring(800.0e6, 1.25, 0.3, 0.45, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    apb_read(ADDR_CAL_TAPS, data);
    if (data[12:8] >= data[4:0]) fail("readings not taken at k + 1 and k + 1 - m");

    // N = 12, ring 3.9 counts fast at the first tap step
    start_case("fdc_overload_fast_n12", 12);
    set_ring(480.0e6, 1.4, 2.2, 0.6, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);

    // N = 12, band held where the ring is 3 counts slow at the first tap step
    start_case("fdc_overload_slow_n12", 12);
    set_ring(450.0e6, 1.4, 2.2, 0.9, 1.0);
    apb_write(ADDR_OVERRIDE, 32'd0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'b01000);

    // Both overloads again with a front end whose phase wraps
    start_case("fdc_overload_fast_wrap", 12);
    phase_wraps = 1'b1;
    set_ring(480.0e6, 1.4, 2.2, 0.6, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);

    start_case("fdc_overload_slow_wrap", 12);
    phase_wraps = 1'b1;
    set_ring(450.0e6, 1.4, 2.2, 0.9, 1.0);
    apb_write(ADDR_OVERRIDE, 32'd0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'b01000);

    // Target just above the searched band's window: one band move, then
    // calibration on the lower half of band 2 (target at tap 6.6)
    start_case("fdc_band_move", 20);
    set_ring(800.0e6, 1.2, 0.0128, 0.9, 6.25);
    run_sequence(1'b0, 1'b0, 3076, 1, 5'd0);
    expect_steps(" 16 24 28 30 31 8 4 6 7 6", " 21 21 21 21 37 21 21 21 37 37");

    // Target just below the window of the flat band 3, read nearer at V_mid:
    // one band move down, then calibration on the upper half of band 2 (target
    // at tap 26.5)
    start_case("fdc_band_move_down", 20);
    set_ring(605.1e6, 1.2, 19.53125, 0.9, 0.16);
    run_sequence(1'b0, 1'b0, 3076, -1, 5'd0);
    expect_steps(" 16 8 4 2 1 24 28 26 27 26", " 21 21 21 21 37 21 21 21 37 37");

    // Ring 15% slower once the band search ends: after the move up the target
    // lies above tap 16 of band 2, so the half pass ends with tap 16 slow and
    // calibration takes the table
    start_case("fail_half_window_low", 20);
    set_ring(800.0e6, 1.2, 0.0128, 0.9, 6.25);
    ring_drop = 0.15;
    run_sequence(1'b0, 1'b1, 3076, 1, 5'd0);
    expect_steps(" 16 24 28 30 31 8 12 14 15 16", " 21 21 21 21 37 21 21 21 37 37");
    if (entered[GAIN] - entered[TAP] != 258)
      fail($sformatf("failed tap search took %0d cycles, expected 258", entered[GAIN] - entered[TAP]));
    if (band !== 3'd2 || dut.sequencer.pre_tap !== 5'd31)
      fail($sformatf("band %0d and pre_tap %0d, expected 2 and 31", band, dut.sequencer.pre_tap));

    // Ring 15% faster once the band search ends: after the move down the
    // target lies below tap 16 of band 2, so the half pass ends with tap 16 fast
    start_case("fail_half_window_high", 20);
    set_ring(605.1e6, 1.2, 19.53125, 0.9, 0.16);
    ring_drop = -0.15;
    run_sequence(1'b0, 1'b1, 3076, -1, 5'd0);
    expect_steps(" 16 8 4 2 1 24 20 18 17 16", " 21 21 21 21 37 21 21 21 37 37");
    if (entered[GAIN] - entered[TAP] != 258)
      fail($sformatf("failed tap search took %0d cycles, expected 258", entered[GAIN] - entered[TAP]));
    if (band !== 3'd2 || dut.sequencer.pre_tap !== 5'd0)
      fail($sformatf("band %0d and pre_tap %0d, expected 2 and 0", band, dut.sequencer.pre_tap));

    // Fallback mode
    start_case("fallback_n20", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_TABLE + 8'd12, 32'd40);
    apb_write(ADDR_TABLE + 8'd16, 32'd45);
    run_sequence(1'b1, 1'b0, 3076, 0, 5'd0);

    // Fallback mode at N = 13 with the table code rounded up (38 * 13 / 16 = 30.9)
    start_case("fallback_n13", 13);
    set_ring(600.0e6, 1.08, 0.5, 0.9, 1.0);
    for (int entry = 0; entry < 8; entry++) apb_write(ADDR_TABLE + 8'(4 * entry), 32'd38);
    run_sequence(1'b1, 1'b0, 3076, 0, 5'd0);

    // Band above N f_ref nearer than the one below
    start_case("fdc_band_above", 20);
    set_ring(729.2e6, 1.2, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    if (band !== 3'd2) fail($sformatf("band %0d, expected 2 above N f_ref", band));

    // Codes of about 150, 10 and 520: calibration fails and takes the table
    start_case("fail_code_high", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_KCAL, 32'd8700);
    run_sequence(1'b0, 1'b1, 8700, 0, 5'd0);

    start_case("fail_code_low", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_KCAL, 32'd600);
    run_sequence(1'b0, 1'b1, 600, 0, 5'd0);

    start_case("fail_code_overflow", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_KCAL, 32'd30000);
    run_sequence(1'b0, 1'b1, 30000, 0, 5'd0);

    // Ring stops during reading A: the reading never completes
    start_case("fail_reading_lost", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_CTRL, 32'h01);
    wait_state(READ_A, 400);
    repeat (20) @(posedge clk_ref);
    ring_dead = 1'b1;
    wait_state(GAIN, 200);
    if (entered[GAIN] - entered[READ_A] != 136)
      fail($sformatf("gain step %0d cycles after reading A, expected 136", entered[GAIN] - entered[READ_A]));
    wait_state(CLOSE, 20);
    @(negedge clk_ref);
    if (!cal_fail) fail("reading lost but cal_fail low");

    // Band held where the target is below its window: no move is allowed
    start_case("fail_override_band", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_OVERRIDE, 32'd7);
    run_sequence(1'b0, 1'b1, 3076, 0, 5'b01000);
    if (band !== 3'd7) fail("band override not applied");

    // Target between two narrow bands: the tap search ends at an end twice
    start_case("fail_end_twice", 20);
    set_ring(800.0e6, 1.2, 0.08, 0.9, 1.0);
    run_sequence(1'b0, 1'b1, 3076, 1, 5'd0);
    expect_steps(" 16 24 28 30 31 8 4 2 1", " 21 21 21 21 37 21 21 21 37");
    if (entered[GAIN] - entered[TAP] != 221)
      fail($sformatf("failed tap search took %0d cycles, expected 221", entered[GAIN] - entered[TAP]));

    // Quantizer stuck at code 10, taken as 0: the FDC loop is open, so the
    // carries drift against the reference and reading A misses its time
    start_case("fail_garbled_y", 20);
    garbled_y = 1'b1;
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b1, 3076, 0, 5'd0);
    if (entered[GAIN] - entered[READ_A] != 136) fail("reading A with a garbled quantizer not refused");

    // Dead ring: no divider edges at all
    start_case("fail_no_carries", 20);
    ring_dead = 1'b1;
    apb_write(ADDR_CTRL, 32'h01);
    wait_state(CLOSE, 800);
    @(negedge clk_ref);
    if (!cal_fail) fail("no carries but cal_fail low");

    // icp override
    start_case("icp_override", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    apb_write(ADDR_OVERRIDE, 32'h0000_2100);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'b10000);
    apb_write(ADDR_CTRL, 32'h01);
    if (icp === 7'h21) fail("calibrated code not restored without the override");

    // Lock wait time-out: fallback with a band override and a loop that never settles
    start_case("lock_timeout", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    settle_cycles = 100000;
    apb_write(ADDR_OVERRIDE, 32'h0000_0003);
    apb_write(ADDR_CTRL, 32'h0b);
    wait_state(SETTLE, 100);
    first_wait = entered[SETTLE];
    wait_state(CLOSE, 150);
    wait_state(SETTLE, 10);
    second_wait = entered[SETTLE];
    if (second_wait - first_wait != 128 + 12)
      fail($sformatf("second lock wait began %0d cycles after the first, expected 128 in SETTLE and 12 in GAIN and CLOSE",
                     second_wait - first_wait));
    while (!lock_fail && cycle - second_wait < 200) begin
      @(posedge clk_ref);
      #1000;
    end
    if (cycle - second_wait != 128)
      fail($sformatf("lock_fail rose %0d cycles into the second lock wait, expected 128", cycle - second_wait));
    if (!lock_fail || state_now != SETTLE || locked || !cal_done || cal_fail || !pfd_en)
      fail($sformatf("after the second time-out: lock_fail %b, state %0d, locked %b, cal_done %b, cal_fail %b",
                     lock_fail, state_now, locked, cal_done, cal_fail));
    apb_read(ADDR_STATUS, data);
    if (data[13] !== 1'b1 || data[19:16] !== 4'd8) fail($sformatf("STATUS %h after the second time-out", data));
    settle_cycles = 0;
    wait_state(LOCKED, 40);
    if (!locked || !lock_fail) fail("a late lock must keep lock_fail until the next start-up");
    apb_write(ADDR_CTRL, 32'h0f);
    @(posedge clk_ref);
    #1000;
    if (lock_fail) fail("restart did not clear lock_fail");
    apb_write(ADDR_CTRL, 32'h00);

    // Loss of lock, recalibration, restart and disable
    start_case("loss_of_lock", 20);
    set_ring(800.0e6, 1.08, 0.5, 0.9, 1.0);
    run_sequence(1'b0, 1'b0, 3076, 0, 5'd0);
    repeat (20) @(posedge clk_ref);
    if (state_now != LOCKED) fail("lost lock without phase_big");
    @(posedge clk_ref);
    #1000 force_big = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1000;
    if (state_now != LOCKED) fail("lost lock after 3 cycles of phase_big");
    @(posedge clk_ref);
    #1000;
    if (state_now != BAND) fail($sformatf("state %0d after 4 cycles of phase_big", state_now));
    if (locked || cal_done || pfd_en || !hold || !pre || div_rst)
      fail("controls wrong after loss of lock");
    if (lpf_bypass !== 1'b1) fail("low-pass bypass not closed again for the band search after loss of lock");
    force_big = 1'b0;
    wait_state(LOCKED, 800);
    if (cal_fail || !cal_done) fail("recalibration after loss of lock failed");

    apb_write(ADDR_CTRL, 32'h05);
    @(posedge clk_ref);
    #1000;
    if (state_now != STARTUP || locked) fail("restart did not go back to start-up");
    if (lpf_bypass !== 1'b1) fail("low-pass bypass not closed again at the restart");
    wait_state(LOCKED, 800);

    apb_write(ADDR_CTRL, 32'h00);
    @(posedge clk_ref);
    #1000;
    if (state_now != IDLE || en || lpf_bypass || fdc_en || locked) fail("disable did not go idle");

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS, %0d cases", cases);
    $finish;
  end

endmodule
