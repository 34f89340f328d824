// Sequencer of the medsup supervisor. A Gray count of eight oscillator cycles holds a
// trip frame in cycles 0 to 3 and a reference-check frame in cycles 4 to 7. While
// rst_n is low both frames run, and a trip check at hys = 1 counts only when the
// reference check just before it passed: after power-on the first such pair starts a
// five-step successive approximation of the comparator trim, and the next one releases
// rst_n. Once released, only cycles 0 to 2 sample, and a failing trip check flags a
// brown-out.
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

  // Modes, read together with rst_n and bod. WAIT is RUN while rst_n is high, and
  // WAIT and CONFIRM belong to BROWNOUT while bod is high. The outputs decode WAIT,
  // READY and CONFIRM alike, and TRIM is one bit away from READY and CONFIRM, so no
  // change of mode passes through TRIM on the way.
  localparam logic [1:0] WAIT    = 2'b00;
  localparam logic [1:0] READY   = 2'b01;  // reference check passed, trip check next
  localparam logic [1:0] CONFIRM = 2'b10;
  localparam logic [1:0] TRIM    = 2'b11;

  logic [2:0] count;
  logic [1:0] mode;
  logic       code_msb_n;
  logic [3:0] code_low;

  // Bit 4 of the code is held inverted so that reset clears every flop. Verilator
  // starts from zeros and sees no por_n edge when por_n is low from time zero.
  assign trim = {~code_msb_n, code_low};

  // Mode and cycle decode
  (* keep *) logic trimming;
  logic confirming, ready, trip_end, reference_end, trip_plates;

  assign trimming      = mode == TRIM;
  assign confirming    = mode == CONFIRM;
  assign ready         = mode == READY;
  assign trip_end      = count == 3'b011;
  assign reference_end = count == 3'b101;
  assign trip_plates   = !count[2] && count[1];

  // Comparator decisions. In TRIM the five SAR steps fall on cycles 6, 7, 0, 1 and 2.
  (* keep *) logic cmp_en;

  assign cmp_en = trip_end || (reference_end && !rst_n) || (trimming && !count[1]);

  // Clock input. The oscillator's edge takes several nanoseconds, and every gate on it draws
  // crowbar current for that long, so one buffer reads clk and its sharp output
  // clocks everything else. The buffer sits in a module of its own, which synthesis
  // keeps apart until the cells are mapped, because a wire alone would be merged away.
  logic clock;

  medsup_clock_buffer clock_buffer (.clk, .clock);

  // Gated clocks. The mode, reset and flag registers only take the edge that ends a
  // comparator decision, and the code only takes edges in TRIM. Each enable comes from
  // registers and settles while clk is high, where the OR holds the clock high, so
  // neither clock can glitch. Both run one gate behind clock, so the count always moves
  // before the mode does.
  (* keep *) logic decision_clk, code_clk;

  assign decision_clk = clock || !cmp_en;
  assign code_clk     = clock || !trimming;
  assign cmp_clk      = !decision_clk;

  // Header and switches. While rst_n is low the header stays on throughout, and once
  // released it is on in cycles 0 to 3. The plates sit at the rails in cycles 2 and 3
  // of a trip frame, in cycles 4 and 5 of a reference check (top_a and bot only) and
  // throughout TRIM.
  assign hdr_n = rst_n && count[2];
  assign mrst  = trimming || !count[0] || (rst_n && count[2]);
  assign top_b = trimming || trip_plates;
  assign top_a = top_b || (!rst_n && count[2] && count[1]);
  assign bot   = top_a;
  assign hys   = trip_plates && !rst_n && !trimming;

  // The last SAR step decides bit 0, so the code ends at 0 or 31 exactly when bits 4
  // to 1 already equal that decision. Such a code is out of the trim range.
  logic out_of_range;

  assign out_of_range = above ? !code_msb_n && code_low[3:1] == 3'b111
                              : code_msb_n && code_low[3:1] == 3'b000;

  always_ff @(posedge clock or negedge por_n) begin
    if (!por_n) begin
      count <= 3'b000;
    end else begin
      count[0] <= !(count[2] ^ count[1]);
      count[1] <= count[0] ? !count[2] : count[1];
      count[2] <= count[0] ? count[2] : count[1];
    end
  end

  // Decisions: count[1] is high at the trip check and at the last SAR step, which
  // leaves TRIM, and low at the reference check and the other SAR steps
  logic rst_n_next;

  assign rst_n_next = count[1] && above && (rst_n || confirming);

  always_ff @(posedge decision_clk or negedge por_n) begin
    if (!por_n) begin
      mode  <= WAIT;
      rst_n <= 1'b0;
      bod   <= 1'b0;
    end else begin
      if (count[1]) begin
        // trip check: READY trims, TRIM confirms a code in range, the rest waits
        mode[1] <= mode[0] && (mode[1] ? !out_of_range : above);
        mode[0] <= ready && above;
      end else begin
        // reference check: WAIT moves to READY, or to CONFIRM during a brown-out, a
        // failing CONFIRM falls back to WAIT, and TRIM holds
        mode[1] <= mode[1] ? mode[0] || above : above && bod;
        mode[0] <= mode[1] ? mode[0] : above && !bod;
      end
      rst_n <= rst_n_next;
      bod   <= (bod || rst_n) && !rst_n_next;
    end
  end

  // SAR. Cycles 3 and 4 of TRIM are free, cycle 5 loads code 16, and each step keeps
  // the bit under test when the comparator reads above and sets the next one.
  always_ff @(posedge code_clk or negedge por_n) begin
    if (!por_n) begin
      code_msb_n <= 1'b0;
      code_low   <= 4'b0000;
    end else begin
      code_msb_n  <= (count[2] && count[0]) ? !count[1] && !above : code_msb_n;
      code_low[3] <= (count[2] && !count[1] && (count[0] || above)) || (!count[2] && code_low[3]);
      code_low[2] <= count[0] ? !count[2] && code_low[2] : count[2] || above;
      code_low[1] <= !count[2] && (count[1] ? code_low[1] : !count[0] || above);
      code_low[0] <= !count[2] && count[0] && (!count[1] || above);
    end
  end

endmodule

(* keep_hierarchy *)
module medsup_clock_buffer (
  input  logic clk,
  output logic clock
);

  assign clock = clk;

endmodule
