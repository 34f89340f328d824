medsup model fit: oscillator frequency at the corner's supply and 0.1 V below it
.param t1=2.2m
.param t2={t1+10u}
.param tend={t2+0.9m}

Vsup sup 0 pwl(0 0 10u {vdd} {t1} {vdd} {t2} {vdd-0.1})
Rsup sup vdd 100
Vload supl 0 pwl(0 0 10u {vdd} {t1} {vdd} {t2} {vdd-0.1})
Rload supl vddl 100

.include $ROOT/spice/osc_trim.spice
Xtrim vdd 0 c1 c0 f2 f1 f0 l1 l0 osc_trim
Xosc vdd 0 c1 c0 f2 f1 f0 l1 l0 clk osc

Xld n1 clk vddl 0 sg13g2_buf_1

.option abstol=1e-15 chgtol=1e-17 trtol=1
.tran 1u {tend}

.control
set num_threads=1
save v(clk) v(vdd)
run
let t_first = 0
let t_last = 0
let t_low_first = 0
let t_low_last = 0
let clk_over_half = v(clk) - 0.5 * v(vdd)
* three periods before the step, after the slowest start-up, and two after it
meas tran t_first when clk_over_half=0 rise=1 td=1.5m
meas tran t_last when clk_over_half=0 rise=4 td=1.5m
meas tran t_low_first when clk_over_half=0 rise=1 td=2.5m
meas tran t_low_last when clk_over_half=0 rise=3 td=2.5m
if t_last > t_first
  let osc_frequency_hz = 3 / (t_last - t_first)
  echo "osc_frequency_hz = $&osc_frequency_hz"
end
if t_low_last > t_low_first
  let osc_frequency_low_hz = 2 / (t_low_last - t_low_first)
  echo "osc_frequency_low_hz = $&osc_frequency_low_hz"
end
.endc
.end
