`timescale 1ns/1ps
module tb_unwrap;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  // The code is registered on the next rising edge, and its error is checked
  // after that edge, as the following edge will take it.
  task automatic sample(input int ones, input int expected, input string what);
    @(negedge clk);
    tdc_q = thermometer(ones);
    @(posedge clk);
    #1;
    check(dut.error == expected, $sformatf("%s: count %0d, difference %0d, e=%0d (expected %0d)",
                                           what, ones, dut.difference, dut.error, expected));
  endtask

  initial begin
    bit steady;

    #40 rst_n = 1'b1;
    apb_write(4'd0, 16'h0021);
    repeat (10) @(posedge clk);

    // STEADY FEEDBACK
    steady = 1;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (dut.difference != 0) steady = 0;
    end
    check(steady, "difference constant at 0 over 100 cycles of regular feedback");
    // The loop keeps tracking here: a hold would clear the accumulated difference.

    sample(0, -8, "no slip");
    sample(8, 0, "no slip");
    sample(16, 7, "no slip");

    // JUMP BETWEEN THE ENDS
    // count 0 right after count 16 is a late edge past half a period until
    // the cycle difference can show it, three samples later
    sample(0, 7, "jump from 16 to 0 keeps the late sign");
    sample(0, 7, "second sample after the jump");
    sample(0, 7, "third sample after the jump");
    sample(0, -8, "no slip seen by then, so the raw sign returns");
    sample(16, -8, "jump from 0 to 16 keeps the early sign");
    sample(5, -3, "an unsaturated sample ends the hold");
    sample(16, 7, "saturated after the window reads raw");

    // FEEDBACK BEHIND
    fb_skip = 1;
    repeat (5) @(posedge clk);
    check(dut.difference == -1, $sformatf("a dropped feedback edge reads -1 (%0d)", dut.difference));
    sample(0, 7, "feedback behind, saturated low");
    sample(16, 7, "feedback behind, saturated high");
    sample(5, -3, "feedback behind, inside the window");

    // FEEDBACK AHEAD
    fb_extra = 2;
    repeat (6) @(posedge clk);
    check(dut.difference == 1, $sformatf("two extra feedback edges read +1 (%0d)", dut.difference));
    sample(16, -8, "feedback ahead, saturated high");
    sample(0, -8, "feedback ahead, saturated low");
    sample(11, 3, "feedback ahead, inside the window");

    // MANY SLIPS
    fb_skip = 40;
    repeat (50) @(posedge clk);
    check(dut.difference == -1, $sformatf("40 dropped edges read -1, the limit (%0d)", dut.difference));
    sample(0, 7, "after 40 slips, saturated low");
    fb_extra = 1;
    repeat (6) @(posedge clk);
    check(dut.difference == 0, $sformatf("one slip back returns the difference to zero (%0d)", dut.difference));

    finish_bench("tb_unwrap");
  end
endmodule
