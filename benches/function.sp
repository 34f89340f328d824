medsup function: power-up, settling, brown-out, recovery and a power-up with a late reference
.param vtop={max(vdd, 1.2)}
.include $ROOT/spice/medsup.spice
.include $ROOT/spice/medsup_ctrl_cosim.spice
.include $ROOT/spice/osc_trim.spice
.include $ROOT/benches/supply.inc

* ramp to vtop, settle at the corner supply, dip to 0.95 V for 6 ms, recover,
* power down, then power up again with the reference 5 ms late
vsup vdd_src 0 pwl(0 0 1m {vtop} 9m {vtop} 9.1m {vdd} 14m {vdd} 14.1m 1.2 15m 1.2
+ 15.25m 0.95 21.25m 0.95 21.5m 1.2 27m 1.2 28m 0 29m 0 30m {vtop} 42m {vtop})
vron ref_on 0 pwl(0 1 28.5m 1 28.51m 0 35m 0 35.01m 1)

.tran 2u 42m

.control
set num_threads=1
save v(vdd) v(vref) v(rst_n) v(bod)
run
write function.raw v(vdd) v(vref) v(rst_n) v(bod)
.endc
.end
