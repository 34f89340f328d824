* Stand-in core: the decision flips at a known vtest, moved by a known step per trim code
.subckt core vdd vss vref_div vref_cmp hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above
Bcode code vss v = 16 * (v(trim4) > 0.6) + 8 * (v(trim3) > 0.6) + 4 * (v(trim2) > 0.6) + 2 * (v(trim1) > 0.6) + (v(trim0) > 0.6)
Bflip flip vss v = {raw} + {slope} * (v(code) - 16)
Babove above vss v = v(vref_div) - v(vref_cmp) > v(flip) ? 1.2 : 0
.ends core
