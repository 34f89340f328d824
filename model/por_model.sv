// Power-on reset: release on a rising supply, re-assert on a falling one
`timescale 1ns / 1ps

module por_model #(
  parameter real RELEASE_V = 0.9,
  parameter real FALL_V    = 0.75
) (
  input  real  vdd,
  output logic por_n
);

  // Low from 1 ns, not from time 0, so that the controller's flops are already
  // waiting for the falling edge. The output then follows only changes of vdd.
  initial #1 por_n = 1'b0;

  always @(vdd) begin
    if (vdd >= RELEASE_V)
      por_n = 1'b1;
    else if (vdd < FALL_V)
      por_n = 1'b0;
  end

endmodule
