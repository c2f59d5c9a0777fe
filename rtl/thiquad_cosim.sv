`timescale 1ps/1ps
// Wrapper of thiquad_ctrl for ngspice d_cosim with Icarus.
module thiquad_cosim (
    input  logic [19:0] din,    // {rst_n, clk, fb, qdec, tdc_q[15:0]}
    output logic [27:0] dout    // {en, coarse, fine, trim, chop, m, lock}
);

  logic        rst_n, ref_clk, fb, qdec;
  logic [15:0] tdc_q;

  assign {rst_n, ref_clk, fb, qdec, tdc_q} = din;

  // BOOT CLOCK
  // The presets must be written before the reference runs. While boot is
  // set, the wrapper clocks thiquad_ctrl from its own 200 ps clock, as the
  // chip's bus would write the registers before the reference is enabled.
  // After the CTRL write the boot clock stops low, and clk is handed to the
  // reference for good once that is low too, so the handover makes no edge.
  logic boot         = 1'b1;
  logic boot_running = 1'b0;
  logic boot_clk     = 1'b0;
  logic clk;

  assign clk = boot ? boot_clk : ref_clk;

  initial begin
    wait (rst_n === 1'b1);
    #100;
    boot_running = 1'b1;
    while (boot_running) begin
      boot_clk = 1'b1;
      #100;
      boot_clk = 1'b0;
      #100;
    end
  end

  // CONTROL LOGIC
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready, pslverr;
  logic        en, chop, lock;
  logic [4:0]  coarse;
  logic [7:0]  fine;
  logic [7:0]  trim;
  logic [3:0]  m;

  thiquad_ctrl dut (
      .clk, .rst_n, .fb, .qdec, .tdc_q,
      .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
      .en, .coarse, .fine, .trim, .chop, .m, .lock
  );

  // PRESETS
  integer preset_coarse = 16, preset_fine = 128, preset_trim = 128, preset_m = 12;
  integer preset_k = 84, preset_alpha = 22, preset_beta = 15, preset_fraction = 0;

  // OUTPUTS
  // Until the reference takes over the clock, the outputs show the preset
  // register state that the chip's bus would have written before the run, so
  // a deck whose operating point holds the preset codes sees them from the
  // first input event. d_cosim reports only changes, and starts every output
  // at zero, so the outputs also start at zero until reset is released.
  logic started = 1'b0;
  logic [27:0] preset_word;

  always @(posedge rst_n) started = 1'b1;

  assign preset_word = {1'b1, 5'(preset_coarse), 8'(preset_fine), 8'(preset_trim), 1'b0,
                        4'(preset_m), 1'b0};
  assign dout = !started ? '0 : boot ? preset_word : {en, coarse, fine, trim, chop, m, lock};

  task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge boot_clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge boot_clk);
    penable = 1'b1;
    @(negedge boot_clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic note_missing(input string name, input integer found, input integer fallback);
    if (!found) $display("thiquad_cosim: warning: +%s= not given, using %0d", name, fallback);
  endtask

  initial begin
    note_missing("coarse", $value$plusargs("coarse=%d", preset_coarse), preset_coarse);
    note_missing("fine",   $value$plusargs("fine=%d",   preset_fine),   preset_fine);
    note_missing("trim",   $value$plusargs("trim=%d",   preset_trim),   preset_trim);
    note_missing("m",      $value$plusargs("m=%d",      preset_m),      preset_m);
    note_missing("k",      $value$plusargs("k=%d",      preset_k),      preset_k);
    void'($value$plusargs("fraction=%d", preset_fraction));
    void'($value$plusargs("alpha=%d", preset_alpha));
    void'($value$plusargs("beta=%d",  preset_beta));
    $display("boot coarse=%0d fine=%0d trim=%0d m=%0d k=%0d alpha=%0d beta=%0d",
             preset_coarse, preset_fine, preset_trim, preset_m, preset_k,
             preset_alpha, preset_beta);

    wait (boot_running);
    apb_write(4'd2, {7'd64, 1'b0, 8'(preset_k)});
    apb_write(4'd3, {8'(preset_beta), 8'(preset_alpha)});
    apb_write(4'd4, {3'd5, 4'd8, 6'd32, 3'd2});
    apb_write(4'd5, {3'(preset_fraction), 8'(preset_fine), 5'(preset_coarse)});
    apb_write(4'd6, 16'(8'(preset_trim)));
    apb_write(4'd1, 16'(4'(preset_m)));
    while (dut.scale.busy) @(negedge boot_clk);
    apb_write(4'd0, 16'b10_0001);

    // Clock on until TRACK is entered with the presets, then stop, so the
    // first reference edge is the first that the loop acts on. The state is
    // read a picosecond after each edge, once it has updated, so the clock
    // stops on the edge that enters TRACK: one more boot edge would advance
    // the detector's baseline fill, which must count reference cycles only, or
    // the feedback edges seen before the reference reach the cycle difference
    // as a slip.
    do begin
      @(posedge boot_clk);
      #1;
    end while (dut.state != 4'd3);
    boot_running = 1'b0;
    wait (ref_clk === 1'b0);
    boot = 1'b0;
    $display("boot done t_ps=%0t", $time);
  end

  // CYCLE LOG
  // Each line is printed on the falling edge of clk for the rising edge
  // before it, when every value has settled. In ngspice's batch log the
  // progress report and a carriage return can precede a line, so parsers
  // must search for "cycle=" rather than expect it at the start of a line.
  integer cycle = -1;
  time    edge_time = 0;

  // The first update after the boot acts on the sample that the pipeline
  // registered on the edge that entered TRACK, when the TDC had had no start
  // edge yet. Its error is printed once, read before that first edge updates
  // anything, so that the model's runs can start from the same pipeline.
  always @(posedge clk)
    if (!boot) begin
      if (cycle < 0) $display("pipeline sample=%0d", dut.loop_error);
      cycle     = cycle + 1;
      edge_time = $time;
    end

  always @(negedge clk)
    if (!boot && cycle >= 0)
      $display("cycle=%0d t_ps=%0t count=%0d e=%0d fine=%0d coarse=%0d lock=%0d state=%0d diff=%0d",
               cycle, edge_time, dut.count, dut.error, fine, coarse, lock, dut.state, dut.difference);

endmodule
