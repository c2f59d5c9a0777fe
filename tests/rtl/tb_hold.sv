`timescale 1ns/1ps
module tb_hold;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  // A hold during which the feedback gains cycles must leave no accumulated
  // difference behind, so the loop corrects at most half a reference cycle.
  initial begin
    #1;
    rst_n = 1'b0;
    #40 rst_n = 1'b1;
    apb_write(4'd2, 16'd84);
    apb_write(4'd5, {3'd0, 8'd128, 5'd16});
    apb_write(4'd6, 16'd128);
    tdc_q = thermometer(8);
    apb_write(4'd0, 16'h0021);
    repeat (10) @(posedge clk);
    check(dut.state == 3 && dut.detector.difference == 0, "tracking with no slip before the hold");

    // HOLD WITH DRIFT
    apb_write(4'd0, 16'h0023);
    fb_extra = 5;
    repeat (20) @(posedge clk);
    check(dut.state == 3 && fb_extra == 0, "five extra feedback edges during the hold");
    apb_write(4'd0, 16'h0021);
    repeat (5) @(posedge clk);
    #1;
    check(dut.detector.difference == 0,
          $sformatf("difference after leaving hold is zero (%0d)", dut.detector.difference));

    // SAME DRIFT WITHOUT HOLD
    tdc_q = thermometer(16);
    fb_extra = 5;
    repeat (20) @(posedge clk);
    #1;
    check(dut.detector.difference == 1,
          $sformatf("the same drift while tracking reads one cycle ahead, the limit (%0d)",
                    dut.detector.difference));
    check(dut.error == -8, "and signs the saturated sample as feedback ahead");
    finish_bench("tb_hold");
  end
endmodule
