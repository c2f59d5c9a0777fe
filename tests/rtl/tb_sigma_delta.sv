`timescale 1ns/1ps
module tb_sigma_delta;
  `include "bench.svh"

  logic        clk = 0, rst_n = 0, clear = 0, run = 0;
  logic signed [29:0] y = '0;
  logic [7:0]  code;

  sigma_delta dut (.clk, .rst_n, .clear, .run, .y, .code);

  always #10 clk = ~clk;

  // Returns the sum of the codes over the cycles and whether the code changed.
  task automatic average(input logic signed [29:0] value, input int cycles,
                         output longint total, output bit changed);
    logic [7:0] first;
    @(negedge clk);
    clear = 1;
    y     = value;
    @(negedge clk);
    clear = 0;
    run   = 1;
    total = 0;
    first = code;
    changed = 0;
    for (int n = 0; n < cycles; n++) begin
      total += code;
      if (code != first) changed = 1;
      @(negedge clk);
    end
    run = 0;
  endtask

  initial begin
    static logic [23:0] inputs [6] = '{24'h40_4000, 24'h80_0001, 24'h12_1234, 24'h00_FFFF,
                                24'hC8_E000, 24'h01_0010};
    longint total;
    bit changed;

    #25 rst_n = 1;

    // FRACTIONS
    foreach (inputs[i]) begin
      longint target;
      target = longint'(inputs[i]) * 4096;   // 16 fractional bits
      average(inputs[i], 4096, total, changed);
      // The mean must sit within 1/4096 of the input, so the total within one code.
      check((total * 65536 - target) <= 65536 && (target - total * 65536) <= 65536,
            $sformatf("mean of %06h over 4096 cycles (total %0d)", inputs[i], total));
    end

    // INTEGER INPUT
    average(24'h57_0000, 4096, total, changed);
    check(!changed && total == 87 * 4096, "integer input 87 gives a constant code");

    // TOP OF RANGE
    average(24'hFF_8000, 256, total, changed);
    check(!changed && total == 255 * 256, "255.5 clamps to a constant 255");

    // SUMS OUTSIDE THE RANGE
    average(-30'sd65536, 256, total, changed);
    check(!changed && total == 0, "a sum of -1.0 clamps to a constant 0");
    average(30'sh100_8000, 256, total, changed);
    check(!changed && total == 255 * 256, "a sum of 256.5 clamps to a constant 255");

    finish_bench("tb_sigma_delta");
  end
endmodule
