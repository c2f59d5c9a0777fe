// APB3 register block of the PLL control logic.
module regs #(
    parameter logic [7:0] K_DEFAULT     = 8'd84,
    parameter logic [7:0] ALPHA_DEFAULT = 8'd22,
    parameter logic [7:0] BETA_DEFAULT  = 8'd15
) (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,

    // CONTROL FIELDS
    output logic        enable,
    output logic [1:0]  mode,
    output logic        restart,          // one-cycle pulse
    output logic        chop_en,
    output logic        start_at_track,
    output logic [3:0]  m,
    output logic        divide_write,
    output logic [7:0]  k,
    output logic        gain_cal_en,
    output logic        gain_write,
    output logic [7:0]  alpha,
    output logic [7:0]  beta,
    output logic        coef_write,
    output logic [2:0]  window,
    output logic [5:0]  lock_count,
    output logic [3:0]  loss_count,
    output logic [2:0]  timeout_code,
    output logic [7:0]  coarse_step,
    output logic [4:0]  manual_coarse,
    output logic [7:0]  manual_fine,
    output logic [2:0]  manual_fraction,
    output logic [7:0]  manual_trim,
    output logic        lost,

    // STATUS AND READBACK
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lost_set,
    input  logic        band_fail,
    input  logic        acq_fail,
    input  logic        trim_fail,
    input  logic        qdec,
    input  logic [4:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [7:0]  trim,
    input  logic [4:0]  tdc_count,
    input  logic [7:0]  k_used,

    // MEASURED BY THE SEQUENCER
    input  logic        k_measured_valid,
    input  logic [7:0]  k_measured,
    input  logic        step_measured_valid,
    input  logic [7:0]  step_measured
);

  localparam logic [3:0] ADDR_CTRL        = 4'd0;
  localparam logic [3:0] ADDR_DIVIDE      = 4'd1;
  localparam logic [3:0] ADDR_GAIN        = 4'd2;
  localparam logic [3:0] ADDR_COEF        = 4'd3;
  localparam logic [3:0] ADDR_LOCKCFG     = 4'd4;
  localparam logic [3:0] ADDR_MANUAL_DCO  = 4'd5;
  localparam logic [3:0] ADDR_MANUAL_TRIM = 4'd6;
  localparam logic [3:0] ADDR_STATUS      = 4'd7;
  localparam logic [3:0] ADDR_READBACK0   = 4'd8;
  localparam logic [3:0] ADDR_READBACK1   = 4'd9;
  localparam logic [3:0] ADDR_READBACK2   = 4'd10;

  logic       write;
  logic [4:0] shadow_coarse;
  logic [7:0] shadow_fine;
  logic [2:0] shadow_fraction;

  logic       clock_enable, clock;

  assign write = psel && penable && pwrite;

  // CLOCK GATE
  // On for a write, a measured K or coarse step, and a loss of lock
  assign clock_enable = write || k_measured_valid || step_measured_valid || lost_set;

  clock_gate gate (.clk, .enable(clock_enable), .gated(clock));

  // WRITE STROBES
  assign restart      = write && (paddr == ADDR_CTRL) && pwdata[3];
  assign divide_write = write && (paddr == ADDR_DIVIDE);
  assign gain_write   = write && (paddr == ADDR_GAIN);
  assign coef_write   = write && (paddr == ADDR_COEF);

  // REGISTERS
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b0;
      mode           <= 2'd0;
      chop_en        <= 1'b1;
      start_at_track <= 1'b0;
      m              <= 4'd12;
      k              <= K_DEFAULT;
      gain_cal_en    <= 1'b1;
      alpha          <= ALPHA_DEFAULT;
      beta           <= BETA_DEFAULT;
      window         <= 3'd2;
      lock_count     <= 6'd32;
      loss_count     <= 4'd8;
      timeout_code   <= 3'd5;
      coarse_step    <= 8'd128;
      shadow_coarse  <= 5'd16;
      shadow_fine    <= 8'd128;
      shadow_fraction <= 3'd0;
      manual_coarse  <= 5'd16;
      manual_fine    <= 8'd128;
      manual_fraction <= 3'd0;
      manual_trim    <= 8'd128;
    end else if (write) begin
      case (paddr)
        ADDR_CTRL: begin
          enable         <= pwdata[0];
          mode           <= pwdata[2:1];
          chop_en        <= pwdata[4];
          start_at_track <= pwdata[5];
        end
        ADDR_DIVIDE:
          if (pwdata[3:0] < 4'd8)       m <= 4'd8;
          else if (pwdata[3:0] > 4'd12) m <= 4'd12;
          else                          m <= pwdata[3:0];
        ADDR_GAIN: begin
          k           <= pwdata[7:0];
          gain_cal_en <= pwdata[8];
          coarse_step <= {pwdata[15:9], 1'b0};
        end
        ADDR_COEF: begin
          alpha <= pwdata[7:0];
          beta  <= pwdata[15:8];
        end
        ADDR_LOCKCFG: begin
          window     <= pwdata[2:0];
          lock_count <= pwdata[8:3];
          loss_count   <= pwdata[12:9];
          timeout_code <= pwdata[15:13];
        end
        ADDR_MANUAL_DCO: begin
          shadow_coarse <= pwdata[4:0];
          shadow_fine   <= pwdata[12:5];
          shadow_fraction <= pwdata[15:13];
        end
        ADDR_MANUAL_TRIM: begin
          manual_coarse <= shadow_coarse;
          manual_fine   <= shadow_fine;
          manual_fraction <= shadow_fraction;
          manual_trim   <= pwdata[7:0];
        end
        default: ;
      endcase
    end else begin
      if (k_measured_valid)    k           <= k_measured;
      if (step_measured_valid) coarse_step <= step_measured;
    end

  // STICKY LOSS OF LOCK
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)                                              lost <= 1'b0;
    else if (lost_set)                                       lost <= 1'b1;
    else if (write && (paddr == ADDR_STATUS) && pwdata[5])   lost <= 1'b0;

  // READ MUX
  always_comb
    case (paddr)
      ADDR_CTRL:        prdata = {10'd0, start_at_track, chop_en, 1'b0, mode, enable};
      ADDR_DIVIDE:      prdata = {12'd0, m};
      ADDR_GAIN:        prdata = {coarse_step[7:1], gain_cal_en, k};
      ADDR_COEF:        prdata = {beta, alpha};
      ADDR_LOCKCFG:     prdata = {timeout_code, loss_count, lock_count, window};
      ADDR_MANUAL_DCO:  prdata = {shadow_fraction, shadow_fine, shadow_coarse};
      ADDR_MANUAL_TRIM: prdata = {8'd0, manual_trim};
      ADDR_STATUS:      prdata = {5'd0, qdec, k == 8'd0, trim_fail, acq_fail, band_fail,
                                  lost, lock, state};
      ADDR_READBACK0:   prdata = {3'd0, fine, coarse};
      ADDR_READBACK1:   prdata = {3'd0, tdc_count, trim};
      ADDR_READBACK2:   prdata = {coarse_step, k_used};
      default:          prdata = '0;
    endcase

endmodule
