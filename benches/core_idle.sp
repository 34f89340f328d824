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
vmeter vdd_src vdd 0
vrs vref_src 0 pwl(0 0 10u 0.6)
rref vref_src vref 100k

* controller outputs between samples once released: header off, node m reset,
* plates on vref, trim code 8
vhdr hdr_n 0 pwl(0 0 10u 1.2)
vmrst mrst 0 pwl(0 0 10u 1.2)
vtop_a top_a 0 0
vtop_b top_b 0 0
vbot bot 0 0
vhys hys 0 0
vclk cmp_clk 0 0
vt4 trim4 0 0
vt3 trim3 0 pwl(0 0 10u 1.2)
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
xcore vdd 0 vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core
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
