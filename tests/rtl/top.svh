// REFERENCE AND FEEDBACK
// clk is the inverted reference. fb rises 0.25 ns after each reference
// rising edge, half a cycle before clk rises. fb_skip drops feedback edges
// and fb_extra adds one edge each between two regular ones.
logic clk = 1'b1, rst_n, fb = 1'b0, qdec = 1'b0;
logic [15:0] tdc_q = 16'h00FF;
int fb_skip = 0, fb_extra = 0;

// rst_n starts unknown and falls at 1 ns, as it would at power-up.
initial #1 rst_n = 1'b0;

always #10 clk = ~clk;

always begin
  @(negedge clk);
  #0.25;
  if (fb_skip > 0) fb_skip--;
  else begin
    fb = 1'b1;
    #4 fb = 1'b0;
    if (fb_extra > 0) begin
      fb_extra--;
      #2 fb = 1'b1;
      #2 fb = 1'b0;
    end
  end
end

// DEVICE UNDER TEST
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [3:0]  paddr = '0;
logic [15:0] pwdata = '0;
logic [15:0] prdata;
logic        pready, pslverr, en, chop, lock;
logic [4:0]  coarse;
logic [7:0]  fine;
logic [7:0]  trim;
logic [3:0]  m;

thiquad_ctrl dut (
    .clk, .rst_n, .fb, .qdec, .tdc_q,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .en, .coarse, .fine, .trim, .chop, .m, .lock
);

function automatic logic [15:0] thermometer(input int ones);
  return 16'((32'd1 << ones) - 1);
endfunction
