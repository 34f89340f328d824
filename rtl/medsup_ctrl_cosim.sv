// medsup_ctrl with one input and one output vector for ngspice d_cosim
module medsup_ctrl_cosim (
  input  logic [2:0]  din,   // {above, clk, por_n}
  output logic [13:0] dout   // {rst_n, bod, hdr_n, mrst, top_a, top_b, bot, hys, cmp_clk, trim[4:0]}
);

  medsup_ctrl ctrl (
    .clk    (din[1]),
    .por_n  (din[0]),
    .above  (din[2]),
    .rst_n  (dout[13]),
    .bod    (dout[12]),
    .hdr_n  (dout[11]),
    .mrst   (dout[10]),
    .top_a  (dout[9]),
    .top_b  (dout[8]),
    .bot    (dout[7]),
    .hys    (dout[6]),
    .cmp_clk(dout[5]),
    .trim   (dout[4:0])
  );

endmodule
