// Loop gain K and coarse step measured around the locked point.
module gain_measure (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              advance,
    input  logic              start,
    input  logic              resume,          // restart from settling, after a hold
    input  logic              calibrate,       // measure K; otherwise only the coarse step
    input  logic [4:0]        count,           // TDC count, 0 to 16
    input  logic              good,
    input  logic signed [3:0] slip,
    input  logic [23:0]       integ,
    input  logic [4:0]        coarse,
    input  logic [7:0]        step_preset,     // coarse step in fine codes
    output logic              gear,            // acquisition gains on the nearest-edge error;
                                               // otherwise integrator held, proportional path off
    output logic signed [8:0] offset,
    output logic signed [9:0] jump,            // one cycle
    output logic signed [1:0] coarse_move,     // one cycle
    output logic              busy,
    output logic              done,
    output logic              k_valid,         // one cycle
    output logic [7:0]        k_value,         // K x 256
    output logic              step_valid,      // one cycle
    output logic [7:0]        step_value
);

  localparam int          SETTLE_GOOD  = 16;
  localparam int          SETTLE_MIN   = 64;      // gear cycles before the ramps, for the integrator
  localparam int          SETTLE_QUIET = 32;      // cycles without a slip in a settled probe
  localparam int          SETTLE_LIMIT = 511;
  localparam int          LEG_LIMIT    = 255;
  localparam int          PROBE_LIMIT  = 400;
  localparam logic [4:0]  LOW_COUNT    = 5'd3;    // thresholds 10 LSB apart
  localparam logic [4:0]  HIGH_COUNT   = 5'd13;
  localparam logic [4:0]  ZERO_COUNT   = 5'd8;
  localparam int          STEP_D       = 1;       // fine offset of each ramp
  // K x 256 = 256 (HIGH - LOW) (1/n_up + 1/n_down) / (2 D)
  localparam logic [10:0] K_SCALE      = 11'(128 * (HIGH_COUNT - LOW_COUNT) / STEP_D);

  typedef enum logic [3:0] {
    IDLE, SETTLE, DOWN_FIRST, UP, DOWN, RETURN, DIVIDE, PROBE_OUT, PROBE_BACK
  } phase_t;

  phase_t      phase;
  logic [8:0]  ticks;
  logic [4:0]  good_run;
  logic [5:0]  quiet;
  logic        settled;
  logic [7:0]  mark, n_up, n_down;
  logic        marked, direction_up, retried;
  logic [8:0]  integ_start;                      // integrator in half codes
  logic signed [9:0] moved;
  logic        divide_start, divide_done;
  logic [7:0]  quotient;
  logic [8:0]  n_sum;
  logic        up_fits, down_fits;
  logic        clock_enable, clock;

  // CLOCK GATE
  // On in GAIN, at a start or a resume, and in the cycle after a one-cycle output, which
  // clears it. The divider has its own gate.
  assign clock_enable = start || (resume && busy) || advance || done || k_valid || step_valid
                        || divide_start || jump != 0 || coarse_move != 0;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  assign n_sum = {1'b0, n_up} + {1'b0, n_down};

  // Inside the TDC window for SETTLE_GOOD samples and without a slip for SETTLE_QUIET cycles
  assign settled = good && good_run >= 5'(SETTLE_GOOD - 1) && slip == 0 && quiet >= 6'(SETTLE_QUIET - 1);

  // The probe lands the fine code a coarse step away, and needs 16 codes of room there
  assign up_fits   = coarse != 5'd31 && {1'b0, integ[23:16]} >= {1'b0, step_preset} + 9'd16;
  assign down_fits = coarse != 5'd0 && {1'b0, integ[23:16]} + {1'b0, step_preset} <= 9'd239;

  ratio_divide divide (
      .clk, .rst_n,
      .start      (divide_start),
      .numerator  (20'(n_sum * K_SCALE)),
      .denominator(16'(n_up * n_down)),
      .quotient,
      .busy       (),
      .done       (divide_done)
  );

  assign gear   = (phase == SETTLE) || (phase == PROBE_OUT) || (phase == PROBE_BACK);
  assign busy   = (phase != IDLE);

  always_comb
    case (phase)
      DOWN_FIRST, DOWN: offset = 9'(STEP_D);
      UP, RETURN:       offset = -9'(STEP_D);
      default:          offset = '0;
    endcase

  // Integrator change over the probe, in half codes, signed towards the move
  assign moved = direction_up ? signed'({1'b0, integ_start}) - signed'({1'b0, integ[23:15]})
                              : signed'({1'b0, integ[23:15]}) - signed'({1'b0, integ_start});

  // A ramp that does not reach its threshold means the integrator was more
  // than D off the locked code: settle again once, then give up and keep K.
  task automatic retry();
    ticks    <= '0;
    good_run <= '0;
    quiet    <= '0;
    retried  <= 1'b1;
    if (retried) begin
      phase <= IDLE;
      done  <= 1'b1;
    end else begin
      phase <= SETTLE;
    end
  endtask

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      ticks        <= '0;
      good_run     <= '0;
      quiet        <= '0;
      mark         <= '0;
      marked       <= 1'b0;
      n_up         <= '0;
      n_down       <= '0;
      direction_up <= 1'b0;
      retried      <= 1'b0;
      integ_start <= '0;
      jump         <= '0;
      coarse_move  <= '0;
      done         <= 1'b0;
      k_valid      <= 1'b0;
      k_value      <= '0;
      step_valid   <= 1'b0;
      step_value   <= '0;
      divide_start <= 1'b0;
    end else begin
      jump         <= '0;
      coarse_move  <= '0;
      done         <= 1'b0;
      k_valid      <= 1'b0;
      step_valid   <= 1'b0;
      divide_start <= 1'b0;

      if (start || (resume && busy)) begin
        retried  <= !start && retried;
        phase    <= SETTLE;
        ticks    <= '0;
        good_run <= '0;
        quiet    <= '0;
      end else if (advance) begin
        ticks    <= ticks + 9'd1;
        good_run <= good ? ((good_run == 5'h1F) ? good_run : good_run + 5'd1) : 5'd0;
        quiet    <= (slip != 0) ? 6'd0 : (quiet == 6'h3F) ? quiet : quiet + 6'd1;
        case (phase)
          IDLE: ;

          // SETTLE ON THE ACQUISITION GAINS
          SETTLE: begin
            if (settled && ticks >= 9'(SETTLE_MIN)) begin
              if (calibrate) phase <= DOWN_FIRST;
              else           phase <= PROBE_OUT;
              ticks <= '0;
            end else if (ticks == 9'(SETTLE_LIMIT)) begin
              phase <= IDLE;
              done  <= 1'b1;
            end
          end

          // RAMPS ACROSS THE TDC
          DOWN_FIRST:
            if (count < LOW_COUNT) begin
              phase  <= UP;
              ticks  <= '0;
              marked <= 1'b0;
            end else if (ticks == 9'(LEG_LIMIT)) begin
              retry();
            end

          UP: begin
            if (!marked && count >= LOW_COUNT) begin
              mark   <= 8'(ticks);
              marked <= 1'b1;
            end
            if (count >= HIGH_COUNT) begin
              n_up   <= 8'(ticks) - (marked ? mark : 8'(ticks));
              phase  <= DOWN;
              ticks  <= '0;
              marked <= 1'b0;
            end else if (ticks == 9'(LEG_LIMIT)) begin
              retry();
            end
          end

          DOWN: begin
            if (!marked && count < HIGH_COUNT) begin
              mark   <= 8'(ticks);
              marked <= 1'b1;
            end
            if (count < LOW_COUNT) begin
              n_down <= 8'(ticks) - (marked ? mark : 8'(ticks));
              phase  <= RETURN;
              ticks  <= '0;
            end else if (ticks == 9'(LEG_LIMIT)) begin
              retry();
            end
          end

          RETURN:
            if (count >= ZERO_COUNT) begin
              if (n_up == 8'd0 || n_down == 8'd0) begin
                phase <= PROBE_OUT;
                ticks <= '0;
              end else begin
                phase        <= DIVIDE;
                divide_start <= 1'b1;
              end
            end else if (ticks == 9'(LEG_LIMIT)) begin
              retry();
            end

          DIVIDE:
            if (divide_done) begin
              k_valid <= 1'b1;
              k_value <= (quotient == 8'd0) ? 8'd1 : quotient;
              phase   <= PROBE_OUT;
              ticks   <= '0;
            end

          // COARSE STEP PROBE
          // The probe runs the acquisition loop, kicks included, until it has
          // settled in the next band; a probe that does not settle keeps the preset.
          PROBE_OUT:
            if (ticks == 9'd0) begin
              direction_up <= up_fits;
              integ_start  <= integ[23:15];
              good_run     <= '0;
              quiet        <= '0;
              if (up_fits) begin
                coarse_move <= 2'sd1;
                jump        <= -signed'({2'b0, step_preset});
              end else if (down_fits) begin
                coarse_move <= -2'sd1;
                jump        <= signed'({2'b0, step_preset});
              end else begin
                // neither neighbouring band reaches the locked frequency: keep the preset
                phase <= IDLE;
                done  <= 1'b1;
              end
            end else if (settled || ticks == 9'(PROBE_LIMIT)) begin
              phase       <= PROBE_BACK;
              ticks       <= '0;
              good_run    <= '0;
              quiet       <= '0;
              coarse_move <= direction_up ? -2'sd1 : 2'sd1;
              if (!settled || moved <= 0 || moved > 10'sd510) begin
                jump <= direction_up ? signed'({2'b0, step_preset}) : -signed'({2'b0, step_preset});
              end else begin
                jump       <= direction_up ? 10'((moved + 1) >>> 1) : -10'((moved + 1) >>> 1);
                step_valid <= 1'b1;
                step_value <= 8'((moved + 1) >>> 1);
              end
            end

          PROBE_BACK:
            if (settled || ticks == 9'(PROBE_LIMIT)) begin
              phase <= IDLE;
              done  <= 1'b1;
            end

          default: phase <= IDLE;
        endcase
      end
    end

endmodule
