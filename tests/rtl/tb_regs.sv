`timescale 1ns/1ps
module tb_regs;
  `include "bench.svh"
  `include "top.svh"
  `include "apb.svh"

  localparam logic [3:0] CTRL = 0, DIVIDE = 1, GAIN = 2, COEF = 3, LOCKCFG = 4;
  localparam logic [3:0] MANUAL_DCO = 5, MANUAL_TRIM = 6, STATUS = 7;
  localparam logic [3:0] READBACK0 = 8, READBACK1 = 9, READBACK2 = 10;

  task automatic write_read(input logic [3:0] address, input logic [15:0] data,
                            input logic [15:0] expected, input string what);
    logic [15:0] back;
    apb_write(address, data);
    apb_read(address, back);
    check(back == expected, $sformatf("%s: wrote %04h, read %04h (expected %04h)",
                                      what, data, back, expected));
  endtask

  initial begin
    logic [15:0] data;

    #40 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // DEFAULTS
    apb_read(DIVIDE, data);
    check(data == 12, "DIVIDE defaults to 12");
    apb_read(COEF, data);
    check(data == {8'd15, 8'd22}, "COEF defaults to alpha 22, beta 15");
    apb_read(LOCKCFG, data);
    check(data == {3'd5, 4'd8, 6'd32, 3'd2}, "LOCKCFG defaults to window 2, lock 32, loss 8, time-out 600");
    apb_read(GAIN, data);
    check(data == {7'd64, 1'b1, 8'd84}, "GAIN defaults to K 84, calibration on, coarse step 128");
    apb_read(MANUAL_TRIM, data);
    check(data == 16'd128, "MANUAL_TRIM defaults to the neutral trim 128");
    apb_read(READBACK1, data);
    check(data[7:0] == 8'd128, "READBACK1 shows trim 128 after reset");

    // READ AND WRITE
    write_read(CTRL, 16'h0016, 16'h0016, "CTRL mode, chop_en");
    write_read(CTRL, 16'h0008, 16'h0000, "CTRL restart reads back 0");
    write_read(DIVIDE, 16'd10, 16'd10, "DIVIDE 10");
    write_read(DIVIDE, 16'd3, 16'd8, "DIVIDE below range holds at 8");
    write_read(DIVIDE, 16'd15, 16'd12, "DIVIDE above range holds at 12");
    check(m == 12, "m output follows DIVIDE");
    write_read(GAIN, 16'h01A5, 16'h01A5, "GAIN K and calibration enable");
    write_read(COEF, 16'h2040, 16'h2040, "COEF");
    write_read(LOCKCFG, 16'h1FFF, 16'h1FFF, "LOCKCFG all ones");
    write_read(LOCKCFG, {3'd5, 4'd8, 6'd32, 3'd2}, {3'd5, 4'd8, 6'd32, 3'd2}, "LOCKCFG defaults");
    write_read(COEF, {8'd15, 8'd22}, {8'd15, 8'd22}, "COEF defaults");
    write_read(MANUAL_TRIM, 16'hA5C3, 16'h00C3, "MANUAL_TRIM keeps bits 7:0 only");

    // K OF ZERO
    apb_write(GAIN, 16'h0000);
    apb_read(STATUS, data);
    check(data[9], "K=0 sets k_zero");
    repeat (30) @(posedge clk);
    check(dut.kp == 22 << 16, $sformatf("K=0 divides as 1/256 (kp %0d)", dut.kp));
    apb_write(GAIN, 16'd84);
    apb_read(STATUS, data);
    check(!data[9], "K=84 clears k_zero");

    // MANUAL SHADOW IN BYPASS
    apb_write(MANUAL_DCO, {3'd0, 8'd200, 5'd3});
    apb_write(MANUAL_TRIM, 16'd10);
    apb_write(CTRL, 16'h0005);     // enable, bypass
    @(posedge clk);
    #1;
    check(coarse == 3 && fine == 200 && trim == 10, "bypass drives the applied manual codes");
    apb_write(MANUAL_DCO, {3'd6, 8'd17, 5'd29});
    repeat (5) @(posedge clk);
    #1;
    check(coarse == 3 && fine == 200 && trim == 10, "a MANUAL_DCO write alone changes no code");
    apb_read(MANUAL_DCO, data);
    check(data == {3'd6, 8'd17, 5'd29}, "MANUAL_DCO shadow reads back with its fraction");
    apb_write(MANUAL_TRIM, 16'd199);
    #1;
    check(coarse == 29 && fine == 17 && trim == 199, "MANUAL_TRIM applies shadow and trim together");
    apb_read(READBACK0, data);
    check(data == {3'd0, 8'd17, 5'd29}, "READBACK0 shows coarse and fine");
    apb_read(READBACK1, data);
    check(data == {3'd0, 5'd8, 8'd199}, "READBACK1 shows trim and TDC count");
    apb_read(MANUAL_TRIM, data);
    check(data == 16'd199, "MANUAL_TRIM reads back all 8 bits");

    // START AT TRACK
    apb_write(CTRL, 16'h0000);
    apb_write(GAIN, 16'd60);
    apb_write(MANUAL_DCO, {3'd0, 8'd141, 5'd21});
    apb_write(MANUAL_TRIM, 16'd240);
    repeat (30) @(posedge clk);
    apb_write(CTRL, 16'h0021);
    @(posedge clk);
    #1;
    check(dut.state == 3, $sformatf("start_at_track enters TRACK (state %0d)", dut.state));
    check(dut.filter.integ == {8'd141, 16'd0}, "integrator starts at the preset fine code");
    check(coarse == 21 && fine == 141 && trim == 240, "preset codes applied in TRACK");
    check(dut.kp == (22 << 16) / 60 && dut.ki == (15 << 11) / 60, "kp and ki scaled by the preset K");
    apb_read(READBACK2, data);
    check(data == 60, "READBACK2 shows the K in use");
    apb_read(STATUS, data);
    check(data[3:0] == 3 && !data[4], "STATUS reads TRACK without lock");

    // HOLD
    tdc_q = thermometer(12);
    repeat (3) @(posedge clk);
    apb_write(CTRL, 16'h0023);     // hold
    @(posedge clk);
    #1;
    data = {8'd0, fine};
    tdc_q = thermometer(15);
    repeat (20) @(posedge clk);
    #1;
    check(fine == data[7:0] && dut.state == 3, "hold freezes the fine code and the state");
    apb_write(CTRL, 16'h0021);
    repeat (2) @(posedge clk);
    #1;
    check(fine > data[7:0], "leaving hold resumes tracking");

    // STICKY LOST
    tdc_q = thermometer(8);
    repeat (40) @(posedge clk);
    #1;
    check(lock && dut.state == 6, "lock after 32 samples in the window");
    tdc_q = thermometer(16);
    repeat (9) @(posedge clk);
    #1;
    check(!lock && dut.state == 6, "lock drops on saturation, tracking goes on in LOCK");
    tdc_q = thermometer(8);
    apb_read(STATUS, data);
    check(data[5], "lost is set");
    apb_write(STATUS, 16'h0000);
    apb_read(STATUS, data);
    check(data[5], "writing 0 leaves lost set");
    apb_write(STATUS, 16'h0020);
    apb_read(STATUS, data);
    check(!data[5], "writing 1 clears lost");

    // RESTART AND DISABLE
    apb_write(CTRL, 16'h0029);
    #1;
    check(dut.state == 0, "restart returns to RESET");
    @(posedge clk);
    #1;
    check(dut.state == 3, "restart with start_at_track re-enters TRACK");
    apb_write(CTRL, 16'h0020);
    @(posedge clk);
    #1;
    check(dut.state == 0 && coarse == 16 && fine == 128 && trim == 128, "disable returns to RESET codes");
    apb_write(CTRL, 16'h0001);
    repeat (20) @(posedge clk);
    #1;
    check(dut.state == 0, "enable without start_at_track holds RESET for the bias");
    repeat (50) @(posedge clk);
    #1;
    check(dut.state == 1 && coarse == 0, "then the band search starts from coarse 0");

    finish_bench("tb_regs");
  end
endmodule
