* bench supply, reference and output loads shared by the whole-circuit decks

* pA currents on fF nodes need abstol and chgtol far below ngspice's defaults,
* or the transient stops with a timestep too small. These decks judge sequence
* and latency, not millivolts, so they keep the default reltol of 1e-3.
* abstol=1e-14 halves the Newton iterations at the slow corner against 1e-15,
* and it is still a hundredth of the picoampere currents on the starved nodes.
.option reltol=1e-3 abstol=1e-14 chgtol=1e-17

* reference 0.6 V that follows min(vdd, 0.6 V), scaled by ref_on, behind 100 kohm
bref vref_src 0 v = {0.6} * min(v(vdd_src) / 0.6, 1) * v(ref_on)
rref vref_src vref 100k
rsup vdd_src vdd 1

* static oscillator trim for this process corner
xtrim vdd 0 osc_c1 osc_c0 osc_f2 osc_f1 osc_f0 osc_l1 osc_l0 osc_trim

xdut vdd 0 vref osc_c1 osc_c0 osc_f2 osc_f1 osc_f0 osc_l1 osc_l0 rst_n bod medsup

* rst_n and bod each drive four stdcell inputs
xlr1 lr1 rst_n vdd 0 sg13g2_inv_1
xlr2 lr2 rst_n vdd 0 sg13g2_inv_1
xlr3 lr3 rst_n vdd 0 sg13g2_inv_1
xlr4 lr4 rst_n vdd 0 sg13g2_inv_1
xlb1 lb1 bod vdd 0 sg13g2_inv_1
xlb2 lb2 bod vdd 0 sg13g2_inv_1
xlb3 lb3 bod vdd 0 sg13g2_inv_1
xlb4 lb4 bod vdd 0 sg13g2_inv_1
