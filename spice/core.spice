* Sampling core: divider, trimmed comparator and vref decoupling
* vref_div feeds the divider and vref_cmp the comparator; the top joins them, and
* the offset bench puts its test source between the two.
.subckt core vdd vss vref_div vref_cmp hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above
xdiv vdd vss vref_div m mrst top_a top_b bot hys divider
xcmp vdd vss m vref_cmp hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above comparator

* vref decoupling at the comparator, equal to the 43 units on node m so kickback cancels
XCREF vref_cmp vss cap_cmim w=23.6u l=23.6u
.ends core
