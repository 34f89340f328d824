// Ramps and dips on the model, fixed seed, with the reset invariants checked throughout
`timescale 1ns / 1ps

module model_sweep;

  localparam real HOLD_V      = 0.7;
  localparam real REARM_V     = 0.6;
  localparam real RELEASE_MIN = 1.05;
  localparam real TRIP_LOW    = 1.025;
  localparam real GOOD_V      = 1.12;
  localparam real LATENCY_NS  = 5.0e6;
  localparam real RELEASE_NS  = 15.0e6;

  real vdd = 0.0;
  real vref = 0.0;
  real temp_c = 27.0;
  logic rst_n, bod;
  logic [4:0] trim;

  medsup_model `ifdef MEDSUP_MODEL_PARAMS `MEDSUP_MODEL_PARAMS `endif dut (
    .vdd, .vref, .temp_c, .rst_n, .bod, .trim
  );

  always @(vdd) vref = vdd < 0.6 ? vdd : 0.6;

  int cases = 1000;
  int seed = 1;
  int broken = 0;
  int number = 0;
  string step = "";

  task automatic fail(input string what);
    broken++;
    $display("broken: case %0d (%s) at %.3f ms, vdd = %.4f: %s", number, step, $realtime / 1e6, vdd, what);
  endtask

  // Held from 0.7 V until a release, and never released below 1.05 V. A ramp starts
  // only below 0.6 V, the lowest power-on reset fall allowed: a dip that stays above
  // it may leave the power-on reset released, and a dip shorter than a frame is not
  // sampled, so it falls under the latency rule below instead.
  logic released = 1'b0;

  always @(vdd) begin
    if (vdd < REARM_V) released = 1'b0;
    else if (vdd >= HOLD_V && !released && rst_n !== 1'b0) fail("reset not held");
  end

  always @(posedge rst_n) begin
    if (vdd < RELEASE_MIN) fail("released below 1.05 V");
    released = 1'b1;
  end

  // asserted within the latency once the supply has stayed below the lowest trip
  realtime below_since = -1.0;

  always @(vdd) begin
    if (vdd < TRIP_LOW && vdd >= HOLD_V) begin
      if (below_since < 0) below_since = $realtime;
    end else begin
      below_since = -1.0;
    end
  end

  initial forever begin
    #100000;
    if (below_since >= 0 && rst_n === 1'b1 && $realtime - below_since > LATENCY_NS)
      fail("not asserted within 5 ms of a fall below 1.025 V");
  end

  // a straight move of vdd in about a thousand steps
  task automatic move(input real target, input real duration_ns);
    real start;
    int steps;
    start = vdd;
    steps = duration_ns < 1000.0 ? 1 : 1000;
    for (int k = 1; k <= steps; k++) begin
      #(duration_ns / steps);
      vdd = start + (target - start) * k / steps;
    end
  endtask

  function automatic real log_uniform(input real low, input real high);
    return low * ((high / low) ** ($urandom_range(0, 100000) / 100000.0));
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($urandom_range(0, 100000) / 100000.0);
  endfunction

  initial begin
    real top, rate_ns, good_at, depth, length_ns;
    void'($value$plusargs("cases=%d", cases));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("temp=%f", temp_c));
    void'($urandom(seed));

    for (number = 1; number <= cases; number++) begin
      top = uniform(1.12, 1.32);

      // power-up at a rate from 10 us to 100 ms for the full swing
      step = "ramp";
      rate_ns = log_uniform(1.0e4, 1.0e8);
      move(top, rate_ns * top / 1.2);
      good_at = $realtime;
      while (rst_n !== 1'b1 && $realtime - good_at < RELEASE_NS) #10000;
      if (rst_n !== 1'b1) fail("not released within 15 ms");
      #(uniform(0.0, 2.0e6));

      // a dip: depth, edges and length drawn, back to the top
      step = "dip";
      depth = uniform(0.3, 1.1);
      move(depth, log_uniform(1.0e4, 1.0e8) * (top - depth) / 1.2);
      length_ns = log_uniform(1.0e4, 2.0e7);
      #(length_ns);
      move(top, log_uniform(1.0e4, 1.0e8) * (top - depth) / 1.2);
      good_at = $realtime;
      while (rst_n !== 1'b1 && $realtime - good_at < RELEASE_NS) #10000;
      if (rst_n !== 1'b1) fail("not released within 15 ms of the dip");

      // power-down and off
      step = "off";
      move(0.0, log_uniform(1.0e4, 1.0e8) * top / 1.2);
      #(uniform(1.0e5, 2.0e6));
    end

    $display("cases = %0d", cases);
    $display("broken = %0d", broken);
    $finish(0);
  end

endmodule
