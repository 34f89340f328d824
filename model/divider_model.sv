// Switched-capacitor divider: charge sharing on node m
`timescale 1ns / 1ps

module divider_model #(
  parameter real UNIT_F         = 20.0e-15,
  parameter real TOP_A_F        = 12 * 20.0e-15,
  parameter real TOP_B_F        = 12 * 20.0e-15,
  parameter real BOTTOM_F       = 18 * 20.0e-15,
  parameter real HYS_F          = 1 * 20.0e-15,
  parameter real PARASITIC_F    = 60.0e-15,
  parameter real INJECTION_V    = 0.0
) (
  input  real  vdd,
  input  real  vref,
  input  logic mrst,
  input  logic top_a,
  input  logic top_b,
  input  logic bot,
  input  logic hys,
  output real  m
);

  localparam real TOTAL_F = TOP_A_F + TOP_B_F + BOTTOM_F + HYS_F + PARASITIC_F;

  // plates: vref at rest, the rails when switched
  real plate_a, plate_b, plate_c, plate_h;

  always @* begin
    plate_a = top_a ? vdd : vref;
    plate_b = top_b ? vdd : vref;
    plate_c = bot ? 0.0 : vref;
    plate_h = hys ? 0.0 : vref;
  end

  // Charge on node m, held from the moment the reset switch opens. The parasitic
  // capacitance goes to nodes that do not move during a frame, taken as ground.
  real plates, charge;

  always @* plates = TOP_A_F * plate_a + TOP_B_F * plate_b + BOTTOM_F * plate_c + HYS_F * plate_h;

  always @(negedge mrst)
    charge = TOTAL_F * (vref + INJECTION_V) - plates;

  always @* begin
    if (mrst !== 1'b0)
      m = vref;
    else
      m = (charge + plates) / TOTAL_F;
  end

endmodule
