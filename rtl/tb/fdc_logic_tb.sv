// Self-checking testbench of fdc_logic around an event-level model of the FDC.
`timescale 1ps / 1fs

module fdc_logic_tb;

  localparam real REF_PERIOD = 20000.0;
  localparam real SETTLE     = 2000.0;   // modulus settles this long after the carry falls
  localparam int  SAMPLES    = 128;
  localparam int  TOLERANCE  = 4;        // sinc2 quantisation bound, 1/4096 count

  logic              clk_div = 1'b0;
  logic              restart = 1'b0;
  logic        [4:0] n = 5'd20;
  logic        [1:0] fdc_y = 2'b01;
  logic        [4:0] modulus;
  logic signed [13:0] reading;
  logic              done;
  logic        [3:0] illegal_count;

  int  failures = 0;
  real last_fall = 0.0;

  fdc_logic dut (.*);

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime / 1000.0, message);
  endtask

  // MODULUS TIMING
  // The divider latches mod at its terminal count, so mod may move only just
  // after the carry's falling edge or while the FDC is held idle.
  always @(negedge clk_div) last_fall = $realtime;

  always @(modulus) begin
    if (!restart && $realtime > 0.0 && ($realtime - last_fall) > SETTLE)
      fail($sformatf("modulus moved %0.1f ps after the carry fell", $realtime - last_fall));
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
    real ring_period, origin, carry, next_carry, ref_edge, level, peak;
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
      clk_div = 1'b1;
      y_model = quantize(level);
      y_used  = (sample == garbled_sample) ? 0 : y_model;
      #(0.5 * ring_period);
      if (sample == garbled_sample) fdc_y = 2'b10;
      else fdc_y = (y_model > 0) ? 2'b11 : (y_model < 0) ? 2'b00 : 2'b01;

      #(carry + nhalf * ring_period - $realtime);
      clk_div = 1'b0;
      if (sample < SAMPLES) expected += weight(sample) * y_used;

      // Divider latch, three ring periods after the falling edge
      #(3.0 * ring_period - 1000.0);
      if (modulus !== 5'(n_value + 2 * y_used - y_last))
        fail($sformatf("sample %0d: modulus %0d 1 ns before the latch, expected %0d",
                       sample, modulus, n_value + 2 * y_used - y_last));
      #(1000.0);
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

    restart = 1'b1;
    #(1000.0);
    if (modulus !== n || done !== 1'b0 || reading !== '0 || illegal_count !== '0)
      fail("restart did not clear the logic");

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end

endmodule
