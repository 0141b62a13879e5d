// =============================================================================
// sasexg_tb.sv  Testbench replaying a stimulus file through the model
// =============================================================================

`timescale 1ns / 1ns

module sasexg_tb;

  // GAIN, F_LOW_HZ and the other model parameters of one corner
  `include "sasexg_params.svh"

  logic   clk = 1'b0;
  logic   rst = 1'b0;
  real    inp, inn, vref, out;
  string  stimulus_path, response_path;
  integer stimulus, response, fields, count, reset;
  real    positive, negative;

  sasexg_channel #(
    .STEP_S           (STEP_S),
    .GAIN             (GAIN),
    .INPUT_DIVISION   (INPUT_DIVISION),
    .F_LOW_HZ         (F_LOW_HZ),
    .F_POLE_HZ        (F_POLE_HZ),
    .POLE_Q           (POLE_Q),
    .CM_RATIO         (CM_RATIO),
    .WHITE_V2_HZ      (WHITE_V2_HZ),
    .FLICKER_V2       (FLICKER_V2),
    .FLICKER_EXPONENT (FLICKER_EXPONENT),
    .SEED             (SEED),
    .OFFSET_V         (OFFSET_V),
    .SLEW_V_S         (SLEW_V_S),
    .WINDOW_LOW_V     (WINDOW_LOW_V),
    .WINDOW_HIGH_V    (WINDOW_HIGH_V),
    .HOLD_S           (HOLD_S),
    .SETTLE_S         (SETTLE_S),
    .SETTLE_TAU_S     (SETTLE_TAU_S)
  ) dut (
    .clk              (clk),
    .rst              (rst),
    .inp              (inp),
    .inn              (inn),
    .vref             (vref),
    .out              (out)
  );

  // One line a step: inp inn rst, in volts. The response holds out.
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) stimulus_path = "stimulus.txt";
    if (!$value$plusargs("response=%s", response_path)) response_path = "response.txt";
    stimulus = $fopen(stimulus_path, "r");
    response = $fopen(response_path, "w");
    if (stimulus == 0 || response == 0) begin
      $display("sasexg_tb: cannot open %s or %s", stimulus_path, response_path);
      $fatal(1);
    end

    vref  = VREF_V;
    count = 0;
    fields = $fscanf(stimulus, "%f %f %d\n", positive, negative, reset);
    while (fields == 3) begin
      inp = positive;
      inn = negative;
      rst = reset != 0;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $fwrite(response, "%.15e\n", out);
      count  = count + 1;
      fields = $fscanf(stimulus, "%f %f %d\n", positive, negative, reset);
    end
    if (!$feof(stimulus)) begin
      $display("sasexg_tb: unreadable line %0d of %s", count + 1, stimulus_path);
      $fatal(1);
    end

    $fclose(response);
    $display("sasexg_tb: %0d steps", count);
    $finish;
  end

endmodule
