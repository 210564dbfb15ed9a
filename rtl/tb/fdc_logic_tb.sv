// Self-checking testbench of fdc_logic around an event-level model of the FDC.
`timescale 1ps / 1fs

module fdc_logic_tb;

  localparam real REF_PERIOD  = 20000.0;
  localparam int  SAMPLES     = 128;
  localparam int  TOLERANCE   = 4;         // sinc2 quantisation bound, 1/4096 count
  localparam real FAST_RING   = 1.0e6 / 1300.0;
  localparam int  NHALF_MIN   = 6;
  localparam real MOD_ROOM    = 4000.0;    // 3 ns of path and the divider's 1 ns set-up
  localparam int  TIMING_RUNS = 200;

  logic              clk_div = 1'b0;
  logic              restart = 1'b0;
  logic        [4:0] n = 5'd20;
  logic        [1:0] fdc_y = 2'b01;
  logic        [4:0] modulus;
  logic signed [13:0] reading;
  logic              done;
  logic        [3:0] illegal_count;

  int  failures = 0;
  real last_rise = 0.0;
  real last_change = 0.0;
  int  seed = 17;
  logic [23:0] moduli_seen = '0;

  fdc_logic dut (.*);

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime / 1000.0, message);
  endtask

  // MODULUS EDGES
  // mod may move only at the late clock's rising edge or while the FDC is idle.
  always @(posedge clk_div) last_rise = $realtime;

  always @(modulus) begin
    last_change = $realtime;
    if (!restart && $realtime > 0.0 && $realtime != last_rise)
      fail($sformatf("modulus moved %0.1f ps after the late clock rose", $realtime - last_rise));
  end

  // BEHAVIOURAL FDC
  // Ring at f_ref*(N + ybar) counted by the divider, flip-flop set by the
  // reference and cleared by the carry, pump +N*I_unit on Q and -N*I_unit on
  // the carry, integrator in units of the quantizer step, three-level
  // quantizer with y = +1 for a fast ring.
  function automatic int quantize(input real level);
    if (level < -0.5) return 1;
    if (level > 0.5)  return -1;
    return 0;
  endfunction

  function automatic int weight(input int index);
    return (index <= 64) ? index : 128 - index;
  endfunction

  task automatic run_reading(input int n_value, input real ybar, input int garbled_sample,
                             input int extra_samples);
    real ring_period, origin, carry, next_carry, ref_edge, level, peak, check_time, fall_time;
    int  nhalf, y_model, y_used, y_last, latched, expected, sample;

    ring_period = REF_PERIOD / (n_value + ybar);
    nhalf       = n_value / 2;

    restart = 1'b1;
    n       = 5'(n_value);
    fdc_y   = 2'b01;
    #(REF_PERIOD);
    if (modulus !== 5'(n_value)) fail($sformatf("idle modulus %0d, expected %0d", modulus, n_value));
    if (done !== 1'b0)           fail("done set while idle");

    // Release so that the first carry comes half a reference period after a reference edge.
    origin  = REF_PERIOD * $ceil($realtime / REF_PERIOD);
    carry   = origin + REF_PERIOD / 2.0;
    #(carry - $realtime - 3.0 * ring_period);
    restart = 1'b0;

    level    = 0.0;
    peak     = 0.0;
    y_last   = 0;
    expected = 0;
    for (sample = 0; sample < SAMPLES + extra_samples; sample++) begin
      #(carry - $realtime);
      y_model = quantize(level);
      y_used  = (sample == garbled_sample) ? 0 : y_model;
      #(carry + 0.5 * ring_period - $realtime);
      if (sample == garbled_sample) fdc_y = 2'b10;
      else fdc_y = (y_model > 0) ? 2'b11 : (y_model < 0) ? 2'b00 : 2'b01;

      // Late clock two ring periods after the carry, latch at Q = 1
      #(carry + 2.0 * ring_period - $realtime);
      clk_div = 1'b1;
      if (sample < SAMPLES) expected += weight(sample) * y_used;
      check_time = carry + (nhalf + 3) * ring_period - 1000.0;
      fall_time  = carry + (nhalf + 2) * ring_period;
      if (fall_time < check_time) begin
        #(fall_time - $realtime);
        clk_div = 1'b0;
      end
      #(check_time - $realtime);
      if (modulus !== 5'(n_value + 2 * y_used - y_last))
        fail($sformatf("sample %0d: modulus %0d 1 ns before the latch, expected %0d",
                       sample, modulus, n_value + 2 * y_used - y_last));
      if (fall_time >= check_time) begin
        #(fall_time - $realtime);
        clk_div = 1'b0;
      end
      #(check_time + 1000.0 - $realtime);
      latched = int'(modulus);
      y_last  = y_used;

      next_carry = carry + latched * ring_period;
      ref_edge   = origin + REF_PERIOD * $ceil((carry - origin) / REF_PERIOD);
      if (ref_edge <= carry) ref_edge += REF_PERIOD;
      if (ref_edge > next_carry || ref_edge + REF_PERIOD <= next_carry)
        fail($sformatf("sample %0d: carry out of the reference period", sample));
      level = level + n_value * (next_carry - ref_edge) / REF_PERIOD
                    - n_value * nhalf * ring_period / REF_PERIOD;
      if ($abs(level) > peak) peak = $abs(level);
      carry = next_carry;

      if (sample == SAMPLES - 2 && done !== 1'b0) fail("done before the last sample");
    end

    #(1000.0);
    if (done !== 1'b1) fail("done not set after 128 samples");
    if (reading !== 14'(expected))
      fail($sformatf("reading %0d, expected window sum %0d", reading, expected));
    if ($abs(reading - 4096.0 * ybar) > TOLERANCE)
      fail($sformatf("N %0d ybar %0.4f: reading %0d, expected %0.1f", n_value, ybar, reading,
                     4096.0 * ybar));
    $display("N %0d ybar %7.4f: reading %6d (%0.1f), integrator peak %0.2f steps, illegal %0d",
             n_value, ybar, reading, 4096.0 * ybar, peak, illegal_count);
  endtask

  // MODULUS TIMING AT THE FASTEST RING
  // A divider that steps as the transistor one does: Q is loaded with mod at
  // Q = 1 and counts down, the carry rises at Q = nhalf + 3 and falls at
  // Q = 3, and the late clock is the carry through two flip-flops on the ring
  // clock. y is random and decided half a ring period after each carry. mod
  // must be still for 4 ns before each latch, and the count started by
  // carry n must use y[n].
  task automatic run_timing(input int n_value);
    int   q, q_next, carries, y_now, y_before, latched, expected;
    logic carry, carry_next, late_first, decide;

    restart = 1'b1;
    n       = 5'(n_value);
    fdc_y   = 2'b01;
    clk_div = 1'b0;
    #(REF_PERIOD);
    restart = 1'b0;
    #(REF_PERIOD / 2.0);

    q          = 0;
    carry      = 1'b0;
    late_first = 1'b0;
    decide     = 1'b0;
    carries    = 0;
    y_now      = 0;
    y_before   = 0;
    for (int edge_index = 0; edge_index < TIMING_RUNS * 24; edge_index++) begin
      #(FAST_RING / 2.0);
      if (decide) begin
        fdc_y  = (y_now > 0) ? 2'b11 : (y_now < 0) ? 2'b00 : 2'b01;
        decide = 1'b0;
      end
      #(FAST_RING / 2.0);

      if (q == 1) begin
        if ($realtime - last_change < MOD_ROOM)
          fail($sformatf("N %0d carry %0d: mod moved %0.1f ps before the latch", n_value, carries - 1,
                         $realtime - last_change));
        latched  = int'(modulus);
        expected = n_value + 2 * y_now - y_before;
        if (latched != expected)
          fail($sformatf("N %0d carry %0d: latched %0d, expected %0d from y[n] = %0d", n_value,
                         carries - 1, latched, expected, y_now));
        if (latched < NHALF_MIN + 3 || latched > 23) begin
          fail($sformatf("N %0d: modulus %0d out of the divider's range", n_value, latched));
          latched = NHALF_MIN + 3;
        end
        moduli_seen[latched] = 1'b1;
        q_next = latched;
      end else if (q == 0) begin
        q_next = NHALF_MIN + 3;
      end else begin
        q_next = q - 1;
      end

      clk_div    = late_first;
      late_first = carry;
      carry_next = (q_next == NHALF_MIN + 3) ? 1'b1 : (q_next == 3) ? 1'b0 : carry;
      if (carry_next && !carry) begin
        y_before = y_now;
        y_now    = int'($unsigned($random(seed)) % 3) - 1;
        decide   = 1'b1;
        carries++;
      end
      q     = q_next;
      carry = carry_next;
      if (carries > TIMING_RUNS) break;
    end
    if (carries <= TIMING_RUNS) fail($sformatf("N %0d: only %0d carries", n_value, carries));
  endtask

  // CASES
  initial begin
    run_reading(20, 0.3, -1, 0);
    if (illegal_count !== 4'd0) fail("illegal code counted with none sent");
    run_reading(20, -0.45, -1, 8);
    run_reading(12, 0.59, -1, 0);
    run_reading(16, 0.0123, -1, 0);
    run_reading(19, -0.71, -1, 0);

    // Garbled code 10: taken as 0 and counted
    run_reading(20, 0.3, 40, 0);
    if (illegal_count !== 4'd1) fail($sformatf("illegal count %0d after one code 10", illegal_count));

    // Moduli 9 to 23 at the smallest nhalf
    run_timing(12);
    run_timing(16);
    run_timing(20);
    if (moduli_seen[23:9] !== '1) fail($sformatf("moduli latched %b, 9 to 23 expected", moduli_seen[23:9]));
    $display("modulus timing: moduli %b latched at 1.3 GHz, nhalf %0d", moduli_seen[23:9], NHALF_MIN);

    restart = 1'b1;
    #(1000.0);
    if (modulus !== n || done !== 1'b0 || reading !== '0 || illegal_count !== '0)
      fail("restart did not clear the logic");

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end

endmodule
