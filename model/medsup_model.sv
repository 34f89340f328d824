// medsup_model #(corner parameters, EXTRA_OFFSET_V) (input real vdd, vref, temp_c; output logic rst_n, bod; output logic [4:0] trim)
// Volts, degrees C and 1 ns time units; corner parameters come from model/corners/CORNER.svh as `MEDSUP_MODEL_PARAMS.
`timescale 1ns / 1ps

module medsup_model #(
  // divider, capacitances on node m
  parameter real DIVIDER_TOP_A_F       = 12 * 20.0e-15,
  parameter real DIVIDER_TOP_B_F       = 12 * 20.0e-15,
  parameter real DIVIDER_BOTTOM_F      = 18 * 20.0e-15,
  parameter real DIVIDER_HYS_F         = 1 * 20.0e-15,
  parameter real DIVIDER_PARASITIC_F   = 60.0e-15,
  parameter real DIVIDER_INJECTION_V   = 0.0,

  // comparator, thresholds of m - vref
  parameter real COMPARATOR_OFFSET_V     = 0.0,
  parameter real COMPARATOR_OFFSET_PER_V = 0.0,
  parameter real COMPARATOR_OFFSET_PER_C = 0.0,
  parameter real COMPARATOR_STEP_V       = 2.0e-3,
  parameter real COMPARATOR_STEP_PER_C   = 0.0,
  parameter real COMPARATOR_MSB_ERROR_V  = 0.0,
  parameter real COMPARATOR_FIT_VDD      = 1.2,
  parameter real COMPARATOR_MIN_VDD      = 0.7,

  // power-on reset
  parameter real POR_RELEASE_V = 0.9,
  parameter real POR_FALL_V    = 0.75,

  // oscillator
  parameter real OSC_FREQUENCY_HZ = 8.0e3,
  parameter real OSC_PER_V        = 0.0,
  parameter real OSC_PER_C        = 0.0,
  parameter real OSC_FIT_VDD      = 1.2,
  parameter real OSC_START_V      = 0.5,

  // temperature of the block fits
  parameter real FIT_TEMP_C = 27.0,

  // added comparator offset, for benches that push the trim out of range
  parameter real EXTRA_OFFSET_V = 0.0
) (
  input  real        vdd,
  input  real        vref,
  input  real        temp_c,
  output logic       rst_n,
  output logic       bod,
  output logic [4:0] trim
);

  logic clk, por_n, above;
  logic hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk;
  real  m;

  por_model #(
    .RELEASE_V(POR_RELEASE_V),
    .FALL_V   (POR_FALL_V)
  ) por (
    .vdd, .por_n
  );

  osc_model #(
    .FREQUENCY_HZ(OSC_FREQUENCY_HZ),
    .PER_V       (OSC_PER_V),
    .PER_C       (OSC_PER_C),
    .FIT_VDD     (OSC_FIT_VDD),
    .FIT_TEMP_C  (FIT_TEMP_C),
    .START_V     (OSC_START_V)
  ) osc (
    .vdd, .temp_c, .clk
  );

  divider_model #(
    .TOP_A_F    (DIVIDER_TOP_A_F),
    .TOP_B_F    (DIVIDER_TOP_B_F),
    .BOTTOM_F   (DIVIDER_BOTTOM_F),
    .HYS_F      (DIVIDER_HYS_F),
    .PARASITIC_F(DIVIDER_PARASITIC_F),
    .INJECTION_V(DIVIDER_INJECTION_V)
  ) divider (
    .vdd, .vref, .mrst, .top_a, .top_b, .bot, .hys, .m
  );

  comparator_model #(
    .OFFSET_V      (COMPARATOR_OFFSET_V),
    .OFFSET_PER_V  (COMPARATOR_OFFSET_PER_V),
    .OFFSET_PER_C  (COMPARATOR_OFFSET_PER_C),
    .STEP_V        (COMPARATOR_STEP_V),
    .STEP_PER_C    (COMPARATOR_STEP_PER_C),
    .MSB_ERROR_V   (COMPARATOR_MSB_ERROR_V),
    .FIT_VDD       (COMPARATOR_FIT_VDD),
    .FIT_TEMP_C    (FIT_TEMP_C),
    .MIN_VDD       (COMPARATOR_MIN_VDD),
    .EXTRA_OFFSET_V(EXTRA_OFFSET_V)
  ) comparator (
    .vdd, .temp_c, .inp(m), .inn(vref), .hdr_n, .cmp_clk, .trim, .above
  );

  medsup_ctrl controller (
    .clk, .por_n, .above, .rst_n, .bod, .hdr_n, .mrst, .top_a, .top_b, .bot, .hys,
    .cmp_clk, .trim
  );

endmodule
