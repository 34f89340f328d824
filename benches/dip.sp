medsup dip: 1.2 to 0.95 V at 1 V/ms, held 6 ms, then a fast drop to 0.88 V
.param vtop={max(vdd, 1.2)}
.param vlow=0.88
.include $ROOT/spice/medsup.spice
.include $ROOT/spice/medsup_ctrl_cosim.spice
.include $ROOT/spice/osc_trim.spice
.include $ROOT/benches/supply.inc

* power-up to the higher of the corner supply and 1.2 V, released by 6 ms,
* then the dip from 1.2 V and the recovery. The second drop falls in 0.1 ms to
* 0.88 V, above every corner's power-on reset fall on a slow fall (0.73 to
* 0.86 V), where only the clocked sample can assert reset.
vsup vdd_src 0 pwl(0 0 0.1m {vtop} 6m {vtop} 6.1m 1.2 10m 1.2 10.25m 0.95 16.25m 0.95 16.5m 1.2
+ 21m 1.2 21.1m {vlow} 27m {vlow})
vron ref_on 0 1

.tran 2u 27m

.control
set num_threads=1
save v(vdd) v(rst_n) v(bod)
run
write dip.raw v(vdd) v(rst_n) v(bod)
.endc
.end
