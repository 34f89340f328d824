* medsup_ctrl as Verilator logic in d_cosim, with kit buffers on its outputs
* $ROOT is replaced by the project root when the deck is built.

.subckt medsup_ctrl vdd vss por_n clk above rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk
+ trim4 trim3 trim2 trim1 trim0

* Input thresholds
ain [%vd(above vss) %vd(clk vss) %vd(por_n vss)] [d_above d_clk d_por_n] ctrl_adc

* Logic, vectors ordered from the most significant bit
alogic [d_above d_clk d_por_n]
+ [d_rst_n d_bod d_hdr_n d_mrst d_top_a d_top_b d_bot d_hys d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] ctrl_logic

* Output levels into the kit buffers follow vdd, because a buffer input driven
* above its own rail stalls the transient solver during ramps
aout [d_rst_n d_bod d_hdr_n d_mrst d_top_a d_top_b d_bot d_hys d_cmp_clk
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [l_rst_n l_bod l_hdr_n l_mrst l_top_a l_top_b l_bot l_hys l_cmp_clk
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0] ctrl_dac
b_rst_n v_rst_n vss v = v(vdd, vss) * v(l_rst_n)
b_bod v_bod vss v = v(vdd, vss) * v(l_bod)
b_hdr_n v_hdr_n vss v = v(vdd, vss) * v(l_hdr_n)
b_mrst v_mrst vss v = v(vdd, vss) * v(l_mrst)
b_top_a v_top_a vss v = v(vdd, vss) * v(l_top_a)
b_top_b v_top_b vss v = v(vdd, vss) * v(l_top_b)
b_bot v_bot vss v = v(vdd, vss) * v(l_bot)
b_hys v_hys vss v = v(vdd, vss) * v(l_hys)
b_cmp_clk v_cmp_clk vss v = v(vdd, vss) * v(l_cmp_clk)
b_trim4 v_trim4 vss v = v(vdd, vss) * v(l_trim4)
b_trim3 v_trim3 vss v = v(vdd, vss) * v(l_trim3)
b_trim2 v_trim2 vss v = v(vdd, vss) * v(l_trim2)
b_trim1 v_trim1 vss v = v(vdd, vss) * v(l_trim1)
b_trim0 v_trim0 vss v = v(vdd, vss) * v(l_trim0)

xbuf_rst_n   rst_n   v_rst_n   vdd vss sg13g2_buf_1
xbuf_bod     bod     v_bod     vdd vss sg13g2_buf_1
xbuf_hdr_n   hdr_n   v_hdr_n   vdd vss sg13g2_buf_1
xbuf_mrst    mrst    v_mrst    vdd vss sg13g2_buf_1
xbuf_top_a   top_a   v_top_a   vdd vss sg13g2_buf_1
xbuf_top_b   top_b   v_top_b   vdd vss sg13g2_buf_1
xbuf_bot     bot     v_bot     vdd vss sg13g2_buf_1
xbuf_hys     hys     v_hys     vdd vss sg13g2_buf_1
xbuf_cmp_clk cmp_clk v_cmp_clk vdd vss sg13g2_buf_1
xbuf_trim4   trim4   v_trim4   vdd vss sg13g2_buf_1
xbuf_trim3   trim3   v_trim3   vdd vss sg13g2_buf_1
xbuf_trim2   trim2   v_trim2   vdd vss sg13g2_buf_1
xbuf_trim1   trim1   v_trim1   vdd vss sg13g2_buf_1
xbuf_trim0   trim0   v_trim0   vdd vss sg13g2_buf_1

.model ctrl_adc adc_bridge in_low=0.3 in_high=0.45 rise_delay=1e-12 fall_delay=1e-12
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/medsup_ctrl_cosim.so" delay=1e-12
.model ctrl_dac dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10

.ends medsup_ctrl
