// =============================================================================
// sasexg_channel.sv  Real-number model of the biopotential channel
// =============================================================================

`timescale 1ns / 1ns

// Each clock is one step of the equations below, evaluated in order, so the
// process uses blocking assignments on purpose.
/* verilator lint_off BLKSEQ */

module sasexg_channel #(
  // time step of one clock
  parameter real         STEP_S           = 10.0e-6,

  // signal path
  parameter real         GAIN             = 100.0,      // Cin / Cf
  parameter real         INPUT_DIVISION   = 0.98,       // Cin / (Cin + Cf + Cp)
  parameter real         F_LOW_HZ         = 0.01,       // 1 / (2 pi R Cf)
  parameter real         F_POLE_HZ        = 10.0e3,     // upper edge pole pair
  parameter real         POLE_Q           = 0.5,
  parameter real         CM_RATIO         = 0.0,        // common-mode over differential gain at 50 Hz

  // input-referred noise density, WHITE + FLICKER / f^EXPONENT
  parameter real         WHITE_V2_HZ      = 0.0,
  parameter real         FLICKER_V2       = 0.0,
  parameter real         FLICKER_EXPONENT = 1.0,
  parameter int unsigned SEED             = 1,

  // output
  parameter real         OFFSET_V         = 0.0,
  parameter real         SLEW_V_S         = 1.0e5,
  parameter real         WINDOW_LOW_V     = 0.0,
  parameter real         WINDOW_HIGH_V    = 1.2,

  // restore
  parameter real         HOLD_S           = 1.0e-3,
  parameter real         SETTLE_S         = 8.0e-3,
  parameter real         SETTLE_TAU_S     = 0.2e-3      // settling element R times Cf
) (
  input  logic clk,
  input  logic rst,
  input  real  inp,
  input  real  inn,
  input  real  vref,
  output real  out
);

  localparam real PI     = 3.14159265358979323846;

  // capacitances in units of Cf
  localparam real C_IN_P = GAIN;
  localparam real C_IN_N = GAIN * (1.0 - CM_RATIO);
  localparam real C_TOT  = GAIN / INPUT_DIVISION;
  localparam real TAU_S  = 1.0 / (2.0 * PI * F_LOW_HZ);

  // upper edge, bilinear with the pole frequency prewarped
  localparam real W0     = 2.0 * PI * F_POLE_HZ;
  localparam real K      = W0 / $tan(W0 * STEP_S / 2.0);
  localparam real A0     = K * K + W0 * K / POLE_Q + W0 * W0;
  localparam real A1     = (2.0 * W0 * W0 - 2.0 * K * K) / A0;
  localparam real A2     = (K * K - W0 * K / POLE_Q + W0 * W0) / A0;
  localparam real B0     = W0 * W0 / A0;

  typedef enum logic [1:0] {RUN, HOLD, SETTLE} phase_t;

  real    noise;
  real    qp, qn;                 // charge on gp and gn over Cf
  real    vgp, vgn;
  real    x1, x2, y1, y2;         // pole pair history
  real    elapsed;
  phase_t phase;
  logic   started;

  sasexg_noise #(
    .STEP_S           (STEP_S),
    .WHITE_V2_HZ      (WHITE_V2_HZ),
    .FLICKER_V2       (FLICKER_V2),
    .FLICKER_EXPONENT (FLICKER_EXPONENT),
    .SEED             (SEED)
  ) source (
    .clk   (clk),
    .noise (noise)
  );

  // Feedback element, the current over Cf. Linear at the lower edge.
  function automatic real element(input real voltage, input real tau);
    return voltage / tau;
  endfunction

  function automatic real limit(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // Every node held at one voltage: the DC solution, or the hold phase.
  task automatic settle_state(input real x_p, input real x_n, input real level);
    vgp = vref;
    vgn = vref + level;
    out = vref + level;
    qp  = C_TOT * vgp - C_IN_P * x_p - vref;
    qn  = C_TOT * vgn - C_IN_N * x_n - out;
    x1  = out;
    x2  = out;
    y1  = out;
    y2  = out;
  endtask

  initial begin
    started = 1'b0;
    phase   = RUN;
    elapsed = 0.0;
    out     = 0.0;
  end

  always @(posedge clk) begin
    real x_p, x_n, tau, target, pole, step;

    // electrodes, noise referred to the positive one
    x_p = inp + noise;
    x_n = inn;

    // restore sequence
    if (rst) begin
      phase   = HOLD;
      elapsed = 0.0;
    end else if (phase != RUN) begin
      elapsed = elapsed + STEP_S;
      phase   = elapsed < HOLD_S ? HOLD : (elapsed < HOLD_S + SETTLE_S ? SETTLE : RUN);
    end

    // coupling state from the DC solution
    if (!started) begin
      settle_state(x_p, x_n, OFFSET_V);
      started = 1'b1;
    end else if (phase == HOLD) begin
      settle_state(x_p, x_n, 0.0);
    end else begin
      tau = phase == SETTLE ? SETTLE_TAU_S : TAU_S;

      // loop holds gn at gp plus the offset
      vgp    = (qp + C_IN_P * x_p + vref) / C_TOT;
      target = C_TOT * (vgp + OFFSET_V) - C_IN_N * x_n - qn;

      // upper edge, slew limit, output window
      pole = B0 * (target + 2.0 * x1 + x2) - A1 * y1 - A2 * y2;
      x2   = x1;
      x1   = target;
      y2   = y1;
      y1   = pole;
      step = limit(pole - out, -SLEW_V_S * STEP_S, SLEW_V_S * STEP_S);
      out  = limit(out + step, WINDOW_LOW_V, WINDOW_HIGH_V);

      // charge through the feedback elements
      vgn = (qn + C_IN_N * x_n + out) / C_TOT;
      qp  = qp - STEP_S * element(vgp - vref, tau);
      qn  = qn - STEP_S * element(vgn - out, tau);
    end
  end

endmodule
