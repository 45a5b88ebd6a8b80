`timescale 1ns/1ps

module tb_sar_reset;

  localparam int OUTPUTS = 13;

  // one instance whose clock never moves from low, one from high, one clocked
  logic clk_low;
  logic clk_high;
  logic clk_run = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n;
  logic rst_run_n;
  logic dec;
  logic dec_run;

  logic [OUTPUTS-1:0] out_low;
  logic [OUTPUTS-1:0] out_high;
  logic [OUTPUTS-1:0] out_run;

  sar dut_low (
    .clk(clk_low), .rst_n(rst_n), .dec(dec),
    .code(out_low[7:0]), .half(out_low[8]), .slow(out_low[9]),
    .ckc(out_low[10]), .done(out_low[11]), .limit(out_low[12])
  );

  sar dut_high (
    .clk(clk_high), .rst_n(rst_n), .dec(dec),
    .code(out_high[7:0]), .half(out_high[8]), .slow(out_high[9]),
    .ckc(out_high[10]), .done(out_high[11]), .limit(out_high[12])
  );

  sar dut_run (
    .clk(clk_run), .rst_n(rst_run_n), .dec(dec_run),
    .code(out_run[7:0]), .half(out_run[8]), .slow(out_run[9]),
    .ckc(out_run[10]), .done(out_run[11]), .limit(out_run[12])
  );

  always #500 if (clock_on) clk_run = ~clk_run;

  // the comparator output is unknown until its first decision
  always @(posedge out_run[10])
    dec_run <= #20 (out_run[7:0] < 8'd77);

  int unknown_outputs = 0;
  int checks = 0;
  logic checking = 1'b0;

  function automatic int unknown_bits(input logic [OUTPUTS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(value[i]))
        count++;
    return count;
  endfunction

  task automatic check(input string where, input logic [OUTPUTS-1:0] value);
    int bad;
    bad = unknown_bits(value);
    checks++;
    if (bad != 0)
      $display("unknown at %0t in %s: %b", $time, where, value);
    unknown_outputs += bad;
  endtask

  // check points every 50 ns and just after every clock edge
  always #50 if (checking) begin
    check("clk held low", out_low);
    check("clk held high", out_high);
    check("clk running", out_run);
  end

  always @(clk_run) if (checking) #1 check("clk edge", out_run);

  task automatic stop_clock(input logic level);
    do @(clk_run); while (clk_run !== level);
    clock_on = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up with every input unknown
    #1;
    clk_low   = 1'b0;
    clk_high  = 1'b1;
    rst_n     = 1'b0;
    rst_run_n = 1'b0;
    #1 checking = 1'b1;

    // reset held with the clock running, then a calibration
    #10300;
    rst_run_n = 1'b1;
    for (int step = 0; step < 25000 && out_run[11] !== 1'b1; step++)
      #1;
    // a run that never calibrates has not exercised the outputs after release
    if (out_run[11] !== 1'b1) begin
      $display("no calibration after reset release");
      unknown_outputs++;
    end
    #3000;

    // reset in hold with the clock stopped low, then high
    stop_clock(1'b0);
    #200 rst_run_n = 1'b0;
    #3000 clock_on = 1'b1;
    stop_clock(1'b1);
    #3000 clock_on = 1'b1;

    // reset in the middle of a search with the clock stopped high
    #2000 rst_run_n = 1'b1;
    #8300 stop_clock(1'b1);
    #100 rst_run_n = 1'b0;
    #3000;

    $display("%0d checks on %0d outputs of three instances", checks, OUTPUTS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
