// Control logic of the Thiquad PLL: sequencer, detector, loop filter, lock and registers.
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
    output logic [7:0]  trim,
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

  localparam int          RESET_CYCLES  = 64;       // bias start-up before the band search
  localparam int          FREQ_LIMIT    = 1023;     // one acquisition try
  localparam int          FREQ_QUIET    = 64;       // cycles without a slip to leave FREQ
  localparam int          FREQ_INSIDE   = 16;       // unsaturated samples in a row to leave FREQ
  localparam int          TRACK_GOOD    = 16;
  localparam int          TRIES         = 3;
  localparam int          FILL_CYCLES   = 4;
  localparam int          HANDOVER_GAP  = 63;
  localparam logic [7:0]  FINE_LOW      = 8'd16;    // coarse hand-over margins in LOCK
  localparam logic [7:0]  FINE_HIGH     = 8'd239;
  localparam logic [6:0]  KICK_FIRST    = 7'd64;
  localparam logic [6:0]  KICK_LAST     = 7'd4;
  localparam logic [7:0]  TRIM_NEUTRAL  = 8'd128;

  // Acquisition gains in fine codes per TDC LSB (16 fractional bits), set before
  // K is known, for the K of 0.15 to 1.11 that the corner benches give (1.11 at
  // ff and N = 16, in the lowest band); the cocotb cases run K = 0.10 to 1.11.
  // With the code reaching the DCO 1.5 cycles after its sample, the phase keeps
  // moving for two samples after it enters the window. A saturated sample
  // therefore steers with an 8-code offset, about 9 LSB a cycle at K = 1.11.
  // Only a run of 16 saturated samples on one side, as in the slow swings at a
  // low K, doubles it.
  localparam logic [23:0] KP_GEAR       = 24'h00_A000;   // 0.625
  localparam logic [23:0] KI_GEAR       = 24'h00_0800;   // 1/32
  localparam logic [23:0] KP_STEER      = 24'h01_0000;   // 1
  localparam logic [23:0] KP_STEER_LONG = 24'h02_0000;   // 2
  localparam logic [23:0] KI_STEER      = 24'h00_1000;   // 1/16
  localparam int          STEER_RUN     = 16;

  localparam logic [7:0]  K_DEFAULT     = 8'd84;    // 0.328
  localparam logic [7:0]  ALPHA_DEFAULT = 8'd22;    // alpha x 256
  localparam logic [7:0]  BETA_DEFAULT  = 8'd15;    // beta x 8192
  localparam logic [23:0] KP_DEFAULT    = 24'((32'(ALPHA_DEFAULT) << 16) / 32'(K_DEFAULT));
  localparam logic [23:0] KI_DEFAULT    = 24'((32'(BETA_DEFAULT) << 11) / 32'(K_DEFAULT));

  state_t state;

  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  // REGISTERS
  logic       enable, restart, chop_en, start_at_track, divide_write;
  logic [1:0] mode;
  logic [7:0] k, alpha, beta, k_used, coarse_step;
  logic       gain_cal_en, gain_write, coef_write;
  logic [2:0] window, timeout_code;
  logic [5:0] lock_count;
  logic [3:0] loss_count;
  logic [4:0] manual_coarse;
  logic [7:0] manual_fine;
  logic [2:0] manual_fraction;
  logic [7:0] manual_trim;
  logic       lost, loss, qualify;
  logic       qdec_sampled;
  logic [4:0] count;
  logic       band_fail, acq_fail, trim_fail;
  logic       k_valid, step_valid;
  logic [7:0] k_value, step_value;

  regs #(
      .K_DEFAULT    (K_DEFAULT),
      .ALPHA_DEFAULT(ALPHA_DEFAULT),
      .BETA_DEFAULT (BETA_DEFAULT)
  ) registers (
      .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
      .enable, .mode, .restart, .chop_en, .start_at_track, .m, .divide_write,
      .k, .gain_cal_en, .gain_write, .alpha, .beta, .coef_write,
      .window, .lock_count, .loss_count, .timeout_code, .coarse_step,
      .manual_coarse, .manual_fine, .manual_fraction, .manual_trim, .lost,
      .state(state), .lock, .lost_set(loss),
      .band_fail, .acq_fail, .trim_fail,
      .qdec(qdec_sampled), .coarse, .fine, .trim, .tdc_count(count), .k_used,
      .k_measured_valid(k_valid && state == GAIN), .k_measured(k_value),
      .step_measured_valid(step_valid && state == GAIN), .step_measured(step_value)
  );

  // INPUT SAMPLING
  // The TDC decides on clk's falling edge, and its code is registered on the
  // next rising edge before any arithmetic. The feedback count is registered
  // alongside it in the detector, so the whole sequencer sees each sample one
  // cycle after it was taken, and the code computed from it reaches the DCO
  // 1.5 reference cycles after the reference edge.
  logic [15:0] tdc_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tdc_code     <= '0;
      qdec_sampled <= 1'b0;
    end else begin
      tdc_code     <= tdc_q;
      qdec_sampled <= qdec;
    end

  // OSCILLATOR ENABLE
  // Bias and DCO start on the first clock edge after reset, so the ring
  // starts from a defined stopped state and the bias settles during RESET.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en <= 1'b0;
    else        en <= 1'b1;

  // MODES
  logic hold, bypass, advance, hold_last, resume;

  assign hold    = (mode == 2'd1);
  assign bypass  = (mode == 2'd2);
  assign advance = !hold;
  assign resume  = hold_last && !hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) hold_last <= 1'b0;
    else        hold_last <= hold;

  // PHASE DETECTOR
  logic signed [3:0] tdc_error, error, loop_error;
  logic signed [7:0] difference;
  logic signed [3:0] slip;
  logic [7:0]        fb_count;
  logic              saturated, recapture;
  logic [2:0]        fill;
  logic              sequencer_clock;

  tdc_decode decode (.code(tdc_code), .count, .error(tdc_error), .saturated);

  // The baseline of the cycle difference is taken again a few cycles after
  // FREQ or TRACK is entered and after a hold, once the synchroniser holds
  // feedback counts from the running reference. Cycles that slipped during
  // a hold are dropped, so the loop corrects at most half a reference cycle.
  always_ff @(posedge sequencer_clock or negedge rst_n)
    if (!rst_n)                        fill <= '0;
    else if (recapture || hold)        fill <= '0;
    else if (fill != 3'(FILL_CYCLES))  fill <= fill + 3'd1;

  unwrap detector (
      .clk, .fb, .rst_n,
      .capture   (fill != 3'(FILL_CYCLES)),
      .fb_count,
      .slip,
      .difference
  );

  phase_detect unwrapped (
      .clk, .rst_n, .advance,
      .clear     (recapture),
      .tdc_error, .saturated, .difference,
      .error
  );

  // SEQUENCER
  logic        tracking, loop_running, track_good, parked, gear, frozen;
  logic [10:0] dwell, unlocked;
  logic [6:0]  reset_ticks;
  logic [1:0]  tries;
  logic        need_gain, need_trim;
  logic [4:0]  coarse_held;
  logic [7:0]  fine_held;
  logic [7:0]  trim_held;
  logic [6:0]  kick, quiet;
  logic [4:0]  in_window;
  logic        kicked, kick_down;
  logic [5:0]  handover_wait;
  logic [10:0] track_limit;
  logic        load_presets, start_band, enter_freq, enter_track, divide_pending;
  logic        freq_done, freq_timeout, last_try;

  logic        band_done, band_failed;
  logic [4:0]  band_coarse;
  logic        gain_start, gain_gear, gain_done;
  logic signed [8:0] gain_offset;
  logic signed [9:0] gain_jump;
  logic signed [1:0] gain_coarse_move;
  logic        trim_start, trim_done, trim_failed, trim_chop;
  logic [7:0]  trim_code;
  logic        good;
  logic [5:0]  good_run;
  logic [23:0] integ;
  logic signed [29:0] y;
  logic [7:0]  loop_fine;
  logic signed [9:0] jump;
  logic signed [1:0] coarse_move;

  assign tracking     = (state == TRACK) || (state == TRIM) || (state == LOCK);
  assign loop_running = (state != RESET) && (state != BAND) && advance;
  assign track_good   = good && (good_run >= 6'(TRACK_GOOD - 1));
  assign track_limit  = 11'(100) * (11'(timeout_code) + 11'd1);

  assign load_presets = (state == RESET) && enable && start_at_track && !bypass && !hold && !restart;
  assign start_band   = enable && !bypass && !hold && !restart
                        && (((state == RESET) && !start_at_track && reset_ticks == 7'(RESET_CYCLES - 1))
                            || ((divide_write || divide_pending) && state != RESET));
  assign last_try     = tries == 2'(TRIES - 1);
  assign freq_done    = state == FREQ && quiet >= 7'(FREQ_QUIET - 1) && slip == 0
                        && in_window >= 5'(FREQ_INSIDE - 1) && !saturated;
  assign freq_timeout = state == FREQ && !freq_done && dwell == 11'(FREQ_LIMIT);
  assign enter_freq   = advance && ((state == BAND && band_done)
                                    || (freq_timeout && !last_try)
                                    || (state == TRACK && !track_good && !parked && dwell == track_limit
                                        && !last_try)
                                    || (state == LOCK && unlocked == track_limit));
  assign enter_track  = load_presets
                        || (advance && (freq_done || (freq_timeout && last_try)
                                        || (state == GAIN && gain_done)));
  assign recapture    = enter_freq || enter_track;
  assign gain_start   = advance && state == TRACK && track_good && need_gain;
  assign trim_start   = advance && state == TRACK && track_good && !need_gain && need_trim;

  // SEQUENCER CLOCK GATE
  // The sequencer, the kicks, the hand-over wait and the baseline fill are clocked except in
  // settled LOCK, where dwell has stopped, lock is held and no hand-over or refill is under
  // way. A mode change, a restart, a DIVIDE write, a hold and its end open the gate again.
  logic settled, sequencer_enable;

  assign settled          = state == LOCK && dwell == 11'h7FF && unlocked == '0 && lock;
  assign sequencer_enable = !settled || !enable || bypass || restart || start_band || hold || resume
                            || fill != 3'(FILL_CYCLES) || handover_wait != 6'd0 || coarse_move != 0;

  clock_gate sequencer_gate (.clk, .enable(sequencer_enable), .gated(sequencer_clock));

  always_ff @(posedge sequencer_clock or negedge rst_n)
    if (!rst_n) begin
      state       <= RESET;
      reset_ticks <= '0;
      dwell       <= '0;
      unlocked    <= '0;
      tries       <= '0;
      parked      <= 1'b0;
      need_gain   <= 1'b0;
      need_trim   <= 1'b0;
      band_fail   <= 1'b0;
      acq_fail    <= 1'b0;
      trim_fail   <= 1'b0;
    end else if (!enable || bypass || restart) begin
      state       <= RESET;
      reset_ticks <= '0;
      if (restart) begin
        band_fail <= 1'b0;
        acq_fail  <= 1'b0;
        trim_fail <= 1'b0;
      end
    end else if (load_presets) begin
      state     <= TRACK;
      dwell     <= '0;
      tries     <= '0;
      parked    <= 1'b0;
      need_gain <= 1'b0;
      need_trim <= 1'b0;
      band_fail <= 1'b0;
      acq_fail  <= 1'b0;
      trim_fail <= 1'b0;
    end else if (start_band) begin
      state     <= BAND;
      tries     <= '0;
      parked    <= 1'b0;
      need_gain <= 1'b1;
      need_trim <= 1'b1;
      band_fail <= 1'b0;
      acq_fail  <= 1'b0;
      trim_fail <= 1'b0;
    end else if (advance) begin
      dwell <= (dwell == 11'h7FF) ? dwell : dwell + 11'd1;
      if (state != LOCK) unlocked <= '0;
      case (state)
        RESET: reset_ticks <= reset_ticks + 7'd1;

        BAND:
          if (band_done) begin
            state     <= FREQ;
            dwell     <= '0;
            band_fail <= band_failed;
          end

        // FREQUENCY ACQUISITION
        // A time-out is a failed try; the last one parks the loop in TRACK
        FREQ:
          if (freq_done) begin
            state <= TRACK;
            dwell <= '0;
          end else if (freq_timeout) begin
            dwell <= '0;
            tries <= tries + 2'd1;
            if (last_try) begin
              state    <= TRACK;
              acq_fail <= 1'b1;
              parked   <= 1'b1;
            end
          end

        // TRACKING AT PRESET OR SCALED GAINS
        TRACK:
          if (track_good) begin
            dwell  <= '0;
            tries  <= '0;
            parked <= 1'b0;
            if (need_gain)      state <= GAIN;
            else if (need_trim) state <= TRIM;
            else                state <= LOCK;
          end else if (!parked && dwell == track_limit) begin
            dwell <= '0;
            tries <= tries + 2'd1;
            if (last_try) begin
              acq_fail <= 1'b1;
              parked   <= 1'b1;
            end else begin
              state <= FREQ;
            end
          end

        GAIN:
          if (gain_done) begin
            state     <= TRACK;
            dwell     <= '0;
            need_gain <= 1'b0;
          end

        TRIM:
          if (trim_done) begin
            state     <= LOCK;
            dwell     <= '0;
            unlocked  <= '0;
            need_trim <= 1'b0;
            trim_fail <= trim_failed;
          end

        // LOCKED TRACKING
        // Lock that does not come back within the TRACK time-out starts a
        // new acquisition; the calibration is kept.
        LOCK:
          if (unlocked == track_limit) begin
            state <= FREQ;
            dwell <= '0;
          end else begin
            unlocked <= lock ? 11'd0 : unlocked + 11'd1;
          end

        default: state <= RESET;
      endcase
    end

  // A DIVIDE write during a hold restarts the search once the hold ends
  always_ff @(posedge sequencer_clock or negedge rst_n)
    if (!rst_n)                           divide_pending <= 1'b0;
    else if (start_band || state == RESET) divide_pending <= 1'b0;
    else if (divide_write && hold)        divide_pending <= 1'b1;

  // BAND SEARCH
  band_search band (
      .clk, .rst_n,
      .advance        (advance && state == BAND),
      .start          (start_band),
      .restart_window (resume),
      .fb_count,
      .coarse         (band_coarse),
      .busy           (),
      .done           (band_done),
      .fail           (band_failed)
  );

  // GAIN MEASUREMENT
  gain_measure measure (
      .clk, .rst_n,
      .advance     (advance && state == GAIN),
      .start       (gain_start),
      .resume      (resume && state == GAIN),
      .calibrate   (gain_cal_en),
      .count, .good, .slip, .integ,
      .coarse      (coarse_held),
      .step_preset (coarse_step),
      .gear        (gain_gear),
      .offset      (gain_offset),
      .jump        (gain_jump),
      .coarse_move (gain_coarse_move),
      .busy        (),
      .done        (gain_done),
      .k_valid,
      .k_value,
      .step_valid,
      .step_value
  );

  // TRIM SEARCH
  // The detector swaps its XOR and XNOR with chop, so the decision is read
  // through chop to keep its sense in both searches.
  trim_search quadrature (
      .clk, .rst_n,
      .advance     (advance && state == TRIM),
      .start       (trim_start),
      .restart_bit (resume),
      .chop_en,
      .qdec        (qdec_sampled ^ chop),
      .trim        (trim_code),
      .chop        (trim_chop),
      .busy        (),
      .done        (trim_done),
      .fail        (trim_failed)
  );

  // ACQUISITION KICKS
  // Each slip moves the integrator against it by the kick size, which halves
  // whenever the slips change direction, from 64 fine codes down to 4.
  logic [6:0] kick_now;
  logic       reversal;

  assign reversal = kicked && ((slip < 0) != kick_down);
  assign kick_now = (reversal && kick > KICK_LAST) ? kick >> 1 : kick;

  always_ff @(posedge sequencer_clock or negedge rst_n)
    if (!rst_n) begin
      kick      <= KICK_FIRST;
      kicked    <= 1'b0;
      kick_down <= 1'b0;
      quiet     <= '0;
      in_window    <= '0;
    end else if (enter_freq || resume || (advance && state == GAIN && gain_coarse_move != 0)) begin
      if (!resume) begin
        kick   <= KICK_FIRST;
        kicked <= 1'b0;
      end
      quiet  <= '0;
      in_window <= '0;
    end else if (advance && gear) begin
      quiet  <= (slip != 0) ? 7'd0 : (quiet == 7'h7F) ? quiet : quiet + 7'd1;
      in_window <= saturated ? 5'd0 : (in_window == 5'h1F) ? in_window : in_window + 5'd1;
      if (slip != 0) begin
        kick      <= kick_now;
        kicked    <= 1'b1;
        kick_down <= slip < 0;
      end
    end

  // LOOP FILTER INPUTS
  logic [23:0]       kp, ki, kp_used, ki_used;
  logic              integrate, rescale, load;
  logic [7:0]        load_code;
  logic signed [8:0] offset;
  logic signed [9:0] kick_jump, band_jump;
  logic              wrap_up, wrap_down, handover_up, handover_down;

  assign gear   = (state == FREQ) || (state == GAIN && gain_gear);
  assign frozen = (state == GAIN) && !gain_gear;

  // LONG SATURATION
  // Same-side saturated samples in the acquisition gear, counted up to STEER_RUN
  logic [4:0] saturated_run;
  logic       steer_long, run_negative;

  assign steer_long = saturated_run == 5'(STEER_RUN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      saturated_run <= '0;
      run_negative  <= 1'b0;
    end else if (advance) begin
      run_negative <= tdc_error[3];
      if (!gear || !saturated || tdc_error[3] != run_negative) saturated_run <= '0;
      else if (!steer_long)                                     saturated_run <= saturated_run + 5'd1;
    end

  always_comb begin
    if (gear) begin
      loop_error = tdc_error;
      kp_used    = !saturated ? KP_GEAR : steer_long ? KP_STEER_LONG : KP_STEER;
      ki_used    = saturated ? KI_STEER : KI_GEAR;
    end else if (frozen) begin
      loop_error = tdc_error;
      kp_used    = '0;
      ki_used    = '0;
    end else begin
      loop_error = error;
      kp_used    = kp;
      ki_used    = ki;
    end
  end

  assign integrate = loop_running && !frozen;
  assign offset    = frozen ? gain_offset : 9'sd0;

  // Coarse wrap in FREQ, and hand-over in LOCK with the measured step
  assign wrap_up       = (state == FREQ) && integ[23:16] == 8'd255 && coarse_held != 5'd31;
  assign wrap_down     = (state == FREQ) && integ[23:16] == 8'd0 && coarse_held != 5'd0;
  assign handover_up   = (state == LOCK) && handover_wait == 6'd0 && integ[23:16] > FINE_HIGH
                         && coarse_held != 5'd31;
  assign handover_down = (state == LOCK) && handover_wait == 6'd0 && integ[23:16] < FINE_LOW
                         && coarse_held != 5'd0;

  assign kick_jump = (gear && slip != 0)
                     ? ((slip > 0) ? -signed'({3'b0, kick_now}) : signed'({3'b0, kick_now})) : 10'sd0;
  assign band_jump = (wrap_up || handover_up) ? -signed'({2'b0, coarse_step})
                   : (wrap_down || handover_down) ? signed'({2'b0, coarse_step}) : 10'sd0;

  always_comb begin
    jump        = '0;
    coarse_move = '0;
    if (advance) begin
      if (state == GAIN) begin
        jump        = gain_jump + kick_jump;
        coarse_move = gain_coarse_move;
      end else begin
        jump        = kick_jump + band_jump;
        coarse_move = (wrap_up || handover_up) ? 2'sd1 : (wrap_down || handover_down) ? -2'sd1 : 2'sd0;
      end
    end
  end

  always_ff @(posedge sequencer_clock or negedge rst_n)
    if (!rst_n)                                 handover_wait <= '0;
    else if (state != LOCK)                     handover_wait <= 6'(HANDOVER_GAP);
    else if (advance && coarse_move != 0)       handover_wait <= 6'(HANDOVER_GAP);
    else if (advance && handover_wait != 6'd0)  handover_wait <= handover_wait - 6'd1;

  // Start the division a cycle after the write, once K and COEF hold the
  // new values.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rescale <= 1'b0;
    else        rescale <= gain_write || coef_write || load_presets || (k_valid && state == GAIN);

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

  assign load      = load_presets || (advance && state == BAND && band_done);
  assign load_code = load_presets ? manual_fine : 8'd128;

  pi_filter filter (
      .clk, .rst_n,
      .load,
      .start_code(load_code),
      .start_fraction(load_presets ? manual_fraction : 3'd0),
      .run       (integrate),
      .error     (loop_error),
      .kp        (kp_used),
      .ki        (ki_used),
      .offset,
      .jump,
      .integ,
      .y
  );

  sigma_delta modulator (
      .clk, .rst_n,
      .clear(load),
      .run  (loop_running),
      .y,
      .code (loop_fine)
  );

  // LOCK DETECTION
  lock_detect detect (
      .clk, .rst_n,
      .clear    (!tracking || recapture),
      .run      (tracking && advance),
      .allow    (state == LOCK),
      .error, .saturated,
      .slipped  (slip != 0 || difference != 0),
      .window, .lock_count, .loss_count,
      .good, .good_run,
      .lock, .qualify, .loss
  );

  // CODES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_held <= 5'd16;
      fine_held   <= 8'd128;
      trim_held   <= TRIM_NEUTRAL;
    end else if (load_presets) begin
      coarse_held <= manual_coarse;
      fine_held   <= manual_fine;
      trim_held   <= manual_trim;
    end else if (start_band) begin
      trim_held <= TRIM_NEUTRAL;
    end else if (advance && state == BAND && band_done) begin
      coarse_held <= band_coarse;
      fine_held   <= 8'd128;
    end else if (loop_running) begin
      fine_held   <= loop_fine;
      coarse_held <= coarse_held + 5'(coarse_move);
      if (state == TRIM && trim_done) trim_held <= trim_code;
    end

  always_comb
    if (bypass) begin
      coarse = manual_coarse;
      fine   = manual_fine;
      trim   = manual_trim;
    end else if (state == RESET) begin
      coarse = 5'd16;
      fine   = 8'd128;
      trim   = TRIM_NEUTRAL;
    end else if (state == BAND) begin
      coarse = band_coarse;
      fine   = 8'd128;
      trim   = trim_held;
    end else begin
      coarse = coarse_held;
      fine   = fine_held;
      trim   = (state == TRIM) ? trim_code : trim_held;
    end

  assign chop = (state == TRIM) && trim_chop;

endmodule
