* Sampling core: divider, trimmed comparator and vref decoupling
.subckt core vdd vss vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above
xdiv vdd vss vref m mrst top_a top_b bot hys divider
xcmp vdd vss m vref hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above comparator

* vref decoupling at the comparator, equal to the 43 units on node m so kickback cancels
XCREF vref vss cap_cmim w=23.6u l=23.6u
.ends core
