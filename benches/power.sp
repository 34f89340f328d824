medsup power: average supply power over four frames after release, controller as routed stdcells
.include $ROOT/spice/core.spice
.include $ROOT/build/flow/medsup_ctrl_routed.spice
.include $ROOT/spice/osc_trim.spice

* pA currents on fF nodes need a tight charge tolerance. abstol=1e-14 halves
* the Newton iterations against 1e-15. reltol=2e-4 takes a fifth of the time
* points off each clock edge, where the stdcells' bare internal nodes set the
* step, and every block's power stays within 0.01 nW of reltol=1e-4.
.option abstol=1e-14 chgtol=1e-17 reltol=2e-4

vsup vdd_src 0 pwl(0 0 100u {vdd})
rsup vdd_src vdd 1
vrs vref_src 0 pwl(0 0 100u 0.6)
rref vref_src vref 100k

* one ammeter for each block, wired as in the top
vi_por vdd vdd_por 0
vi_osc vdd vdd_osc 0
vi_ctrl vdd vdd_ctrl 0
vi_core vdd vdd_core 0
xtrim vdd 0 osc_c1 osc_c0 osc_f2 osc_f1 osc_f0 osc_l1 osc_l0 osc_trim
xpor vdd_por 0 por_n por
xosc vdd_osc 0 osc_c1 osc_c0 osc_f2 osc_f1 osc_f0 osc_l1 osc_l0 clk osc
xctrl vdd_ctrl 0 por_n clk above rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk
+ trim4 trim3 trim2 trim1 trim0 medsup_ctrl
xcore vdd_core 0 vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core

* rst_n and bod each drive four stdcell inputs, outside the measured blocks
xlr1 lr1 rst_n vdd 0 sg13g2_inv_1
xlr2 lr2 rst_n vdd 0 sg13g2_inv_1
xlr3 lr3 rst_n vdd 0 sg13g2_inv_1
xlr4 lr4 rst_n vdd 0 sg13g2_inv_1
xlb1 lb1 bod vdd 0 sg13g2_inv_1
xlb2 lb2 bod vdd 0 sg13g2_inv_1
xlb3 lb3 bod vdd 0 sg13g2_inv_1
xlb4 lb4 bod vdd 0 sg13g2_inv_1

* Four frames after release need five header turn-ons, the fifth at 8.51 ms at tt
* and 9.67 ms at fast, so each run stops about a quarter frame later. At
* reltol=2e-4 a 1.6 us step runs into the oscillator's first edge at fast and
* Newton never recovers, so the step is held to 0.5 us.
.tran 2u {corner_index == 2 ? 10.0m : 8.8m} 0 0.5u

.control
set num_threads=1
save v(vdd) v(rst_n) v(hdr_n) i(vi_por) i(vi_osc) i(vi_ctrl) i(vi_core)
run
write power.raw v(vdd) v(rst_n) v(hdr_n) i(vi_por) i(vi_osc) i(vi_ctrl) i(vi_core)
.endc
.end
