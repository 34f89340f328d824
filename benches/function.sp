medsup function: power-up, settling, brown-out, recovery and a power-up with a late reference
.param vtop={max(vdd, 1.2)}
.include $ROOT/spice/medsup.spice
.include $ROOT/spice/medsup_ctrl_cosim.spice
.include $ROOT/spice/osc_trim.spice
.include $ROOT/benches/supply.inc

* ramp to vtop, settle at the corner supply, dip to 0.95 V for 6 ms, recover,
* power down, then power up again with the reference 5 ms late
vsup vdd_src 0 pwl(0 0 1m {vtop} 5m {vtop} 5.1m {vdd} 8m {vdd} 8.1m 1.2 9m 1.2
+ 9.25m 0.95 15.25m 0.95 15.5m 1.2 19m 1.2 20m 0 21m 0 22m {vtop} 33m {vtop})
vron ref_on 0 pwl(0 1 20.5m 1 20.51m 0 27m 0 27.01m 1)

.tran 2u 33m

.control
set num_threads=1
save v(vdd) v(vref) v(rst_n) v(bod)
run
write function.raw v(vdd) v(vref) v(rst_n) v(bod)
.endc
.end
