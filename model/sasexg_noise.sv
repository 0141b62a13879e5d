// =============================================================================
// sasexg_noise.sv  Seeded white and 1/f noise source
// =============================================================================

`timescale 1ns / 1ns

// Each clock is one step of the equations below, evaluated in order, so the
// process uses blocking assignments on purpose.
/* verilator lint_off BLKSEQ */

module sasexg_noise #(
  parameter real         STEP_S           = 10.0e-6,
  parameter real         WHITE_V2_HZ      = 0.0,
  parameter real         FLICKER_V2       = 0.0,      // density FLICKER_V2 / f^FLICKER_EXPONENT
  parameter real         FLICKER_EXPONENT = 1.0,
  parameter int unsigned SEED             = 1
) (
  input  logic clk,
  output real  noise
);

  localparam real PI     = 3.14159265358979323846;

  // One first-order section a half decade from 10 mHz to 10 kHz. Sections
  // at f_k spaced by a ratio r, each of variance K f_k^(1-a) sin(pi a/2) ln(r),
  // add up to K / f^a between the end sections within a fraction of a
  // decibel, for 0 < a < 2.
  localparam int  POLES  = 13;
  localparam real F_MIN  = 0.01;
  localparam real RATIO  = 3.16227766016837933;

  int unsigned state;
  real         spare;
  logic        has_spare;
  real         section [POLES];
  real         decay   [POLES];
  real         drive   [POLES];

  // LCG draw in (0, 1), the same in every simulator
  function automatic real uniform();
    state = state * 32'd1664525 + 32'd1013904223;
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  // Box-Muller, both values used
  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius    = $sqrt(-2.0 * $ln(uniform()));
    angle     = 2.0 * PI * uniform();
    spare     = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  initial begin
    real corner, sigma;
    state     = SEED;
    has_spare = 1'b0;
    corner    = F_MIN;
    for (int pole = 0; pole < POLES; pole++) begin
      sigma         = $sqrt(FLICKER_V2 * $pow(corner, 1.0 - FLICKER_EXPONENT)
                            * $sin(PI * FLICKER_EXPONENT / 2.0) * $ln(RATIO));
      decay[pole]   = $exp(-2.0 * PI * corner * STEP_S);
      drive[pole]   = sigma * $sqrt(1.0 - decay[pole] * decay[pole]);
      section[pole] = sigma * gaussian();
      corner        = corner * RATIO;
    end
    noise = 0.0;
  end

  always @(posedge clk) begin
    real sum;
    sum = $sqrt(WHITE_V2_HZ / (2.0 * STEP_S)) * gaussian();
    for (int pole = 0; pole < POLES; pole++) begin
      section[pole] = decay[pole] * section[pole] + drive[pole] * gaussian();
      sum           = sum + section[pole];
    end
    noise <= sum;
  end

endmodule
