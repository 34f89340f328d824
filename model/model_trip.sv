// Trip search on the model: the controller's own trim, then bisection of VDD as in benches/trip.sp
`timescale 1ns / 1ps

module model_trip;

  real vdd = 0.0;
  real vref = 0.0;
  real temp_c = 27.0;
  real vtrim = 1.2;
  real trip_temp_c;
  real fall_low = 1.0;
  real fall_high = 1.1024;
  int fall_steps = 10;
  int code;
  logic rst_n, bod;
  logic [4:0] trim;

  medsup_model `ifdef MEDSUP_MODEL_PARAMS `MEDSUP_MODEL_PARAMS `endif dut (
    .vdd, .vref, .temp_c, .rst_n, .bod, .trim
  );

  // the reference follows min(vdd, 0.6 V), as on the transistor benches
  always @(vdd) vref = vdd < 0.6 ? vdd : 0.6;

  task automatic cycles(input int count);
    repeat (count) @(posedge dut.clk);
  endtask

  // waits at most limit cycles for rst_n (or bod) to go high, and stops the run if it never does
  task automatic expect_high(input bit flag, input int limit, input string what);
    int waited;
    waited = 0;
    while ((flag ? bod : rst_n) !== 1'b1) begin
      if (waited == limit) begin
        $display("error: %s not seen within %0d cycles at vdd = %.4f", what, limit, vdd);
        $finish(1);
      end
      @(posedge dut.clk);
      waited++;
    end
  endtask

  real low, high, middle;

  initial begin
    if (!$value$plusargs("vtrim=%f", vtrim)) vtrim = 1.2;
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("trip_temp=%f", trip_temp_c)) trip_temp_c = temp_c;
    void'($value$plusargs("fall_low=%f", fall_low));
    void'($value$plusargs("fall_high=%f", fall_high));
    void'($value$plusargs("fall_steps=%d", fall_steps));

    // power-up in 100 us, then the controller's trim and release
    for (int step = 1; step <= 100; step++) begin
      #1000;
      vdd = vtrim * step / 100.0;
    end
    expect_high(0, 400, "release");
    $display("code = %0d", trim);
    temp_c = trip_temp_c;

    // A forced code goes to the comparator alone, after the controller's own trim,
    // and only the falling trip is searched, because the rising one can leave the
    // window at the ends of the range.
    if ($value$plusargs("code=%d", code)) begin
      force dut.comparator.trim = code[4:0];
      $display("forced_code = %0d", code);
    end

    // falling trip: a frame at each VDD, with a recovery at vtrim after every brown-out
    low = fall_low;
    high = fall_high;
    repeat (fall_steps) begin
      middle = (low + high) / 2.0;
      vdd = middle;
      cycles(9);
      if (bod) begin
        low = middle;
        vdd = vtrim;
        expect_high(0, 40, "recovery");
      end else begin
        high = middle;
      end
    end
    $display("fall_v = %.6f", (low + high) / 2.0);
    if ($test$plusargs("code=")) $finish(0);

    // rising trip: from a brown-out, three frames at each VDD
    low = 1.03;
    high = 1.1324;
    vdd = 1.0;
    expect_high(1, 16, "brown-out");
    repeat (10) begin
      middle = (low + high) / 2.0;
      vdd = middle;
      cycles(24);
      if (rst_n) begin
        high = middle;
        vdd = 1.0;
        expect_high(1, 16, "brown-out");
      end else begin
        low = middle;
      end
    end
    $display("rise_v = %.6f", (low + high) / 2.0);
    $finish(0);
  end

endmodule
