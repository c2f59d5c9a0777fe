`timescale 1ns/1ps
module tb_lock_detect;
  `include "bench.svh"

  logic              clk = 0, rst_n = 0, clear = 0, run = 1, allow = 1;
  logic signed [3:0] error = -4'sd8;
  logic              saturated = 1, slipped = 0;
  logic              lock, qualify, loss, good;
  logic [5:0]        good_run;
  int                losses = 0;

  lock_detect dut (
      .clk, .rst_n, .clear, .run, .allow, .error, .saturated, .slipped,
      .window(3'd2), .lock_count(6'd32), .loss_count(4'd8),
      .good, .good_run, .lock, .qualify, .loss
  );

  always #10 clk = ~clk;

  always @(posedge clk) if (loss) losses++;

  task automatic good_until_lock(output int taken);
    taken = 0;
    while (!lock && taken < 100) begin
      @(negedge clk);
      error     = (taken % 5) - 2;
      saturated = 0;
      taken++;
      @(posedge clk);
      #1;
    end
  endtask

  task automatic saturated_until_loss(output int taken);
    taken = 0;
    while (lock && taken < 100) begin
      @(negedge clk);
      error     = (taken % 2) ? 4'sd7 : -4'sd8;
      saturated = 1;
      taken++;
      @(posedge clk);
      #1;
    end
  endtask

  initial begin
    int taken;

    #25 rst_n = 1;

    // QUALIFY
    good_until_lock(taken);
    check(lock && taken == 32, $sformatf("lock after %0d good samples (32)", taken));

    // LOSS
    saturated_until_loss(taken);
    check(!lock && taken == 8 && losses == 1, $sformatf("loss after %0d saturated samples (8)", taken));

    // REQUALIFY
    good_until_lock(taken);
    check(lock && taken == 32, $sformatf("requalified after %0d good samples", taken));

    // BROKEN RUNS
    saturated_until_loss(taken);
    @(negedge clk);
    error = 0;
    saturated = 0;
    repeat (20) @(negedge clk);
    error = 4'sd3;
    @(negedge clk);
    error = 0;
    repeat (31) @(negedge clk);
    check(!lock, "an error of 3 restarts the count");
    @(negedge clk);
    #1;
    check(lock, "32 good samples after the break lock");

    repeat (7) begin
      @(negedge clk);
      saturated = 1;
      error = 4'sd7;
    end
    @(negedge clk);
    saturated = 0;
    error = 0;
    repeat (5) @(negedge clk);
    check(lock, "7 saturated samples keep lock");

    @(negedge clk);
    clear = 1;
    @(negedge clk);
    clear = 0;
    check(!lock, "clear drops lock");

    // LOCK NOT ALLOWED
    allow = 0;
    repeat (40) @(negedge clk);
    check(!lock && good_run == 40, $sformatf("good samples counted but no lock while not allowed (%0d)", good_run));
    allow = 1;
    @(negedge clk);
    #1;
    check(lock, "lock on the first good sample once allowed");

    // MISSING FEEDBACK
    // A TDC without stop edges holds its last code, here a centred one
    slipped = 1;
    repeat (7) @(negedge clk);
    check(lock, "7 slipped samples keep lock");
    @(negedge clk);
    #1;
    check(!lock, "8 slipped samples with a centred code drop lock");
    repeat (40) @(negedge clk);
    check(!lock && good_run == 0, "no lock while the feedback slips");
    slipped = 0;

    finish_bench("tb_lock_detect");
  end
endmodule
