* medsup por: ramp, a fall over tfall, fast dip to 0.4 V, then a fast fall from the released state and a
* fast second power-up, with 12 flip-flop resets as load
.param tramp=1m
.param tfall=100m
.param t0=10u
.param t1={t0+tramp}
.param t2={t1+2m}
.param t3={t2+tfall}
.param t4={t3+0.5m}
.param t5={t4+10u}
.param t6={t5+2m}
.param t7={t6+5u}
.param t8={t7+0.5m}
.param t9={t8+5u}
.param t10={t9+2m}
.param t11={t10+10u}
.param t12={t11+1m}
.param t13={t12+10u}
.param tend={t13+1m}
Vsup sup 0 pwl(0 0 {t0} 0 {t1} {vdd} {t2} {vdd} {t3} 0 {t4} 0 {t5} {vdd} {t6} {vdd} {t7} 0.4 {t8} 0.4 {t9} {vdd} {t10} {vdd} {t11} 0 {t12} 0 {t13} {vdd})
Rs sup vdd 10
Vmeas vdd vpor 0
Xdut vpor 0 pn por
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
.csparam t2={t2}
.csparam t7={t7}
.csparam t8={t8}
.csparam t10={t10}
.csparam t12={t12}
* pA currents on fF nodes: abstol (default 1 pA) and chgtol (10 fC) must be finer; trtol=1 keeps
* the regenerative edges from ending in 'timestep too small'
.option abstol=1e-15 chgtol=1e-18 trtol=1
.tran 1u {tend} 0 20u
.control
run
let d = v(pn) - 0.5*v(vdd)
let e = v(pn) - 0.3*v(vdd)
meas tran tv03 when v(vdd)=0.3 rise=1 > /dev/null
meas tran dlow find d at=$&tv03 > /dev/null
meas tran trel when d=0 rise=1 from=$&tv03 > /dev/null
meas tran vrel find v(vdd) at=$&trel > /dev/null
meas tran tfall when d=0 fall=1 from=$&t2 > /dev/null
meas tran vfall find v(vdd) at=$&tfall > /dev/null
meas tran emin min e from=$&t7 to=$&t8 > /dev/null
* second power-up: 10 us fall from a released state, 1 ms off, 10 us rise; the
* lift capacitor's node has been driven below ground by the fall
meas tran dfull find d at=$&t10 > /dev/null
meas tran tv03b when v(vdd)=0.3 rise=1 from=$&t12 > /dev/null
meas tran dlowb find d at=$&tv03b > /dev/null
* found in one measure: a crossing time passed back through $& keeps only 7
* digits, which is 0.5 us at 0.1 s, or 60 mV on a 10 us ramp
meas tran vrelb find v(vdd) when d=0 rise=1 from=$&tv03b > /dev/null
let tq = t2 - 0.5m
meas tran iavg avg i(vmeas) from=$&tq to=$&t2 > /dev/null
* por_n already above half of VDD at 0.3 V counts as a release there
if dlow gt 0
  let release_v = 0.3
else
  let release_v = vrel
end
* a part not released before the fall never tests the case: 0 fails the row
if dfull lt 0
  let repeat_v = 0
else
  if dlowb gt 0
    let repeat_v = 0.3
  else
    let repeat_v = vrelb
  end
end
let fall_v = vfall
let dip_caught = emin lt 0
let idle_na = iavg*1e9
print release_v
print fall_v
print dip_caught
print repeat_v
print idle_na
.endc
.end
