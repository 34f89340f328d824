medsup model fit: power-on reset release and fall on 1 ms ramps
.param t0=10u
.param t1={t0+1m}
.param t2={t1+0.5m}
.param t3={t2+1m}
.param tend={t3+0.2m}
.csparam t2={t2}

Vsup sup 0 pwl(0 0 {t0} 0 {t1} {vdd} {t2} {vdd} {t3} 0)
Rs sup vdd 10
.include $ROOT/spice/por.spice
* The ammeter is electrically nothing, but without it the run at ss and 0 C crawls
* from the top of the ramp on, as the por bench does not
Vmeas vdd vpor 0
Xdut vpor 0 pn por
* the controller's twelve flip-flop resets
Xff0 q0 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff1 q1 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff2 q2 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff3 q3 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff4 q4 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff5 q5 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff6 q6 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff7 q7 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff8 q8 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff9 q9 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff10 q10 0 0 pn vdd 0 sg13g2_dfrbpq_1
Xff11 q11 0 0 pn vdd 0 sg13g2_dfrbpq_1

* as on the por bench: pA currents on fF nodes, and trtol=1 for the regenerative edges
.option abstol=1e-15 chgtol=1e-18 trtol=1
.tran 1u {tend} 0 20u

.control
set num_threads=1
save v(vdd) v(pn)
run
let d = v(pn) - 0.5 * v(vdd)
let release_v = 0
let fall_v = 0
meas tran tv03 when v(vdd)=0.3 rise=1
meas tran release_v find v(vdd) when d=0 rise=1 from=$&tv03
meas tran fall_v find v(vdd) when d=0 fall=1 from=$&t2
echo "por_release_v = $&release_v"
echo "por_fall_v = $&fall_v"
.endc
.end
