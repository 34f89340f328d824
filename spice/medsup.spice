* medsup top: power-on reset, oscillator, controller and sampling core
.include $ROOT/spice/core.spice

.subckt medsup vdd vss vref osc_coarse1 osc_coarse0 osc_fine2 osc_fine1 osc_fine0 osc_load1 osc_load0 rst_n bod
xpor vdd vss por_n por
xosc vdd vss osc_coarse1 osc_coarse0 osc_fine2 osc_fine1 osc_fine0 osc_load1 osc_load0 clk osc
xctrl vdd vss por_n clk above rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 medsup_ctrl
xcore vdd vss vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core
.ends medsup
