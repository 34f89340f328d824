* por bench stub
.param tramp=1m
Vdd vdd 0 {vdd}
Xp vdd 0 pn por
.tran 1u {tramp/100}
.control
run
meas tran release_v find v(vdd) at=5u
.endc
.end
