// Self-checking bench of the controller around the real-number model. The bench drives
// the supply, the reference and the temperature, the model's power-on reset and
// oscillator run the controller, and every cycle's switch outputs are checked against
// the count. Unknown outputs after the first power-on reset are counted on their own.
`timescale 1ns / 1ps

module logic_tb #(
  // comparator offset of this run; the logic bench script runs three of them
  parameter real OFFSET_V = -5.5e-3
);

  // Analog conditions. A 1 mV trim step puts the trim range at about -16 to +15 mV,
  // so -5.5 mV lands on code 21, and 16.5 and -20 mV are out of range.
  localparam real TRIM_STEP_V = 1.0e-3;
  localparam real VDD_GOOD    = 1.2;
  localparam real VDD_RUN_LOW = 1.1;
  localparam real VDD_BROWN   = 1.0;

  real vdd = 0.0;
  real vref = 0.0;
  real temp_c = 27.0;
  logic rst_n, bod;
  logic [4:0] trim;

  medsup_model dut (
    .vdd, .vref, .temp_c, .rst_n, .bod, .trim
  );

  // nominal blocks: ideal 20 fF units, no supply or temperature terms, a 0.9 V
  // release and a 0.75 V fall
  defparam dut.DIVIDER_TOP_A_F         = 12 * 20.0e-15;
  defparam dut.DIVIDER_TOP_B_F         = 12 * 20.0e-15;
  defparam dut.DIVIDER_BOTTOM_F        = 18 * 20.0e-15;
  defparam dut.DIVIDER_HYS_F           = 1 * 20.0e-15;
  defparam dut.DIVIDER_PARASITIC_F     = 60.0e-15;
  defparam dut.DIVIDER_INJECTION_V     = 0.0;
  defparam dut.COMPARATOR_OFFSET_V     = 0.0;
  defparam dut.COMPARATOR_OFFSET_PER_V = 0.0;
  defparam dut.COMPARATOR_OFFSET_PER_C = 0.0;
  defparam dut.COMPARATOR_STEP_V       = TRIM_STEP_V;
  defparam dut.COMPARATOR_STEP_PER_C   = 0.0;
  defparam dut.COMPARATOR_MSB_ERROR_V  = 0.0;
  defparam dut.EXTRA_OFFSET_V          = OFFSET_V;
  defparam dut.POR_RELEASE_V           = 0.9;
  defparam dut.POR_FALL_V              = 0.75;
  defparam dut.OSC_FREQUENCY_HZ        = 8.0e3;
  defparam dut.OSC_PER_V               = 0.0;
  defparam dut.OSC_PER_C               = 0.0;

  wire clk     = dut.clk;
  wire por_n   = dut.por_n;
  wire hdr_n   = dut.hdr_n;
  wire mrst    = dut.mrst;
  wire top_a   = dut.top_a;
  wire top_b   = dut.top_b;
  wire bot     = dut.bot;
  wire hys     = dut.hys;
  wire cmp_clk = dut.cmp_clk;
  wire above   = dut.above;

  // Scoring
  int passed = 0;
  int failed = 0;
  int unknowns = 0;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // Reset test: from the first power-on reset on, no output may be unknown. Copied
  // into a vector first, since Icarus gets $isunknown wrong on a concatenation.
  logic [13:0] outputs;
  logic reset_seen = 1'b0;

  assign outputs = {rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk, trim};

  always @(negedge por_n) reset_seen <= 1'b1;

  always @(outputs or reset_seen) begin
    #0;
    if (reset_seen && $isunknown(outputs)) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: outputs %b", $time, outputs);
    end
  end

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

  // A reference check (cycles 4 to 7) and a trip check (cycles 0 to 3) of one mode
  task automatic frame(input string where, input phase_t phase);
    through({where, " reference"}, phase, 6);
    through({where, " trip"}, phase, 2);
  endtask

  task automatic expect_flags(input string where, input logic want_rst_n, input logic want_bod);
    check($sformatf("%s rst_n %b bod %b, expected %b %b", where, rst_n, bod, want_rst_n, want_bod),
          rst_n === want_rst_n && bod === want_bod);
  endtask

  // Reference SAR on the model's own comparator threshold, both inputs on the reference
  function automatic logic [4:0] sar_result();
    logic [4:0] code = 5'd16;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      code[bit_index] = 1'b1;
      if (!(0.0 > dut.comparator.threshold(vdd, temp_c, code)))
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

  // Supply ramp in 100 steps
  task automatic ramp(input real from, input real to, input real duration_ns);
    for (int index = 1; index <= 100; index++) begin
      #(duration_ns / 100.0);
      vdd = from + (to - from) * index / 100.0;
    end
  endtask

  // Cycle of the Gray count, in the order the controller steps it
  function automatic int count_cycle(input logic [2:0] count);
    case (count)
      3'b000:  return 0;
      3'b001:  return 1;
      3'b011:  return 2;
      3'b010:  return 3;
      3'b110:  return 4;
      3'b111:  return 5;
      3'b101:  return 6;
      default: return 7;
    endcase
  endfunction

  // Lines the bench up just after a rising edge, at the cycle the count holds
  task automatic follow_count();
    @(posedge clk);
    #1;
    cycle = count_cycle(dut.controller.count);
  endtask

  // Power-up from 0 V in 100 us, released by the model's power-on reset
  task automatic power_up(input string where);
    ramp(0.0, VDD_GOOD, 100.0e3);
    check($sformatf("%s power-on reset released by %.2f V", where, vdd), por_n === 1'b1);
    expect_flags({where, " in reset"}, 1'b0, 1'b0);
    check($sformatf("%s reset code %0d", where, trim), trim === 5'd16);
    follow_count();
  endtask

  // Supply collapse to 0 V and a power-on reset, then power-up
  task automatic restart(input string where);
    ramp(vdd, 0.0, 10.0e3);
    check($sformatf("%s power-on reset asserted", where), por_n === 1'b0);
    expect_flags({where, " after the fall"}, 1'b0, 1'b0);
    #100.0e3;
    power_up(where);
  endtask

  // A reference check and a trip check that both pass, the trim, and the same two
  // checks again before release
  task automatic start_up(input string where, input logic [4:0] code);
    frame({where, " WAIT"}, CHECK);
    expect_trim({where, " TRIM"}, code);
    expect_flags({where, " after trim"}, 1'b0, 1'b0);
    frame({where, " CONFIRM"}, CHECK);
    expect_flags({where, " released"}, 1'b1, 1'b0);
  endtask

  // Out of range: the search ends at the end of the range and reset stays asserted
  task automatic out_of_range(input logic [4:0] code);
    string where;
    where = $sformatf("offset %.1f mV", OFFSET_V * 1.0e3);
    vref = 0.6;
    power_up(where);
    through({where, " WAIT"}, CHECK, 6);
    through({where, " WAIT"}, CHECK, 2);
    expect_trim({where, " TRIM"}, code);
    expect_flags({where, " code out of range"}, 1'b0, 1'b0);
    repeat (3) begin
      frame({where, " WAIT again"}, CHECK);
      expect_trim({where, " TRIM again"}, code);
      expect_flags({where, " still out of range"}, 1'b0, 1'b0);
    end
  endtask

  task automatic sequences();
    // Power-up below the trip: WAIT holds reset until the supply is good
    vref = 0.6;
    ramp(0.0, VDD_BROWN, 100.0e3);
    check("power-on reset released at 1.0 V", por_n === 1'b1);
    follow_count();
    through("WAIT below trip", CHECK, 2);
    frame("WAIT below trip", CHECK);
    expect_flags("WAIT below trip", 1'b0, 1'b0);
    check("code untouched below trip", trim === 5'd16);
    vdd = VDD_GOOD;
    start_up("first start-up", 5'd21);

    // RUN holds above the falling trip
    through("RUN at 1.2 V", RUN, 2);
    vdd = VDD_RUN_LOW;
    through("RUN at 1.1 V", RUN, 2);
    expect_flags("RUN at 1.1 V", 1'b1, 1'b0);
    check("code kept in RUN", trim === 5'd21);

    // Brown-out, a failing trip check, then recovery without a new trim
    vdd = VDD_BROWN;
    through("RUN at 1.0 V", RUN, 2);
    expect_flags("brown-out flagged", 1'b0, 1'b1);
    frame("BROWNOUT at 1.0 V", CHECK);
    expect_flags("BROWNOUT trip at 1.0 V", 1'b0, 1'b1);
    through("BROWNOUT reference again", CHECK, 6);
    vdd = VDD_GOOD;
    through("BROWNOUT trip at 1.2 V", CHECK, 2);
    expect_flags("recovered", 1'b1, 1'b0);
    check("code kept through the brown-out", trim === 5'd21);
    through("RUN after recovery", RUN, 2);

    // Brown-out with a collapsed reference: a passing trip check does not count
    // until a reference check has passed again
    vdd = VDD_BROWN;
    through("RUN at 1.0 V", RUN, 2);
    vref = 0.3;
    through("BROWNOUT reference at 0.3 V", CHECK, 6);
    vdd = VDD_GOOD;
    through("BROWNOUT trip with the reference at 0.3 V", CHECK, 2);
    expect_flags("BROWNOUT held", 1'b0, 1'b1);
    vref = 0.6;
    frame("BROWNOUT reference restored", CHECK);
    expect_flags("recovered again", 1'b1, 1'b0);
    through("RUN", RUN, 3);

    // Late reference: with vref at 0 V the trip check reads above (node m near
    // 0.64 V against 0 V) and the reference check below. A controller that trimmed
    // after that trip check would take its first SAR step with both inputs at 0 V and
    // the rest after the reference arrives in cycle 7, and end at code 15. Here the
    // trim must wait for a passing reference check and land where the offset puts it.
    vref = 0.0;
    restart("late reference");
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
    restart("reference lost");
    frame("WAIT", CHECK);
    through("TRIM settle", TRIM, 5);
    step("TRIM step 1", TRIM);
    step("TRIM step 2", TRIM);
    step("TRIM step 3", TRIM);
    vref = 0.2;
    step("TRIM step 4 without reference", TRIM);
    step("TRIM step 5 without reference", TRIM);
    check($sformatf("code %0d with the reference lost, expected 20", trim), trim === 5'd20);
    frame("CONFIRM with the reference at 0.2 V", CHECK);
    expect_flags("CONFIRM failed", 1'b0, 1'b0);
    check("code kept in WAIT", trim === 5'd20);
    vref = 0.6;
    start_up("trim repaired", 5'd21);

    // Supply dip during the trim, above the power-on reset's fall: the search runs on
    // the reference alone, so it lands where it would, and release follows
    restart("shallow dip");
    frame("WAIT", CHECK);
    through("TRIM settle", TRIM, 5);
    step("TRIM step 1", TRIM);
    vdd = 0.9;
    step("TRIM step 2 at 0.9 V", TRIM);
    step("TRIM step 3 at 0.9 V", TRIM);
    vdd = VDD_GOOD;
    step("TRIM step 4", TRIM);
    step("TRIM step 5", TRIM);
    check($sformatf("code %0d after a shallow dip, expected 21", trim), trim === 5'd21);
    frame("CONFIRM after a shallow dip", CHECK);
    expect_flags("released after a shallow dip", 1'b1, 1'b0);

    // Supply dip during the trim below the power-on reset's fall: every register
    // clears, and the next power-up trims again from code 16
    restart("deep dip");
    frame("WAIT", CHECK);
    through("TRIM settle", TRIM, 5);
    step("TRIM step 1", TRIM);
    step("TRIM step 2", TRIM);
    vdd = 0.7;
    #1000;
    check("power-on reset asserted in the dip", por_n === 1'b0);
    expect_flags("deep dip", 1'b0, 1'b0);
    check($sformatf("code %0d in the dip, expected 16", trim), trim === 5'd16);
    power_up("after the deep dip");
    start_up("after the deep dip", 5'd21);

    // CONFIRM trip check failing between the trips, then a clean start
    restart("CONFIRM failing");
    frame("WAIT", CHECK);
    expect_trim("TRIM", 5'd21);
    through("CONFIRM reference", CHECK, 6);
    vdd = VDD_BROWN;
    through("CONFIRM trip at 1.0 V", CHECK, 2);
    expect_flags("CONFIRM trip failed", 1'b0, 1'b0);
    frame("WAIT at 1.0 V", CHECK);
    expect_flags("WAIT at 1.0 V", 1'b0, 1'b0);
    vdd = VDD_GOOD;
    start_up("third start-up", 5'd21);

    // Start-up counts. The worst case has the supply become good just after a
    // reference check that failed: the trip check after it is ignored, and 28 cycles
    // pass before release. With the reference check passing first it takes 24.
    vref = 0.0;
    restart("worst start-up");
    through("WAIT without reference", CHECK, 6);
    vref = 0.6;
    cycles_run = 0;
    start_up("worst start-up", 5'd21);
    check($sformatf("worst start-up took %0d cycles, expected 28", cycles_run), cycles_run == 28);

    restart("start-up count");
    through("WAIT", CHECK, 2);
    cycles_run = 0;
    start_up("start-up count", 5'd21);
    check($sformatf("start-up took %0d cycles, expected 24", cycles_run), cycles_run == 24);
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);
    if (OFFSET_V > 15.5 * TRIM_STEP_V)
      out_of_range(5'd0);
    else if (OFFSET_V < -15.5 * TRIM_STEP_V)
      out_of_range(5'd31);
    else
      sequences();
    check("reset test ran", reset_seen === 1'b1);
    $display("%0d passed, %0d failed, %0d unknown", passed, failed, unknowns);
    $finish;
  end

endmodule
