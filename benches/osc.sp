osc bench: ring oscillator with the controller's clock load, then a drop to 0.65 V

.param tramp=10u

* pA currents on fF nodes need tight charge and current tolerances, or the
* transient stops with a timestep too small
.option abstol=1e-15 chgtol=1e-17 trtol=1

* supplies
* The oscillator and the clock load have their own sources, so power_nw is the
* oscillator alone (its clock driver included, the load's internal power not).
* Both fall to 0.65 V after the first record, below every corner's power-on reset
* fall, where the oscillator must still clock the brown-out sample.
Vsup sup 0 pwl(0 0 {tramp} {vdd} 3.8m {vdd} 3.9m 0.65)
Rsup sup vdd 100
Vload supl 0 pwl(0 0 {tramp} {vdd} 3.8m {vdd} 3.9m 0.65)
Rload supl vddl 100

* trim and oscillator
.include $ROOT/spice/osc_trim.spice
Xtrim vdd 0 c1 c0 f2 f1 f0 l1 l0 osc_trim
Xosc vdd 0 c1 c0 f2 f1 f0 l1 l0 clk osc

* clock load
* The controller reads clk through one sg13g2_buf_1, the only cell on the net.
Xld n1 clk vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(clk) v(vdd) i(vsup)
tran 1u 5.6m

* The slow corner's first edge comes about 1.5 ms after a 10 us ramp, so the
* record starts at 2.6 ms. The low-supply record starts 0.7 ms after the drop.
let t_start = 0
let t_first = 0
let t_last = 0
let t_rise = 0
let t_fall = 0
let t_low_first = 0
let t_low_last = 0
let i_osc = 0
let v_top = 0
meas tran v_top find v(vdd) at=3.7m
let v_half = 0.5 * v_top
let v_low = 0.1 * v_top
let v_high = 0.9 * v_top
* start-up: the first clock edge through half of VDD once VDD is above 0.75 V.
* Below that the power-on reset holds the controller, and a 1 ms ramp gives
* one power-up glitch on clk near 0.5 V that is no oscillation.
let clk_over_half = v(clk) - 0.5 * v(vdd)
meas tran t_good when v(vdd)=0.75 rise=1
meas tran t_start when clk_over_half=0 rise=1 from=$&t_good
meas tran t_first when v(clk)=$&v_half rise=1 td=2.6m
meas tran t_last when v(clk)=$&v_half rise=4 td=2.6m
meas tran t_rise trig v(clk) val=$&v_low rise=1 td=2.6m targ v(clk) val=$&v_high rise=1 td=2.6m
meas tran t_fall trig v(clk) val=$&v_high fall=1 td=2.6m targ v(clk) val=$&v_low fall=1 td=2.6m
meas tran t_low_first when v(clk)=0.325 rise=1 td=4.6m
meas tran t_low_last when v(clk)=0.325 rise=3 td=4.6m
if t_last > t_first
  if t_last < 3.8m
    meas tran i_osc avg i(vsup) from=$&t_first to=$&t_last
    let freq_khz = 3 / (t_last - t_first) / 1e3
    let power_nw = -i_osc * v_top * 1e9
    echo "freq_khz = $&freq_khz"
    echo "power_nw = $&power_nw"
  end
end
if t_start > 0
  let start_ms = t_start * 1e3
  echo "start_ms = $&start_ms"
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
if t_low_last > t_low_first
  let freq_low_khz = 2 / (t_low_last - t_low_first) / 1e3
  echo "freq_low_khz = $&freq_low_khz"
end
.endc
.end
