// Self-checking testbench for medsup_ctrl with a charge model of the divider and comparator
`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD = 125000.0;  // 8 kHz

  // Divider units, node m parasitic in units, trim step at the comparator input
  localparam real TOP_UNITS    = 12.0;
  localparam real BOTTOM_UNITS = 18.0;
  localparam real NODE_UNITS   = 2.0;
  localparam real TRIM_STEP    = 1.0e-3;

  // With both inputs below this the input pair carries no current, so the latch
  // cannot regenerate and reads below
  localparam real INPUT_MIN = 0.3;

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
    decision = (vref + node > INPUT_MIN || vref > INPUT_MIN) && node - trim_offset(trim) > 0.0;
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

  // Expected {hdr_n, mrst, top_a, top_b, bot, hys} and cmp_clk in each cycle of the
  // count. CHECK is every mode before release but TRIM: a trip check in cycles 0 to 3
  // and a reference check in cycles 4 to 7.
  typedef enum {CHECK, RUN, TRIM} phase_t;

  function automatic logic [6:0] expected(input phase_t phase, input int cycle);
    case (phase)
      CHECK:
        case (cycle)
          0:       return 7'b010000_0;
          1:       return 7'b000000_0;
          2:       return 7'b001111_1;
          3:       return 7'b011111_0;
          4:       return 7'b011010_0;
          5:       return 7'b001010_0;
          6:       return 7'b000000_1;
          default: return 7'b010000_0;
        endcase
      RUN:
        case (cycle)
          0:       return 7'b010000_0;
          1:       return 7'b000000_0;
          2:       return 7'b001110_1;
          3:       return 7'b011110_0;
          default: return 7'b110000_0;
        endcase
      default:
        return {6'b011110, cycle >= 6 || cycle <= 2};
    endcase
  endfunction

  // Cycle checks. The bench follows the count in cycle. Each call starts just after a
  // rising edge, checks the high half, checks cmp_clk in the low half, and returns
  // just after the next rising edge.
  int cycle = 0;
  int cycles_run = 0;

  task automatic step(input string where, input phase_t phase);
    logic [6:0] want;
    want = expected(phase, cycle);
    check($sformatf("%s cycle %0d outputs %b, expected %b", where, cycle,
                    {hdr_n, mrst, top_a, top_b, bot, hys}, want[6:1]),
          {hdr_n, mrst, top_a, top_b, bot, hys} === want[6:1]);
    check($sformatf("%s cycle %0d cmp_clk low while clk high", where, cycle), cmp_clk === 1'b0);
    @(negedge clk);
    #1;
    check($sformatf("%s cycle %0d cmp_clk %b", where, cycle, cmp_clk), cmp_clk === want[0]);
    @(posedge clk);
    #1;
    cycle = (cycle + 1) % 8;
    cycles_run++;
  endtask

  // Steps up to and including cycle last
  task automatic through(input string where, input phase_t phase, input int last);
    do
      step(where, phase);
    while (cycle != (last + 1) % 8);
  endtask

  task automatic expect_flags(input string where, input logic want_rst_n, input logic want_bod);
    check($sformatf("%s rst_n %b bod %b, expected %b %b", where, rst_n, bod, want_rst_n, want_bod),
          rst_n === want_rst_n && bod === want_bod);
  endtask

  // Reference SAR on the same comparator model
  function automatic logic [4:0] sar_result();
    logic [4:0] code = 5'd16;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      if (!(vref > INPUT_MIN && 0.0 - trim_offset(code) > 0.0))
        code[bit_index] = 1'b0;
    end
    return code;
  endfunction

  // TRIM from cycle 3 to cycle 2: three cycles to settle, then one SAR step a cycle
  task automatic expect_trim(input string where, input logic [4:0] final_code);
    logic [4:0] code = 5'd16;
    check($sformatf("%s model lands on code %0d", where, final_code), sar_result() == final_code);
    through({where, " settle"}, TRIM, 5);
    for (int step_index = 0; step_index < 5; step_index++) begin
      code[4 - step_index] = 1'b1;
      check($sformatf("%s step %0d code %0d, expected %0d", where, step_index + 1, trim, code),
            trim === code);
      code[4 - step_index] = final_code[4 - step_index];
      step({where, " step"}, TRIM);
    end
    check($sformatf("%s final code %0d, expected %0d", where, trim, final_code),
          trim === final_code);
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
    cycle = 0;
  endtask

  // A reference check and a trip check that both pass, the trim, and the same two
  // checks again before release
  task automatic start_up(input string where, input logic [4:0] code);
    through({where, " WAIT reference"}, CHECK, 6);
    through({where, " WAIT trip"}, CHECK, 2);
    expect_trim({where, " TRIM"}, code);
    expect_flags({where, " after trim"}, 1'b0, 1'b0);
    through({where, " CONFIRM reference"}, CHECK, 6);
    through({where, " CONFIRM trip"}, CHECK, 2);
    expect_flags({where, " released"}, 1'b1, 1'b0);
  endtask

  int released_after;

  initial begin
    $timeformat(-9, 0, "", 0);

    // Untrimmable offsets, high then low, then a retry that lands on 21
    vdd = 1.0;
    vref = 0.6;
    offset = 16.5e-3;
    power_on();
    through("WAIT below trip", CHECK, 7);
    through("WAIT below trip", CHECK, 2);
    expect_flags("WAIT below trip", 1'b0, 1'b0);
    through("WAIT below trip", CHECK, 2);

    vdd = 1.2;
    through("WAIT offset high", CHECK, 2);
    expect_trim("TRIM offset high", 5'd0);
    expect_flags("code 0 keeps reset", 1'b0, 1'b0);

    offset = -20.0e-3;
    through("WAIT offset low", CHECK, 2);
    expect_trim("TRIM offset low", 5'd31);
    expect_flags("code 31 keeps reset", 1'b0, 1'b0);

    offset = -5.5e-3;
    start_up("first start-up", 5'd21);

    // RUN holds above the falling trip
    through("RUN at 1.2 V", RUN, 2);
    vdd = 1.06;
    through("RUN at 1.06 V", RUN, 2);
    expect_flags("RUN at 1.06 V", 1'b1, 1'b0);
    check("code kept in RUN", trim === 5'd21);

    // Brown-out, a failing trip check, then recovery without a new trim
    vdd = 1.0;
    through("RUN at 1.0 V", RUN, 2);
    expect_flags("brown-out flagged", 1'b0, 1'b1);
    through("BROWNOUT reference", CHECK, 6);
    through("BROWNOUT trip at 1.0 V", CHECK, 2);
    expect_flags("BROWNOUT trip at 1.0 V", 1'b0, 1'b1);
    through("BROWNOUT reference again", CHECK, 6);
    vdd = 1.2;
    through("BROWNOUT trip at 1.2 V", CHECK, 2);
    expect_flags("recovered", 1'b1, 1'b0);
    check("code kept through the brown-out", trim === 5'd21);
    through("RUN after recovery", RUN, 2);

    // Brown-out with a collapsed reference: a passing trip check does not count
    // until a reference check has passed again
    vdd = 1.0;
    through("RUN at 1.0 V", RUN, 2);
    vref = 0.3;
    through("BROWNOUT reference at 0.3 V", CHECK, 6);
    vdd = 1.2;
    through("BROWNOUT trip with the reference at 0.3 V", CHECK, 2);
    expect_flags("BROWNOUT held", 1'b0, 1'b1);
    vref = 0.6;
    through("BROWNOUT reference restored", CHECK, 6);
    through("BROWNOUT trip", CHECK, 2);
    expect_flags("recovered again", 1'b1, 1'b0);
    through("RUN", RUN, 3);

    // Reset in RUN clears every register at once
    #(PERIOD / 4.0);
    por_n = 1'b0;
    #1;
    check_known("after por_n in RUN");
    expect_flags("after por_n in RUN", 1'b0, 1'b0);
    check("code reset to 16", trim === 5'd16);

    // Late reference: with vref at 0 V the trip check reads above (node m near
    // 0.64 V against 0 V) and the reference check below. A controller that trimmed
    // after that trip check would take its first SAR step with both inputs at 0 V and
    // the rest after the reference arrives in cycle 7, and end at code 15. Here the
    // trim must wait for a passing reference check and land where the offset puts it.
    vdd = 1.2;
    vref = 0.0;
    offset = -5.5e-3;
    @(posedge clk);
    #1;
    power_on();
    through("WAIT trip without reference", CHECK, 2);
    check("trip check reads above without reference", above === 1'b1);
    through("WAIT reference without reference", CHECK, 6);
    check("reference check reads below without reference", above === 1'b0);
    expect_flags("WAIT without reference", 1'b0, 1'b0);
    check("code untouched without reference", trim === 5'd16);
    vref = 0.6;
    through("WAIT trip just after the reference arrived", CHECK, 2);
    check("that trip check read above", above === 1'b1);
    start_up("late reference", 5'd21);

    // Reference lost during the trim: the code comes out low, CONFIRM fails its
    // reference check, WAIT keeps that code, and the next trim repairs it
    por_n = 1'b0;
    #1000;
    @(posedge clk);
    #1;
    power_on();
    through("WAIT", CHECK, 6);
    through("WAIT", CHECK, 2);
    through("TRIM settle", TRIM, 5);
    step("TRIM step 1", TRIM);
    step("TRIM step 2", TRIM);
    step("TRIM step 3", TRIM);
    vref = 0.2;
    step("TRIM step 4 without reference", TRIM);
    step("TRIM step 5 without reference", TRIM);
    check($sformatf("code %0d with the reference lost, expected 20", trim), trim === 5'd20);
    through("CONFIRM reference at 0.2 V", CHECK, 6);
    through("CONFIRM trip with the reference at 0.2 V", CHECK, 2);
    expect_flags("CONFIRM failed", 1'b0, 1'b0);
    check("code kept in WAIT", trim === 5'd20);
    vref = 0.6;
    start_up("trim repaired", 5'd21);

    // CONFIRM trip check failing between the trips, then a clean start
    por_n = 1'b0;
    #1000;
    @(posedge clk);
    #1;
    power_on();
    through("WAIT", CHECK, 6);
    through("WAIT", CHECK, 2);
    expect_trim("TRIM", 5'd21);
    through("CONFIRM reference", CHECK, 6);
    vdd = 1.06;
    through("CONFIRM trip at 1.06 V", CHECK, 2);
    expect_flags("CONFIRM trip failed", 1'b0, 1'b0);
    through("WAIT at 1.06 V", CHECK, 6);
    through("WAIT at 1.06 V", CHECK, 2);
    expect_flags("WAIT at 1.06 V", 1'b0, 1'b0);
    vdd = 1.2;
    start_up("third start-up", 5'd21);

    // Start-up counts. The worst case has the supply become good just after a
    // reference check that failed: the trip check after it is ignored, and 28 cycles
    // pass before release. With the reference check passing first it takes 24.
    vdd = 1.2;
    vref = 0.0;
    por_n = 1'b0;
    #1000;
    @(posedge clk);
    #1;
    power_on();
    through("WAIT without reference", CHECK, 6);
    vref = 0.6;
    cycles_run = 0;
    start_up("worst start-up", 5'd21);
    released_after = cycles_run;
    check($sformatf("worst start-up took %0d cycles, expected 28", released_after),
          released_after == 28);

    vdd = 1.0;
    por_n = 1'b0;
    #1000;
    @(posedge clk);
    #1;
    power_on();
    through("WAIT below trip", CHECK, 7);
    through("WAIT below trip", CHECK, 2);
    vdd = 1.2;
    cycles_run = 0;
    through("supply good", CHECK, 6);
    through("supply good", CHECK, 2);
    expect_trim("supply good TRIM", 5'd21);
    through("supply good CONFIRM", CHECK, 6);
    through("supply good CONFIRM", CHECK, 2);
    expect_flags("supply good released", 1'b1, 1'b0);
    check($sformatf("start-up took %0d cycles, expected 24", cycles_run), cycles_run == 24);
    check_known("end");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "medsup_ctrl testbench failed");
    $finish;
  end

endmodule
