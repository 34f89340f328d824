* Bench controller: the product controller with a fixed-code frame generator behind one switch
.subckt trim_bench_ctrl vdd vss por_n clk above mode1 mode0 code4 code3 code2 code1 code0 rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0

* inputs at the thresholds the product view uses
.model bench_in adc_bridge in_low=0.3 in_high=0.45 rise_delay=1e-12 fall_delay=1e-12
ain_code4 [code4] [d_code4] bench_in
ain_code3 [code3] [d_code3] bench_in
ain_code2 [code2] [d_code2] bench_in
ain_code1 [code1] [d_code1] bench_in
ain_code0 [code0] [d_code0] bench_in
ain_mode1 [mode1] [d_mode1] bench_in
ain_mode0 [mode0] [d_mode0] bench_in
ain_above [above] [d_above] bench_in
ain_clk [clk] [d_clk] bench_in
ain_por_n [por_n] [d_por_n] bench_in

.model bench_cosim d_cosim simulation="$ROOT/build/bench/trim_bench.so"
acosim [d_code4 d_code3 d_code2 d_code1 d_code0 d_mode1 d_mode0 d_above d_clk d_por_n] [q_rst_n q_bod q_hdr_n q_mrst q_top_a q_top_b q_bot q_hys q_cmp_clk q_trim4 q_trim3 q_trim2 q_trim1 q_trim0] bench_cosim

* outputs through kit buffers on vdd; the bridge level follows vdd, because a buffer
* input driven above its own rail stalls the transient solver
.model bench_out dac_bridge out_low=0 out_high=1 t_rise=1e-9 t_fall=1e-9

aout_rst_n [q_rst_n] [l_rst_n] bench_out
bout_rst_n a_rst_n vss v = v(vdd, vss) * v(l_rst_n)
xbuf_rst_n rst_n a_rst_n vdd vss sg13g2_buf_1
aout_bod [q_bod] [l_bod] bench_out
bout_bod a_bod vss v = v(vdd, vss) * v(l_bod)
xbuf_bod bod a_bod vdd vss sg13g2_buf_1
aout_hdr_n [q_hdr_n] [l_hdr_n] bench_out
bout_hdr_n a_hdr_n vss v = v(vdd, vss) * v(l_hdr_n)
xbuf_hdr_n hdr_n a_hdr_n vdd vss sg13g2_buf_1
aout_mrst [q_mrst] [l_mrst] bench_out
bout_mrst a_mrst vss v = v(vdd, vss) * v(l_mrst)
xbuf_mrst mrst a_mrst vdd vss sg13g2_buf_1
aout_top_a [q_top_a] [l_top_a] bench_out
bout_top_a a_top_a vss v = v(vdd, vss) * v(l_top_a)
xbuf_top_a top_a a_top_a vdd vss sg13g2_buf_1
aout_top_b [q_top_b] [l_top_b] bench_out
bout_top_b a_top_b vss v = v(vdd, vss) * v(l_top_b)
xbuf_top_b top_b a_top_b vdd vss sg13g2_buf_1
aout_bot [q_bot] [l_bot] bench_out
bout_bot a_bot vss v = v(vdd, vss) * v(l_bot)
xbuf_bot bot a_bot vdd vss sg13g2_buf_1
aout_hys [q_hys] [l_hys] bench_out
bout_hys a_hys vss v = v(vdd, vss) * v(l_hys)
xbuf_hys hys a_hys vdd vss sg13g2_buf_1
aout_cmp_clk [q_cmp_clk] [l_cmp_clk] bench_out
bout_cmp_clk a_cmp_clk vss v = v(vdd, vss) * v(l_cmp_clk)
xbuf_cmp_clk cmp_clk a_cmp_clk vdd vss sg13g2_buf_1
aout_trim4 [q_trim4] [l_trim4] bench_out
bout_trim4 a_trim4 vss v = v(vdd, vss) * v(l_trim4)
xbuf_trim4 trim4 a_trim4 vdd vss sg13g2_buf_1
aout_trim3 [q_trim3] [l_trim3] bench_out
bout_trim3 a_trim3 vss v = v(vdd, vss) * v(l_trim3)
xbuf_trim3 trim3 a_trim3 vdd vss sg13g2_buf_1
aout_trim2 [q_trim2] [l_trim2] bench_out
bout_trim2 a_trim2 vss v = v(vdd, vss) * v(l_trim2)
xbuf_trim2 trim2 a_trim2 vdd vss sg13g2_buf_1
aout_trim1 [q_trim1] [l_trim1] bench_out
bout_trim1 a_trim1 vss v = v(vdd, vss) * v(l_trim1)
xbuf_trim1 trim1 a_trim1 vdd vss sg13g2_buf_1
aout_trim0 [q_trim0] [l_trim0] bench_out
bout_trim0 a_trim0 vss v = v(vdd, vss) * v(l_trim0)
xbuf_trim0 trim0 a_trim0 vdd vss sg13g2_buf_1
.ends trim_bench_ctrl
