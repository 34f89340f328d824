// Ring oscillator: frequency linear in temperature and supply
`timescale 1ns / 1ps

module osc_model #(
  parameter real FREQUENCY_HZ  = 8.0e3,
  parameter real PER_V         = 0.0,
  parameter real PER_C         = 0.0,
  parameter real FIT_VDD       = 1.2,
  parameter real FIT_TEMP_C    = 27.0,
  parameter real START_V       = 0.5
) (
  input  real  vdd,
  input  real  temp_c,
  output logic clk
);

  // relative coefficients: f = F0 (1 + PER_V (vdd - V0)) (1 + PER_C (T - T0))
  function automatic real frequency(input real vdd, input real temp_c);
    return FREQUENCY_HZ * (1.0 + PER_V * (vdd - FIT_VDD)) * (1.0 + PER_C * (temp_c - FIT_TEMP_C));
  endfunction

  initial begin
    clk = 1'b0;
    forever begin
      wait (vdd >= START_V);
      #(0.5e9 / frequency(vdd, temp_c));
      clk = vdd >= START_V && !clk;
    end
  end

endmodule
