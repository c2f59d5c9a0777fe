// Control logic of the Thiquad PLL: detector, loop filter, lock and registers.
module thiquad_ctrl (
    input  logic        clk,        // inverted reference
    input  logic        rst_n,
    input  logic        fb,
    input  logic        qdec,
    input  logic [15:0] tdc_q,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        en,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [6:0]  trim,
    output logic        chop,
    output logic [3:0]  m,
    output logic        lock
);

  typedef enum logic [3:0] {
    RESET = 4'd0,
    BAND  = 4'd1,
    FREQ  = 4'd2,
    TRACK = 4'd3,
    GAIN  = 4'd4,
    TRIM  = 4'd5,
    LOCK  = 4'd6
  } state_t;

  localparam logic [7:0]  K_DEFAULT     = 8'd84;    // 0.328
  localparam logic [7:0]  ALPHA_DEFAULT = 8'd28;
  localparam logic [7:0]  BETA_DEFAULT  = 8'd13;
  localparam logic [23:0] KP_DEFAULT    = 24'((32'(ALPHA_DEFAULT) << 16) / 32'(K_DEFAULT));
  localparam logic [23:0] KI_DEFAULT    = 24'((32'(BETA_DEFAULT) << 12) / 32'(K_DEFAULT));
  localparam int          FILL_CYCLES   = 3;

  state_t state;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  // REGISTERS
  logic       enable, restart, chop_en, start_at_track, divide_write;
  logic [1:0] mode;
  logic [7:0] k, alpha, beta, k_used;
  logic       gain_cal_en, gain_write, coef_write;
  logic [2:0] window;
  logic [5:0] lock_count;
  logic [3:0] loss_count;
  logic [4:0] manual_coarse;
  logic [7:0] manual_fine;
  logic [6:0] manual_trim;
  logic       lost, loss, qualify;
  logic       qdec_sampled;
  logic [4:0] count;

  regs #(
      .K_DEFAULT    (K_DEFAULT),
      .ALPHA_DEFAULT(ALPHA_DEFAULT),
      .BETA_DEFAULT (BETA_DEFAULT)
  ) registers (
      .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
      .enable, .mode, .restart, .chop_en, .start_at_track, .m, .divide_write,
      .k, .gain_cal_en, .gain_write, .alpha, .beta, .coef_write,
      .window, .lock_count, .loss_count,
      .manual_coarse, .manual_fine, .manual_trim, .lost,
      .state(state), .lock, .lost_set(loss),
      .band_fail(1'b0), .acq_fail(1'b0), .trim_fail(1'b0),
      .qdec(qdec_sampled), .coarse, .fine, .trim, .tdc_count(count), .k_used
  );

  // INPUT SAMPLING
  // tdc_q is taken straight into the loop: the TDC holds it from the feedback
  // edge, half a reference period before this clock edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) qdec_sampled <= 1'b0;
    else        qdec_sampled <= qdec;

  // OSCILLATOR ENABLE
  // Bias and DCO stay off while reset is asserted and start on the first
  // clock edge after it, so the ring starts from a defined stopped state.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en <= 1'b0;
    else        en <= 1'b1;

  // SEQUENCER
  logic hold, bypass, tracking, running, enter_track;
  logic [1:0] fill;

  assign hold        = (mode == 2'd1);
  assign bypass      = (mode == 2'd2);
  assign tracking    = (state == TRACK) || (state == LOCK);
  assign running     = tracking && !hold;
  assign enter_track = (state == RESET) && enable && start_at_track && !bypass && !hold
                       && !restart && !divide_write;

  // BAND, FREQ, GAIN and TRIM are not built yet. Enable without
  // start_at_track leaves the state in RESET until that sequencer is added.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                          state <= RESET;
    else if (!enable || bypass || restart || divide_write) state <= RESET;
    else if (hold)                                       state <= state;
    else if (enter_track)                                state <= TRACK;
    else if (qualify)                                    state <= LOCK;
    else if (loss)                                       state <= TRACK;

  // A hold restarts the fill as well, so the cycles that drifted during the
  // hold are dropped from the accumulated difference. The loop then corrects
  // at most half a reference cycle when it resumes.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                 fill <= '0;
    else if (!tracking || hold) fill <= '0;
    else if (fill != 2'(FILL_CYCLES)) fill <= fill + 2'd1;

  // PHASE DETECTOR
  logic signed [3:0] tdc_error, error;
  logic signed [7:0] difference;
  logic              saturated;

  tdc_decode decode (.code(tdc_q), .count, .error(tdc_error), .saturated);

  // The baseline is taken once the synchroniser holds feedback counts from
  // the running reference, a few cycles after TRACK is entered.
  unwrap detector (
      .clk, .fb, .rst_n,
      .capture   (fill != 2'(FILL_CYCLES)),
      .difference
  );

  always_comb
    if (saturated && difference > 0)      error = -4'sd8;
    else if (saturated && difference < 0) error = 4'sd7;
    else                                  error = tdc_error;

  // LOOP FILTER
  logic [23:0] kp, ki, y;
  logic [7:0]  loop_fine;
  logic        rescale;

  // Start the division a cycle after the write, once K and COEF hold the
  // new values.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rescale <= 1'b0;
    else        rescale <= gain_write || coef_write || enter_track;

  gain_scale #(
      .KP_RESET(KP_DEFAULT),
      .KI_RESET(KI_DEFAULT),
      .K_RESET (K_DEFAULT)
  ) scale (
      .clk, .rst_n,
      .start(rescale),
      .alpha, .beta, .k, .kp, .ki, .k_used,
      .busy()
  );

  pi_filter filter (
      .clk, .rst_n,
      .load      (enter_track),
      .start_code(manual_fine),
      .run       (running),
      .error, .kp, .ki, .y
  );

  sigma_delta modulator (
      .clk, .rst_n,
      .clear(enter_track),
      .run  (running),
      .y,
      .code (loop_fine)
  );

  // LOCK DETECTION
  lock_detect detect (
      .clk, .rst_n,
      .clear(!tracking),
      .run  (running),
      .error, .saturated, .window, .lock_count, .loss_count,
      .lock, .qualify, .loss
  );

  // CODES
  // The code register takes the filter's output for the sample read at this
  // edge, so a TDC sample reaches the DCO half a reference cycle after the
  // feedback edge.
  logic [4:0] coarse_held;
  logic [7:0] fine_held;
  logic [6:0] trim_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_held <= 5'd16;
      fine_held   <= 8'd128;
      trim_held   <= 7'd64;
    end else if (enter_track) begin
      coarse_held <= manual_coarse;
      fine_held   <= manual_fine;
      trim_held   <= manual_trim;
    end else if (running) begin
      fine_held <= loop_fine;
    end

  always_comb
    if (bypass) begin
      coarse = manual_coarse;
      fine   = manual_fine;
      trim   = manual_trim;
    end else if (state == RESET) begin
      coarse = 5'd16;
      fine   = 8'd128;
      trim   = 7'd64;
    end else begin
      coarse = coarse_held;
      fine   = fine_held;
      trim   = trim_held;
    end

  assign chop = chop_en;

endmodule
