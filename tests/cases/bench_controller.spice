* Stand-in bench controller: a fixed found code, the bench code in bench modes
.subckt trim_bench_ctrl vdd vss por_n clk above mode1 mode0 code4 code3 code2 code1 code0 rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0
Btrim4 trim4 vss v = v(mode1) + v(mode0) > 0.5 ? (v(code4) > 0.5 ? 1.2 : 0) : {bit4}
Btrim3 trim3 vss v = v(mode1) + v(mode0) > 0.5 ? (v(code3) > 0.5 ? 1.2 : 0) : {bit3}
Btrim2 trim2 vss v = v(mode1) + v(mode0) > 0.5 ? (v(code2) > 0.5 ? 1.2 : 0) : {bit2}
Btrim1 trim1 vss v = v(mode1) + v(mode0) > 0.5 ? (v(code1) > 0.5 ? 1.2 : 0) : {bit1}
Btrim0 trim0 vss v = v(mode1) + v(mode0) > 0.5 ? (v(code0) > 0.5 ? 1.2 : 0) : {bit0}

* rising trip in mode 3; a decision is read only while clk is low, as in the trip frame
Bhys hys vss v = v(mode1) > 0.5 && v(mode0) > 0.5 ? 1.2 : 0
Bclock cmp_clk vss v = v(clk) < 0.6 ? 1.2 : 0
.ends trim_bench_ctrl
