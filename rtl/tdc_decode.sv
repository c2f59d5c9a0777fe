// Thermometer decode of the TDC into a signed phase error.
module tdc_decode (
    input  logic [15:0]       code,
    output logic [4:0]        count,
    output logic signed [3:0] error,
    output logic              saturated
);

  // Counting ones rather than finding the first zero makes a bubble cost
  // at most one LSB.
  always_comb begin
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(code[i]);
  end

  assign saturated = (count == 5'd0) || (count == 5'd16);
  assign error     = (count == 5'd16) ? 4'sd7 : 4'(count - 5'd8);

endmodule
