`timescale 1ns/1ps
module tb_closed_loop;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  // PLANT
  // The feedback lateness in TDC LSB moves by K (fine - f0) a reference
  // cycle, sampled at each feedback edge.
  real gain = 0.33, centre = 137.4, lateness = 0.0;
  bit  plant_on = 0;

  always @(posedge fb)
    if (plant_on && dut.state != 0) begin
      int ones;
      lateness = lateness - gain * (real'(fine) - centre);
      ones = $floor(lateness) + 8;
      tdc_q = thermometer(ones < 0 ? 0 : ones > 16 ? 16 : ones);
    end

  task automatic run_loop(input real k_true, input logic [7:0] k_code);
    int lock_cycle, worst, cycle;
    rst_n = 1'b0;
    plant_on = 0;
    tdc_q = 16'h00FF;
    #40 rst_n = 1'b1;
    gain = k_true;
    lateness = 6.7;
    apb_write(4'd2, 16'(k_code));
    apb_write(4'd5, {3'd0, 8'd137, 5'd16});
    apb_write(4'd6, 16'd128);
    repeat (30) @(posedge clk);
    tdc_q = thermometer(14);
    apb_write(4'd0, 16'h0021);
    @(negedge clk);
    plant_on = 1;

    lock_cycle = -1;
    worst = 0;
    for (cycle = 0; cycle < 400; cycle++) begin
      @(posedge clk);
      #1;
      if (lock_cycle < 0 && lock) lock_cycle = cycle;
      if (lock_cycle >= 0) begin
        int magnitude;
        magnitude = dut.error < 0 ? -dut.error : dut.error;
        if (magnitude > worst) worst = magnitude;
        if (!lock) worst = 99;
      end
    end
    check(lock_cycle >= 0 && lock_cycle <= 60,
          $sformatf("K=%.2f: lock at cycle %0d (within 60)", k_true, lock_cycle));
    check(worst <= 2, $sformatf("K=%.2f: |e| <= 2 and lock held after lock (worst %0d)", k_true, worst));
  endtask

  initial begin
    #1;
    run_loop(0.33, 8'd84);
    run_loop(0.10, 8'd26);
    run_loop(0.62, 8'd159);
    finish_bench("tb_closed_loop");
  end
endmodule
