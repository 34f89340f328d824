osc bench: ring oscillator with the controller's clock load

* supplies
* The oscillator and the clock load have their own sources, so power_nw is the
* oscillator alone (its clock driver included, the flip-flops' internal power not).
Vsup sup 0 pwl(0 0 100u {vdd})
Rsup sup vdd 100
Vload supl 0 pwl(0 0 100u {vdd})
Rload supl vddl 100

* trim and oscillator
.include $ROOT/spice/osc_trim.spice
Xtrim vdd 0 c1 c0 f2 f1 f0 l1 l0 osc_trim
Xosc vdd 0 c1 c0 f2 f1 f0 l1 l0 clk osc

* clock load
Xff1 q1 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff2 q2 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff3 q3 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff4 q4 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff5 q5 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff6 q6 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff7 q7 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff8 q8 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff9 q9 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff10 q10 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff11 q11 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xff12 q12 clk 0 0 vddl 0 sg13g2_dfrbpq_1
Xnor nor_out clk 0 vddl 0 sg13g2_nor2_1

.control
set num_threads=1
save v(clk) v(vdd) i(vsup)
tran 20n 3.6m

* The bias settles over about 2 ms after the ramp, so we measure from 2.6 ms.
let t_first = 0
let t_last = 0
let t_rise = 0
let t_fall = 0
let i_osc = 0
let v_end = v(vdd)[length(v(vdd)) - 1]
let v_half = 0.5 * v_end
let v_low = 0.1 * v_end
let v_high = 0.9 * v_end
meas tran t_first when v(clk)=$&v_half rise=1 td=2.6m
meas tran t_last when v(clk)=$&v_half rise=4 td=2.6m
meas tran t_rise trig v(clk) val=$&v_low rise=1 td=2.6m targ v(clk) val=$&v_high rise=1 td=2.6m
meas tran t_fall trig v(clk) val=$&v_high fall=1 td=2.6m targ v(clk) val=$&v_low fall=1 td=2.6m
if t_last > t_first
  meas tran i_osc avg i(vsup) from=$&t_first to=$&t_last
  let freq_khz = 3 / (t_last - t_first) / 1e3
  let power_nw = -i_osc * v_end * 1e9
  echo "freq_khz = $&freq_khz"
  echo "power_nw = $&power_nw"
end
if t_rise > 0
  if t_fall > 0
    let slew_ns = t_rise * 1e9
    if t_fall > t_rise
      let slew_ns = t_fall * 1e9
    end
    echo "slew_ns = $&slew_ns"
  end
end
.endc
.end
