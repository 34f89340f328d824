* Stand-in core: known falling and rising trips, moved by a known step per trim code
.subckt core vdd vss vref_div vref_cmp hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above
Bcode code vss v = 16 * (v(trim4) > 0.6) + 8 * (v(trim3) > 0.6) + 4 * (v(trim2) > 0.6) + 2 * (v(trim1) > 0.6) + (v(trim0) > 0.6)
Btrip trip vss v = (v(hys) > 0.6 ? {rise} : {fall}) + {slope} * (v(code) - 16)
Babove above vss v = v(cmp_clk) > 0.6 && v(vdd) > v(trip) ? v(vdd) : 0
.ends core
