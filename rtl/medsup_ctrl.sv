// Sequencer of the medsup supervisor. It divides the oscillator clock into frames
// of eight cycles, counted in Gray code, and spends the first three cycles of each
// frame on one sample of the divider and comparator. After power-on it waits for the
// supply, trims the comparator offset by a five-step successive approximation on the
// undivided clock, checks the reference and the supply, and then releases rst_n and
// watches for a brown-out.
//
// The next-state logic is written as sum-of-products with the unreachable states
// left out, because its leakage dominates the supervisor's power and synthesis
// cannot find those don't-cares by itself.
module medsup_ctrl (
  input  logic       clk,
  input  logic       por_n,
  input  logic       above,
  output logic       rst_n,
  output logic       bod,
  output logic       hdr_n,
  output logic       mrst,
  output logic       top_a,
  output logic       top_b,
  output logic       bot,
  output logic       hys,
  output logic       cmp_clk,
  output logic [4:0] trim
);

  // Modes. WATCH is WAIT while rst_n is low and RUN while it is high. REFERENCE and
  // CONFIRM belong to CONFIRM while bod is low and to BROWNOUT while it is high.
  localparam logic [1:0] WATCH     = 2'b00;
  localparam logic [1:0] CONFIRM   = 2'b01;
  localparam logic [1:0] REFERENCE = 2'b10;
  localparam logic [1:0] TRIM      = 2'b11;

  logic [1:0] mode;
  logic [2:0] count;
  logic       code_msb_n;
  logic [3:0] code_low;

  // Bit 4 of the code is held inverted so that reset clears every flop. Verilator
  // starts from zeros and sees no por_n edge when por_n is low from time zero.
  assign trim = {~code_msb_n, code_low};

  // Mode and cycle decode
  logic trimming, reference, cycle01, cycle2;

  assign trimming  = mode == TRIM;
  assign reference = mode == REFERENCE;
  assign cycle01   = !count[2] && !count[1];
  assign cycle2    = count == 3'b011;

  // Sample results, taken at the edge that ends cycle 2
  logic sample_end, pass, fail, start_trim;

  assign sample_end = cycle2 && !trimming;
  assign pass       = sample_end && above;
  assign fail       = sample_end && !above;
  assign start_trim = pass && mode == WATCH && !rst_n;

  // SAR steps. The trim counts 000, 001, 011, 010, 110, 111 and never reaches 101
  // or 100, so those codes are left out of the decode.
  logic test4, test3, test2, test1, test0, last_step;

  assign test4 = trimming && !count[1] && count[0];
  assign test3 = trimming && cycle2;
  assign test2 = trimming && !count[2] && count[1] && !count[0];
  assign test1 = trimming && count[2] && !count[0];
  assign test0 = trimming && count[2] && count[0];
  assign last_step = test0;

  // A final code of 0 or 31 is out of the trim range
  logic out_of_range;

  assign out_of_range = above ? (!code_msb_n && code_low[3:1] == 3'b111)
                              : (code_msb_n && code_low[3:1] == 3'b000);

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      count      <= 3'b000;
      mode       <= WATCH;
      code_msb_n <= 1'b0;
      code_low   <= 4'b0000;
      rst_n      <= 1'b0;
      bod        <= 1'b0;
    end else begin
      // Gray count, cleared on entry to the trim and after its last step
      count[0] <= !(count[2] ^ count[1]) && !last_step;
      count[1] <= (count[0] ? !count[2] : count[1]) && !start_trim;
      count[2] <= (count[0] ? count[2] : count[1]) && !last_step;

      // SAR: keep the bit under test if the comparator reads above, set the next one
      code_msb_n  <= !start_trim && (code_msb_n || (test4 && !above));
      code_low[3] <= test4 || (code_low[3] && !(start_trim || (test3 && !above)));
      code_low[2] <= test3 || (code_low[2] && !(start_trim || (test2 && !above)));
      code_low[1] <= test2 || (code_low[1] && !(start_trim || (test1 && !above)));
      code_low[0] <= test1 || (code_low[0] && !(start_trim || (test0 && !above)));

      // Mode, reset and brown-out flag
      mode[0] <= (pass && !mode[0] && !rst_n) || (mode[0] && !sample_end && !last_step);
      mode[1] <= start_trim || (fail && (rst_n || bod))
                 || (mode[1] && !sample_end && !(last_step && out_of_range));
      rst_n   <= (rst_n && !fail) || (pass && mode[0]);
      bod     <= (bod && !(pass && mode[0])) || (fail && rst_n);
    end
  end

  // Switches, header and comparator clock
  logic trip_sample;
  (* keep *) logic cmp_en;

  assign trip_sample = cycle2 && !mode[1];
  assign hdr_n   = !trimming && (count[2] || (count[1] && !count[0]));
  assign mrst    = trimming || count[2] || !count[0];
  // TRIM holds the plates at the rails, as at a trip decision, so the comparator
  // sees the same input loading and kickback in trim and trip
  assign top_a   = trip_sample || (reference && cycle01) || trimming;
  assign top_b   = trip_sample || trimming;
  assign bot     = top_a;
  assign hys     = trip_sample && !rst_n;
  assign cmp_en  = cycle2 || (trimming && count != 3'b000);

  // cmp_en only changes just after a rising edge, while clk is high, so this gate
  // cannot glitch
  assign cmp_clk = cmp_en && !clk;

endmodule
