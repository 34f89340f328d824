medsup core idle: supply current of the sampling core between samples, header off, plates on vref
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/core.spice
.include $ROOT/spice/divider.spice
.include $ROOT/spice/comparator.spice
.temp 27

* pA currents on fF nodes need a tight charge tolerance, as in the power bench
.option abstol=1e-14 chgtol=1e-17 reltol=1e-4 method=gear

vsup vdd_src 0 pwl(0 0 10u 1.2)
rsup vdd_src vdd_meter 1
vmeter vdd_meter vdd 0
vrs vref_src 0 pwl(0 0 10u 0.6)
rref vref_src vref 100k

* controller outputs between samples once released: header off, node m reset,
* plates on vref, trim code 8, each behind 1 kohm as from a stdcell output
vhdr hdr_src 0 pwl(0 0 10u 1.2)
rhdr hdr_src hdr_n 1k
vmrst mrst_src 0 pwl(0 0 10u 1.2)
rmrst mrst_src mrst 1k
vlow low_src 0 0
rtop_a low_src top_a 1k
rtop_b low_src top_b 1k
rbot low_src bot 1k
rhys low_src hys 1k
rclk low_src cmp_clk 1k
rt4 low_src trim4 1k
rt2 low_src trim2 1k
rt1 low_src trim1 1k
rt0 low_src trim0 1k
vt3 t3_src 0 pwl(0 0 10u 1.2)
rt3 t3_src trim3 1k
xcore vdd 0 vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core
* the controller's input pin on above and its wire
cabove above 0 5f

.tran 1u 3m 0 10u

.control
set num_threads=1
run
meas tran idle_a avg i(vmeter) from=2m to=3m
meas tran idle_start_a avg i(vmeter) from=1m to=2m
let idle_nw = idle_a * 1.2e9
echo "idle_nw = $&idle_nw"
quit 0
.endc
.end
