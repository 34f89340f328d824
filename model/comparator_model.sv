// Trimmed StrongARM comparator: decides at the rising edge of cmp_clk
`timescale 1ns / 1ps

module comparator_model #(
  parameter real OFFSET_V          = 0.0,
  parameter real OFFSET_PER_V      = 0.0,
  parameter real OFFSET_PER_C      = 0.0,
  parameter real STEP_V            = 2.0e-3,
  parameter real STEP_PER_C        = 0.0,
  parameter real MSB_ERROR_V       = 0.0,
  parameter real FIT_VDD           = 1.2,
  parameter real FIT_TEMP_C        = 27.0,
  parameter real MIN_VDD           = 0.7,
  parameter real INPUT_MIN_V       = 0.3,
  parameter real EXTRA_OFFSET_V    = 0.0
) (
  input  real        vdd,
  input  real        temp_c,
  input  real        inp,
  input  real        inn,
  input  logic       hdr_n,
  input  logic       cmp_clk,
  input  logic [4:0] trim,
  output logic       above
);

  // Threshold of inp - inn. OFFSET_V is the threshold at code 16, and every code
  // above it adds capacitance on the inp side, which raises the threshold. Bit 4
  // weighs 16 steps plus MSB_ERROR_V, so the codes below 16 sit that much lower.
  function automatic real threshold(input real vdd, input real temp_c, input logic [4:0] trim);
    real step;
    step = STEP_V * (1.0 + STEP_PER_C * (temp_c - FIT_TEMP_C));
    return OFFSET_V + EXTRA_OFFSET_V
           + OFFSET_PER_V * (vdd - FIT_VDD)
           + OFFSET_PER_C * (temp_c - FIT_TEMP_C)
           + step * ($itor(trim) - 16.0)
           - (trim[4] ? 0.0 : MSB_ERROR_V);
  endfunction

  logic decision = 1'b0;

  // With both inputs below INPUT_MIN_V the input pair carries no current, so the
  // latch cannot regenerate and reads below
  always @(posedge cmp_clk)
    decision <= hdr_n === 1'b0 && vdd >= MIN_VDD && (inp > INPUT_MIN_V || inn > INPUT_MIN_V)
                && (inp - inn) > threshold(vdd, temp_c, trim);

  // isolation reads below while the header is off
  assign above = decision && hdr_n === 1'b0;

endmodule
