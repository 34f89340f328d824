// Bench-side controller for the offset and trip benches. In mode 0 the product
// controller runs alone, so its own trim search sets the code. In the other modes
// the bench code drives the core with a fixed code: mode 1 clocks the comparator
// every cycle with node m tied to vref (the trim condition), modes 2 and 3 run
// short trip frames of four cycles with hys low or high.
module trim_bench (
  input  logic [9:0]  din,
  output logic [13:0] dout
);

  logic       por_n, clk, above;
  logic [1:0] mode;
  logic [4:0] code;
  assign {code, mode, above, clk, por_n} = din;

  logic       rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk;
  logic [4:0] trim;

  medsup_ctrl ctrl (
    .clk, .por_n, .above, .rst_n, .bod, .hdr_n, .mrst, .top_a, .top_b, .bot,
    .hys, .cmp_clk, .trim
  );

  // bench frame of four cycles, counted from por_n
  logic [1:0] cycle;
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) cycle <= 2'd0;
    else cycle <= cycle + 2'd1;

  logic b_hdr_n, b_mrst, b_top, b_bot, b_hys, b_en;
  always_comb begin
    b_hdr_n = 1'b1;
    b_mrst  = 1'b1;
    b_top   = 1'b0;
    b_bot   = 1'b0;
    b_hys   = 1'b0;
    b_en    = 1'b0;
    if (mode == 2'd1) begin
      // the trim condition, as the controller holds it in TRIM, decided every cycle
      b_hdr_n = 1'b0;
      b_top   = 1'b1;
      b_bot   = 1'b1;
      b_en    = 1'b1;
    end else begin
      case (cycle)
        2'd0: b_hdr_n = 1'b0;
        2'd1: begin b_hdr_n = 1'b0; b_mrst = 1'b0; end
        2'd2: begin
          b_hdr_n = 1'b0;
          b_mrst  = 1'b0;
          b_top   = 1'b1;
          b_bot   = 1'b1;
          b_hys   = mode == 2'd3;
          b_en    = 1'b1;
        end
        default: ;
      endcase
    end
  end

  always_comb
    if (mode == 2'd0)
      dout = {rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk, trim};
    else
      dout = {1'b0, 1'b0, b_hdr_n, b_mrst, b_top, b_top, b_bot, b_hys, b_en & ~clk, code};

endmodule
