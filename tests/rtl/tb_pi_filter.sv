`timescale 1ns/1ps
module tb_pi_filter;
  `include "bench.svh"

  logic              clk = 0, rst_n = 0, start = 0, load = 0, run = 0;
  logic [7:0]        alpha = 8'd22, beta = 8'd15, k = 8'd84, start_code = 8'd100;
  logic [2:0]        start_fraction = 3'd0;
  logic [23:0]       kp, ki, integ;
  logic signed [29:0] y;
  logic signed [8:0] offset = 0;
  logic signed [9:0] jump = 0;
  logic [7:0]        k_used;
  logic              busy;
  logic signed [3:0] error = 0;

  gain_scale scale (.clk, .rst_n, .start, .alpha, .beta, .k, .kp, .ki, .k_used, .busy);
  pi_filter filter (.clk, .rst_n, .load, .start_code, .start_fraction, .run, .error, .kp, .ki, .offset, .jump, .integ, .y);

  always #10 clk = ~clk;

  task automatic divide(input logic [7:0] new_k);
    @(negedge clk);
    k     = new_k;
    start = 1;
    @(negedge clk);
    start = 0;
    while (busy) @(negedge clk);
  endtask

  initial begin
    bit ok;
    logic [23:0] expected;

    #25 rst_n = 1;

    // COEFFICIENTS
    divide(8'd84);
    check(kp == (22 << 16) / 84 && ki == (15 << 11) / 84 && k_used == 84,
          $sformatf("K=84/256: kp=%0d ki=%0d", kp, ki));
    divide(8'd26);
    check(kp == (22 << 16) / 26 && ki == (15 << 11) / 26,
          $sformatf("K=26/256: kp=%0d ki=%0d", kp, ki));
    divide(8'd0);
    check(kp == 22 << 16 && ki == 15 << 11 && k_used == 0, "K=0 divides as 1/256");
    divide(8'd84);

    // EVERY ERROR
    // The Booth digits must give exactly e times the gain for all 16 errors
    ok = 1;
    for (int e = -8; e <= 7; e++) begin
      error = 4'(e);
      #1;
      if (longint'(y) != longint'(integ) + e * longint'(kp)) begin
        $display("  e=%0d: y=%0d, expected %0d", e, y, longint'(integ) + e * longint'(kp));
        ok = 0;
      end
    end
    check(ok, "y = integ + e kp for every error -8 to 7");

    // RAMP FOR A CONSTANT ERROR
    // The increment is registered first, so the integrator takes e from the
    // second cycle on.
    @(negedge clk);
    load = 1;
    @(negedge clk);
    load  = 0;
    error = 4'sd3;
    run   = 1;
    ok    = 1;
    for (int n = 0; n < 100; n++) begin
      #1;
      expected = 24'((100 << 16) + (n == 0 ? 0 : n - 1) * 3 * ki + 3 * kp);
      if (y != 30'(expected)) ok = 0;
      @(negedge clk);
    end
    check(ok, "e=+3 ramps y by 3 ki a cycle above 3 kp, one cycle late");
    check(y[23:16] > 100, $sformatf("e>0 raises the fine code (%0d)", y[23:16]));

    error = -4'sd2;
    #1;
    check(y == 30'((100 << 16) + 99 * 3 * ki - 2 * kp), "proportional step to e=-2");
    @(negedge clk);
    check(y == 30'((100 << 16) + 100 * 3 * ki - 2 * kp), "the last e=+3 still integrates");
    @(negedge clk);
    check(y == 30'((100 << 16) + 100 * 3 * ki - 2 * ki - 2 * kp), "e<0 lowers the integrator");

    // SATURATION WITHOUT WRAP
    error = 4'sd7;
    ok = 1;
    for (int n = 0; n < 5000; n++) begin
      @(negedge clk);
      if (filter.integ < (100 << 16)) ok = 0;
    end
    check(ok && filter.integ == 24'hFF_FFFF && longint'(y) == 64'h00FF_FFFF + 7 * longint'(kp),
          "integrator holds at 255 + fraction, and y is not clamped");
    error = -4'sd8;
    repeat (8000) @(negedge clk);
    check(filter.integ == 0 && longint'(y) == -8 * longint'(kp), "integrator holds at 0");
    error = 4'sd0;
    @(negedge clk);
    @(negedge clk);
    check(filter.integ == 0, "no wrap below 0");

    // FREEZE
    // A sample pending when the integrator stops is dropped
    @(negedge clk);
    load = 1;
    @(negedge clk);
    load  = 0;
    error = 4'sd5;
    @(negedge clk);
    run = 0;
    repeat (3) @(negedge clk);
    check(integ == 24'(100 << 16), "a pending sample is dropped when the integrator stops");
    run = 1;

    // OFFSET AND JUMP
    error = 0;
    @(negedge clk);
    load = 1;
    @(negedge clk);
    load   = 0;
    run    = 0;
    offset = -9'sd3;
    #1;
    check(y == 24'(97 << 16) && integ == 24'(100 << 16), "offset moves the output only");
    @(negedge clk);
    check(integ == 24'(100 << 16), "and leaves the integrator alone");
    offset = 0;
    jump   = -10'sd40;
    #1;
    check(y == 24'(60 << 16), "a jump reaches the output in its own sample");
    @(negedge clk);
    jump = 0;
    #1;
    check(integ == 24'(60 << 16) && y == 24'(60 << 16), "and stays in the integrator");
    jump = 10'sd300;
    @(negedge clk);
    jump = 0;
    check(integ == 24'hFF_FFFF, "a jump past the top clamps");

    // PRESET FRACTION
    start_fraction = 3'd5;
    @(negedge clk);
    load = 1;
    @(negedge clk);
    load = 0;
    #1;
    check(integ == {8'd100, 3'd5, 13'd0} && y == integ, "the preset fraction lands in the integrator");
    start_fraction = 3'd0;

    finish_bench("tb_pi_filter");
  end
endmodule
