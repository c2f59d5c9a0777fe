// Proportional-integral filter of the fine code in 8.16 fixed point.
module pi_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,            // start the integrator at start_code
    input  logic [7:0]         start_code,
    input  logic [2:0]         start_fraction,  // eighths of a fine code
    input  logic               run,             // integrate this sample, and apply the last one
    input  logic signed [3:0]  error,
    input  logic [23:0]        kp,              // fine codes per TDC LSB, 16 fractional bits
    input  logic [23:0]        ki,
    input  logic signed [8:0]  offset,          // whole fine codes added to the output only
    input  logic signed [9:0]  jump,            // whole fine codes added to the integrator, from this sample on
    output logic [23:0]        integ,
    output logic signed [29:0] y                // not clamped; the modulator clamps its code
);

  localparam logic signed [29:0] FULL = 30'h00FF_FFFF;

  // RADIX-4 BOOTH DIGITS
  // The 4-bit error selects 0, 1 or 2 times the gain in two digits, so no
  // multiplier sits in the path from the TDC register. A negative digit is
  // the inverted copy here and its +1 is added with the other operands.
  function automatic logic signed [29:0] chosen(input logic [23:0] gain, input logic [2:0] digit);
    logic signed [29:0] single, copy;
    single = signed'({6'b0, gain});
    case (digit)
      3'b001, 3'b010, 3'b101, 3'b110: copy = single;
      3'b011, 3'b100:                 copy = single <<< 1;
      default:                        copy = 30'sd0;
    endcase
    return negative(digit) ? ~copy : copy;
  endfunction

  function automatic logic negative(input logic [2:0] digit);
    return digit[2] && !(digit[1] && digit[0]);
  endfunction

  logic [2:0]         low_digit, high_digit;
  logic signed [29:0] proportional, increment, increment_held, integ_next;

  assign low_digit    = {error[1:0], 1'b0};
  assign high_digit   = error[3:1];
  assign proportional = chosen(kp, low_digit) + 30'(negative(low_digit))
                        + (chosen(kp, high_digit) <<< 2) + (30'(negative(high_digit)) <<< 2);
  assign increment    = chosen(ki, low_digit) + 30'(negative(low_digit))
                        + (chosen(ki, high_digit) <<< 2) + (30'(negative(high_digit)) <<< 2);

  // The jump reaches the output in the same sample, so a coarse step and its
  // compensating fine jump land on the DCO together.
  assign y          = signed'({6'b0, integ}) + proportional + (30'(offset) <<< 16) + (30'(jump) <<< 16);
  assign integ_next = signed'({6'b0, integ}) + (run ? increment_held : 30'sd0) + (30'(jump) <<< 16);

  // INTEGRATOR
  // The integral term is registered first and reaches the integrator one
  // cycle after the proportional term reaches the output, to keep it off the
  // path from the TDC register. A sample pending at a hold or a freeze is dropped.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    increment_held <= '0;
    else if (run)  increment_held <= increment;
    else           increment_held <= '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  integ <= {8'd128, 16'd0};
    else if (load)               integ <= {start_code, start_fraction, 13'd0};
    else if (integ_next < 0)     integ <= '0;
    else if (integ_next > FULL)  integ <= FULL[23:0];
    else                         integ <= integ_next[23:0];

endmodule
