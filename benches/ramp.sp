medsup ramp: power-up from 0 V at tramp
.param tramp=1m
.param vtop={max(vdd, 1.2)}
.include $ROOT/spice/medsup.spice
.include $ROOT/spice/medsup_ctrl_cosim.spice
.include $ROOT/spice/osc_trim.spice
.include $ROOT/benches/supply.inc

vsup vdd_src 0 pwl(0 0 {tramp} {vtop})
vron ref_on 0 1

.tran 2u {tramp + 16m}

.control
set num_threads=1
save v(vdd) v(rst_n)
stop when v(rst_n) > 1.0
run
write ramp.raw v(vdd) v(rst_n)
.endc
.end
