`timescale 1ns/1ps
module tb_trim_search;
  `include "bench.svh"

  logic       clk = 0, rst_n = 0, advance = 1, start = 0, restart_bit = 0, chop_en = 1;
  logic       qdec;
  logic [7:0] trim;
  logic       chop, busy, done, fail;

  trim_search dut (.clk, .rst_n, .advance, .start, .restart_bit, .chop_en, .qdec,
                   .trim, .chop, .busy, .done, .fail);

  always #10 clk = ~clk;

  // COMPARATOR
  // Nulls are given in half codes, one for each chop state. A stuck comparator
  // holds its raw output, which the sequencer reads through chop.
  int  null_half [2];
  bit  stuck = 0, stuck_level = 0;

  always_comb
    if (stuck) qdec = stuck_level ^ chop;
    else       qdec = 2 * int'(trim) < null_half[chop];

  task automatic search(input int null0_half, input int null1_half, input bit with_chop,
                        output logic [7:0] code, output bit failed, output int cycles,
                        output bit first_neutral);
    null_half[0] = null0_half;
    null_half[1] = null1_half;
    chop_en = with_chop;
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
    first_neutral = (trim == 8'd128) && !chop;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    code = trim;
    failed = fail;
  endtask

  task automatic expect_result(input string what, input int null0_half, input int null1_half,
                               input bit with_chop, input logic [7:0] code_expected,
                               input bit fail_expected);
    logic [7:0] code;
    bit failed, first_neutral;
    int cycles;
    search(null0_half, null1_half, with_chop, code, failed, cycles, first_neutral);
    check(code == code_expected && failed == fail_expected,
          $sformatf("%s: trim %0d fail %0d (expected %0d, %0d)", what, code, failed,
                    code_expected, fail_expected));
    check(cycles == (with_chop ? 256 : 128) + 1 && first_neutral,
          $sformatf("%s: first trial 128, done after %0d cycles", what, cycles));
  endtask

  initial begin
    logic [7:0] code;
    bit failed, first_neutral;
    int cycles;

    #25 rst_n = 1;
    @(negedge clk);
    check(trim == 8'd128 && !busy && !fail, "reset holds trim 128, idle");

    // INSIDE THE RANGE
    expect_result("nulls 100.5 and 111.5 give their mean", 201, 223, 1, 8'd106, 0);
    expect_result("nulls 100.5 and 110.5 give their mean", 201, 221, 1, 8'd105, 0);
    expect_result("nulls 111.5 and 100.5 give their mean", 223, 201, 1, 8'd106, 0);
    expect_result("one search from 77.5", 155, 0, 0, 8'd77, 0);

    // ONE SEARCH CLIPS: THE MEAN IS KEPT
    expect_result("chop 0 clips at 255, chop 1 ends at 248", 600, 497, 1, 8'd252, 1);
    expect_result("chop 1 clips at 255, chop 0 ends at 248", 497, 600, 1, 8'd252, 1);
    expect_result("chop 0 clips at 0, chop 1 ends at 7", -10, 15, 1, 8'd4, 1);
    expect_result("chop 1 clips at 0, chop 0 ends at 7", 15, -10, 1, 8'd4, 1);

    // BOTH CLIP AT ONE END
    expect_result("both beyond 255", 517, 521, 1, 8'd255, 1);
    expect_result("both below 0", -3, -7, 1, 8'd0, 1);
    expect_result("one search beyond 255", 520, 0, 0, 8'd255, 1);
    expect_result("one search below 0", -4, 0, 0, 8'd0, 1);

    // OPPOSITE ENDS
    expect_result("chop 0 at 255, chop 1 at 0", 600, -10, 1, 8'd128, 1);
    expect_result("chop 0 at 0, chop 1 at 255", -10, 600, 1, 8'd128, 1);
    stuck = 1;
    stuck_level = 1;
    expect_result("comparator stuck high", 0, 0, 1, 8'd128, 1);
    stuck_level = 0;
    expect_result("comparator stuck low", 0, 0, 1, 8'd128, 1);
    expect_result("comparator stuck low, one search", 0, 0, 0, 8'd0, 1);
    stuck = 0;

    // A NEW SEARCH CLEARS THE FLAG
    expect_result("a search inside the range after a failure", 301, 311, 1, 8'd153, 0);

    // HOLD
    null_half = '{301, 311};
    chop_en = 1;
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
    repeat (40) @(negedge clk);
    advance = 0;
    code = trim;
    repeat (50) @(negedge clk);
    check(trim == code && busy && !done, "advance low freezes the search");
    advance = 1;
    cycles = 0;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    check(trim == 8'd153 && !fail && cycles == 256 - 40,
          $sformatf("the search goes on after the pause: trim %0d after %0d cycles", trim, cycles));

    finish_bench("tb_trim_search");
  end
endmodule
