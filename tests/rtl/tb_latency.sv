`timescale 1ns/1ps
module tb_latency;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  // A TDC decision at reference edge k (clk's falling edge) must reach the
  // fine code at the second rising edge after it, 1.5 cycles later, and its
  // integral must reach the integrator one cycle after that.
  initial begin
    logic [7:0]  fine_before;
    logic [23:0] integ_before;
    longint      sum;

    #1;
    rst_n = 1'b0;
    #40 rst_n = 1'b1;
    apb_write(4'd2, 16'd84);
    apb_write(4'd5, {3'd0, 8'd128, 5'd16});
    apb_write(4'd6, 16'd128);
    tdc_q = thermometer(8);
    apb_write(4'd0, 16'h0021);
    repeat (40) @(posedge clk);
    #1;
    check((dut.state == 3 || dut.state == 6) && fine == 128 && dut.filter.integ == {8'd128, 16'd0},
          "tracking at fine 128 with zero error");
    fine_before  = fine;
    integ_before = dut.filter.integ;

    // SAMPLE k: e = +4
    @(negedge clk);
    tdc_q = thermometer(12);
    @(posedge clk);
    #1;
    check(fine == fine_before && dut.tdc_code == thermometer(12), "k + 0.5: code registered, fine unchanged");

    // SAMPLE k + 1: e = 0
    @(negedge clk);
    tdc_q = thermometer(8);
    @(posedge clk);
    #1;
    sum = longint'(integ_before) + 4 * longint'(dut.kp);
    check(fine == 8'(sum >> 16) && fine != fine_before,
          $sformatf("k + 1.5: fine %0d from integ + 4 kp (%0d expected)", fine, sum >> 16));
    check(dut.filter.integ == integ_before, "k + 1.5: integrator unchanged");

    @(posedge clk);
    #1;
    check(dut.filter.integ == integ_before + 4 * dut.ki,
          $sformatf("k + 2.5: integrator moved by 4 ki (%0d)", dut.filter.integ - integ_before));
    check(fine == fine_before, "k + 2.5: proportional step gone");

    finish_bench("tb_latency");
  end
endmodule
