`timescale 1ns/1ps

module tb_sar;

  localparam real PERIOD = 1000.0;
  localparam real DONE_LIMIT = 20000.0;
  localparam int  TRIALS = 10;
  localparam int  NOISY_RUNS = 200;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       dec = 1'b0;
  logic [7:0] code;
  logic       half;
  logic       slow;
  logic       ckc;
  logic       done;
  logic       limit;

  sar dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endtask

  // chain model, in code steps
  real    offset = 0.0;
  real    coarse_sigma = 0.0;
  real    fine_sigma = 0.0;
  int     flip_decision = -1;
  integer seed = 7411;

  int         decisions = 0;
  logic [7:0] applied [TRIALS];
  logic       trial_slow [TRIALS];
  logic       trial_half [TRIALS];
  realtime    fired [TRIALS];

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // the NOR latch holds each decision until the next ckc
  always @(posedge ckc) begin
    real level;
    level = offset - code + (half ? 0.5 : 0.0) + gaussian() * (slow ? fine_sigma : coarse_sigma);
    if (decisions == flip_decision)
      level = -level;
    if (decisions < TRIALS) begin
      applied[decisions]    = code;
      trial_slow[decisions] = slow;
      trial_half[decisions] = half;
      fired[decisions]      = $realtime;
    end
    if (clk !== 1'b0)
      fail("ckc rose outside the low phase of clk");
    decisions++;
    dec <= #20 (level > 0.0);
  end

  always @(negedge ckc)
    if (clk !== 1'b1 && rst_n)
      fail("ckc fell outside the rising edge of clk");

  realtime done_rose;

  always @(posedge done) done_rose = $realtime;

  // hold activity monitors
  int gclk_edges = 0;
  int ckc_pulses = 0;
  int code_changes = 0;

  always @(posedge dut.gclk) gclk_edges++;
  always @(posedge ckc) ckc_pulses++;
  always @(code or half or slow or done or limit) code_changes++;

  function automatic int ideal_code(input real value);
    int result;
    result = $rtoi($floor(value + 0.5));
    if (result < 0)   result = 0;
    if (result > 255) result = 255;
    return result;
  endfunction

  task automatic check_reset_state(input string where);
    if (code !== 8'b1000_0000 || half !== 1'b0 || slow !== 1'b0 ||
        ckc !== 1'b0 || done !== 1'b0 || limit !== 1'b0)
      fail($sformatf("%s: outputs not at reset values (code %b half %b slow %b ckc %b done %b limit %b)",
                     where, code, half, slow, ckc, done, limit));
  endtask

  // one calibration from a reset pulse, released at a given clk phase, with an
  // optional second reset pulse that restarts the search part way through
  task automatic calibrate(input real value, input real coarse, input real fine,
                           input int flip, input real phase, input real interrupt,
                           output realtime took);
    realtime released;

    offset        = value;
    coarse_sigma  = coarse;
    fine_sigma    = fine;
    flip_decision = flip;

    #(PERIOD * 0.3);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset pulse");
    #(PERIOD * 2.0);
    check_reset_state("reset held");

    @(posedge clk);
    #(phase);
    decisions = 0;
    rst_n = 1'b1;

    if (interrupt > 0.0) begin
      #(interrupt);
      rst_n = 1'b0;
      #1;
      check_reset_state("restart pulse");
      #(PERIOD * 0.7);
      check_reset_state("restart held");
      decisions = 0;
      rst_n = 1'b1;
    end
    released = $realtime;

    for (int step = 0; step < 30000 && !done; step++)
      #1;
    took = done_rose - released;

    if (!done)
      fail($sformatf("offset %0.2f: done never rose", value));
    else if (took >= DONE_LIMIT)
      fail($sformatf("offset %0.2f: done after %0.1f ns", value, took));

    if (decisions != TRIALS)
      fail($sformatf("offset %0.2f: %0d comparator decisions, expected %0d", value, decisions, TRIALS));
    else begin
      for (int i = 1; i < TRIALS; i++)
        if (fired[i] - fired[i - 1] - (i < 5 ? PERIOD : 2.0 * PERIOD) > 1.0 ||
            fired[i] - fired[i - 1] - (i < 5 ? PERIOD : 2.0 * PERIOD) < -1.0)
          fail($sformatf("offset %0.2f: trial %0d fired %0.1f ns after the previous one",
                         value, i, fired[i] - fired[i - 1]));
      for (int i = 0; i < TRIALS; i++)
        if (trial_half[i] !== 1'b1 || trial_slow[i] !== (i >= 5))
          fail($sformatf("offset %0.2f: trial %0d had half %b slow %b", value, i,
                         trial_half[i], trial_slow[i]));
    end

    // hold
    gclk_edges   = 0;
    ckc_pulses   = 0;
    code_changes = 0;
    #(PERIOD * 5.3);
    if (gclk_edges != 0 || ckc_pulses != 0 || code_changes != 0)
      fail($sformatf("offset %0.2f: activity in hold (gclk %0d, ckc %0d, outputs %0d)",
                     value, gclk_edges, ckc_pulses, code_changes));
    if (half !== 1'b0 || slow !== 1'b0 || ckc !== 1'b0)
      fail($sformatf("offset %0.2f: half %b slow %b ckc %b in hold", value, half, slow, ckc));
    if (limit !== (code == 8'h00 || code == 8'hff))
      fail($sformatf("offset %0.2f: limit %b with code %0d", value, limit, code));
  endtask

  task automatic expect_exact(input real value, input int flip, input real interrupt,
                              input int expected);
    realtime took;
    calibrate(value, 0.0, 0.0, flip, 317.0, interrupt, took);
    if (code !== expected[7:0])
      fail($sformatf("offset %0.2f flip %0d: held %0d, expected %0d", value, flip, code, expected));
  endtask

  real     exact_offsets [] = '{3.2, 0.3, 17.6, 63.4, 64.6, 99.7, 127.4, 127.6, 128.3,
                                  191.2, 200.2, 254.3, 254.6, 1.2, 254.8};
  real     end_offsets [] = '{-5.0, -0.4, 0.2, 255.4, 300.0};
  realtime took;
  realtime slowest = 0.0;
  real     value;
  real     phase;
  int      expected;
  int      missed = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // rst_n leaves X at power-up, which the asynchronous reset sees as an edge
    #1 rst_n = 1'b0;

    // search without noise
    foreach (exact_offsets[i])
      expect_exact(exact_offsets[i], -1, 0.0, ideal_code(exact_offsets[i]));

    // both ends of the range
    foreach (end_offsets[i]) begin
      expect_exact(end_offsets[i], -1, 0.0, ideal_code(end_offsets[i]));
      if (limit !== 1'b1)
        fail($sformatf("offset %0.2f: limit low at code %0d", end_offsets[i], code));
    end

    // a coarse decision flipped each way, corrected by the redundant trials
    expect_exact(95.8, 2, 0.0, 96);
    if (applied[8] !== 8'd96 || applied[9] !== 8'd95)
      fail($sformatf("low flip: redundant trials applied %0d and %0d", applied[8], applied[9]));
    expect_exact(95.3, 2, 0.0, 95);
    if (applied[8] !== 8'd97 || applied[9] !== 8'd96)
      fail($sformatf("high flip: redundant trials applied %0d and %0d", applied[8], applied[9]));

    // a flipped redundant trial at either end must not leave the range
    expect_exact(254.8, 8, 0.0, 255);
    if (applied[8] !== 8'd255 || applied[9] !== 8'd255)
      fail($sformatf("top end: redundant trials applied %0d and %0d", applied[8], applied[9]));
    expect_exact(0.2, 9, 0.0, 0);
    if (applied[8] !== 8'd1 || applied[9] !== 8'd0)
      fail($sformatf("bottom end: redundant trials applied %0d and %0d", applied[8], applied[9]));

    // restart in the middle of a search and from hold
    expect_exact(42.3, -1, 8400.0, 42);
    expect_exact(213.7, -1, 0.0, 214);

    // decision noise of 0.75 step in coarse trials and 0.3 step in fine trials
    for (int run = 0; run < NOISY_RUNS; run++) begin
      value = $dist_uniform(seed, -3000, 258000) / 1000.0;
      phase = $dist_uniform(seed, 1, 999);
      calibrate(value, 0.75, 0.3, -1, phase, 0.0, took);
      expected = ideal_code(value);
      if (took > slowest)
        slowest = took;
      if (code != expected)
        missed++;
      if (code > expected + 1 || code + 1 < expected)
        fail($sformatf("noisy offset %0.3f: held %0d, ideal %0d", value, code, expected));
    end

    $display("noisy runs: %0d of %0d held one step off, slowest done %0.1f ns",
             missed, NOISY_RUNS, slowest);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
