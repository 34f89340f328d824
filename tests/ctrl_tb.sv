// Self-checking testbench for medsup_ctrl with a charge model of the divider and comparator
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 125000.0;  // 8 kHz

  // Divider units, node m parasitic in units, trim step at the comparator input
  localparam real TOP_UNITS    = 12.0;
  localparam real BOTTOM_UNITS = 18.0;
  localparam real NODE_UNITS   = 2.0;
  localparam real TRIM_STEP    = 1.0e-3;

  logic clk = 1'b0;
  logic por_n = 1'b0;
  logic rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk;
  logic [4:0] trim;
  logic above;

  medsup_ctrl dut (
    .clk, .por_n, .above, .rst_n, .bod, .hdr_n, .mrst, .top_a, .top_b, .bot, .hys,
    .cmp_clk, .trim
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Bench conditions
  real vdd = 1.0;
  real vref = 0.6;
  real offset = 0.0;

  // Charge model of node m. Plate voltages are taken when mrst releases node m, and
  // the decision compares node m against vref through the trimmed offset.
  real top_a_start, top_b_start, bot_start, hys_start;
  logic decision = 1'b0;

  function automatic real top_plate(input logic on);
    return on ? vdd : vref;
  endfunction

  function automatic real bottom_plate(input logic on);
    return on ? 0.0 : vref;
  endfunction

  function automatic real trim_offset(input logic [4:0] code);
    return offset + (real'(code) - 16.0) * TRIM_STEP;
  endfunction

  always @(negedge mrst) begin
    top_a_start = top_plate(top_a);
    top_b_start = top_plate(top_b);
    bot_start   = bottom_plate(bot);
    hys_start   = bottom_plate(hys);
  end

  always @(posedge cmp_clk) begin
    real node;
    if (mrst) begin
      node = 0.0;
    end else begin
      node = (TOP_UNITS * (top_plate(top_a) - top_a_start)
            + TOP_UNITS * (top_plate(top_b) - top_b_start)
            + BOTTOM_UNITS * (bottom_plate(bot) - bot_start)
            + (bottom_plate(hys) - hys_start))
           / (2.0 * TOP_UNITS + BOTTOM_UNITS + 1.0 + NODE_UNITS);
    end
    decision = node - trim_offset(trim) > 0.0;
  end

  // The isolation gate reads below while the header is off
  assign above = decision && !hdr_n;

  // Scoring
  int passed = 0;
  int failed = 0;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Copied into a vector first, since Icarus gets $isunknown wrong on a concatenation
  task automatic check_known(input string what);
    logic [13:0] outputs;
    outputs = {rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk, trim};
    check($sformatf("%s: outputs %b have no unknown bit", what, outputs), !$isunknown(outputs));
  endtask

  // Cycle checks. Each call starts just after a rising edge, checks the high half,
  // checks cmp_clk in the low half, and returns just after the next rising edge.
  typedef enum {TRIP, REF, IDLE, SETTLE, STEP} cycle_t;

  task automatic expect_cycle(input string where, input cycle_t kind, input int cycle,
                              input logic hys_on);
    logic [5:0] want;
    logic       want_cmp;
    case (kind)
      TRIP:    want = cycle == 0 ? 6'b010000 : cycle == 1 ? 6'b000000 : {5'b00111, hys_on};
      REF:     want = cycle == 0 ? 6'b011010 : cycle == 1 ? 6'b001010 : 6'b000000;
      IDLE:    want = 6'b110000;
      default: want = 6'b011110;
    endcase
    want_cmp = kind == STEP || ((kind == TRIP || kind == REF) && cycle == 2);

    check($sformatf("%s cycle %0d outputs %b, expected %b", where, cycle,
                    {hdr_n, mrst, top_a, top_b, bot, hys}, want),
          {hdr_n, mrst, top_a, top_b, bot, hys} === want);
    check($sformatf("%s cycle %0d cmp_clk low while clk high", where, cycle), cmp_clk === 1'b0);
    @(negedge clk);
    #1;
    check($sformatf("%s cycle %0d cmp_clk %b", where, cycle, cmp_clk), cmp_clk === want_cmp);
    @(posedge clk);
    #1;
  endtask

  task automatic expect_sample(input string where, input cycle_t kind, input logic hys_on);
    for (int cycle = 0; cycle < 3; cycle++)
      expect_cycle(where, kind, cycle, hys_on);
  endtask

  task automatic expect_idle(input string where);
    for (int cycle = 3; cycle < 8; cycle++)
      expect_cycle(where, IDLE, cycle, 1'b0);
  endtask

  task automatic expect_frame(input string where, input cycle_t kind, input logic hys_on);
    expect_sample(where, kind, hys_on);
    expect_idle(where);
  endtask

  // Reference SAR on the same comparator model
  function automatic logic [4:0] sar_result();
    logic [4:0] code = 5'd16;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      if (!(0.0 - trim_offset(code) > 0.0))
        code[bit_index] = 1'b0;
    end
    return code;
  endfunction

  task automatic expect_trim(input string where, input logic [4:0] final_code);
    logic [4:0] code = 5'd16;
    check($sformatf("%s model lands on code %0d", where, final_code), sar_result() == final_code);
    check($sformatf("%s settle code %0d", where, trim), trim === 5'd16);
    expect_cycle({where, " settle"}, SETTLE, 0, 1'b0);
    for (int step = 1; step <= 5; step++) begin
      code[5 - step] = 1'b1;
      check($sformatf("%s step %0d code %0d, expected %0d", where, step, trim, code),
            trim === code);
      code[5 - step] = final_code[5 - step];
      expect_cycle({where, " step"}, STEP, step, 1'b0);
    end
    check($sformatf("%s final code %0d, expected %0d", where, trim, final_code),
          trim === final_code);
  endtask

  task automatic expect_flags(input string where, input logic want_rst_n, input logic want_bod);
    check($sformatf("%s rst_n %b bod %b, expected %b %b", where, rst_n, bod, want_rst_n, want_bod),
          rst_n === want_rst_n && bod === want_bod);
  endtask

  // Power-on: reset asserted with the clock running, released just after an edge
  task automatic power_on();
    por_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check_known("in reset");
    expect_flags("in reset", 1'b0, 1'b0);
    check($sformatf("reset code %0d", trim), trim === 5'd16);
    #1000;
    por_n = 1'b1;
  endtask

  // Start-up to RUN from WAIT with the current conditions
  task automatic start_up(input string where, input logic [4:0] code);
    expect_sample({where, " WAIT"}, TRIP, 1'b1);
    expect_trim({where, " TRIM"}, code);
    expect_flags({where, " after trim"}, 1'b0, 1'b0);
    expect_frame({where, " CONFIRM reference"}, REF, 1'b0);
    expect_sample({where, " CONFIRM trip"}, TRIP, 1'b1);
    expect_flags({where, " released"}, 1'b1, 1'b0);
    expect_idle({where, " released"});
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);

    // Untrimmable offsets, low then high, then a retry that lands on 21
    vdd = 1.0;
    vref = 0.6;
    offset = 16.5e-3;
    power_on();
    expect_frame("WAIT below trip", TRIP, 1'b1);
    expect_flags("WAIT below trip", 1'b0, 1'b0);
    expect_frame("WAIT below trip", TRIP, 1'b1);

    vdd = 1.2;
    expect_sample("WAIT offset high", TRIP, 1'b1);
    expect_trim("TRIM offset high", 5'd0);
    expect_flags("code 0 keeps reset", 1'b0, 1'b0);

    offset = -20.0e-3;
    expect_sample("WAIT offset low", TRIP, 1'b1);
    expect_trim("TRIM offset low", 5'd31);
    expect_flags("code 31 keeps reset", 1'b0, 1'b0);

    offset = -5.5e-3;
    start_up("first start-up", 5'd21);

    // RUN holds above the falling trip
    expect_frame("RUN at 1.2 V", TRIP, 1'b0);
    vdd = 1.06;
    expect_frame("RUN at 1.06 V", TRIP, 1'b0);
    expect_flags("RUN at 1.06 V", 1'b1, 1'b0);
    check("code kept in RUN", trim === 5'd21);

    // Brown-out, a failing trip check, then recovery
    vdd = 1.0;
    expect_sample("RUN at 1.0 V", TRIP, 1'b0);
    expect_flags("brown-out flagged", 1'b0, 1'b1);
    expect_idle("brown-out flagged");
    expect_frame("BROWNOUT reference", REF, 1'b0);
    expect_frame("BROWNOUT trip at 1.0 V", TRIP, 1'b1);
    expect_flags("BROWNOUT trip at 1.0 V", 1'b0, 1'b1);
    expect_frame("BROWNOUT reference again", REF, 1'b0);
    vdd = 1.2;
    expect_sample("BROWNOUT trip at 1.2 V", TRIP, 1'b1);
    expect_flags("recovered", 1'b1, 1'b0);
    expect_idle("recovered");
    expect_frame("RUN after recovery", TRIP, 1'b0);

    // Brown-out with a collapsed reference: the reference check repeats
    vdd = 1.0;
    expect_frame("RUN at 1.0 V", TRIP, 1'b0);
    vref = 0.3;
    expect_frame("BROWNOUT reference at 0.3 V", REF, 1'b0);
    vdd = 1.2;
    expect_frame("BROWNOUT reference at 0.3 V", REF, 1'b0);
    expect_flags("BROWNOUT held", 1'b0, 1'b1);
    vref = 0.6;
    expect_frame("BROWNOUT reference restored", REF, 1'b0);
    expect_sample("BROWNOUT trip", TRIP, 1'b1);
    expect_flags("recovered again", 1'b1, 1'b0);
    expect_idle("recovered again");

    // Reset in RUN clears every register at once
    #(PERIOD / 4.0);
    por_n = 1'b0;
    #1;
    check_known("after por_n in RUN");
    expect_flags("after por_n in RUN", 1'b0, 1'b0);
    check("code reset to 16", trim === 5'd16);

    // Late reference: CONFIRM fails its reference check and keeps the code
    vdd = 1.2;
    vref = 0.2;
    offset = -5.5e-3;
    @(posedge clk);
    #1;
    power_on();
    expect_sample("WAIT late reference", TRIP, 1'b1);
    expect_trim("TRIM late reference", 5'd21);
    expect_frame("CONFIRM reference at 0.2 V", REF, 1'b0);
    expect_flags("CONFIRM failed", 1'b0, 1'b0);
    vref = 0.6;
    check("code kept in WAIT", trim === 5'd21);
    start_up("second start-up", 5'd21);

    // CONFIRM trip check failing between the trips, then a clean start
    por_n = 1'b0;
    #1000;
    @(posedge clk);
    #1;
    power_on();
    expect_sample("WAIT", TRIP, 1'b1);
    expect_trim("TRIM", 5'd21);
    expect_frame("CONFIRM reference", REF, 1'b0);
    vdd = 1.06;
    expect_frame("CONFIRM trip at 1.06 V", TRIP, 1'b1);
    expect_flags("CONFIRM trip failed", 1'b0, 1'b0);
    expect_frame("WAIT at 1.06 V", TRIP, 1'b1);
    vdd = 1.2;
    start_up("third start-up", 5'd21);
    check_known("end");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "medsup_ctrl testbench failed");
    $finish;
  end

endmodule
