medsup model fit: comparator thresholds by code and supply, and the divider's charge sharing
.param vtrim={max(vdd, 1.2)}
.csparam vtrim={vtrim}
.include $ROOT/benches/trim_bench.spice

.option chgtol=1e-15

* the supply powers up from 0 V in 1 us, as on the trip bench
vsup vdd_dc 0 dc {vtrim}
vramp vdd_dc vdd_src pwl(0 {vtrim} 1u 0)
rsup vdd_src vdd 1
vrs vref_src 0 pwl(0 0 0.5u 0.6)
rref vref_src vref 100k

* node m is tied to vref plus vtest through the divider's reset switch
vtest vref_m vref dc 0

* 8 kHz clock with 20 ns edges, por_n released after 5 us
vclk clk_src 0 pulse(0 {vtrim} 62.5u 20n 20n 62.48u 125u)
rclk clk_src clk 1k
vpor por_src 0 pwl(0 0 5u 0 5.02u {vtrim})
rpor por_src por_n 1k
vmode1 mode1 0 dc 0
vmode0 mode0 0 dc 1
vcode4 code4 0 dc 1
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

xctl vdd 0 por_n clk above mode1 mode0 code4 code3 code2 code1 code0
+ rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 trim_bench_ctrl

.include $ROOT/spice/core.spice
xcore vdd 0 vref_m vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core

* one unit capacitor alone, charged at 1 V/us, gives the unit capacitance
vunit unit_src 0 pwl(0 0 1u 0 2u 1)
xunit unit_src 0 cap_cmim w=3.6u l=3.6u

.tran 0.1u 8m 0 5u uic

.control
set num_threads=1
save v(above) v(xcore.m) v(vref) i(vunit)

* vectors made before the first run live in the const plot and survive every run
let last = 0
let found = 0
let weight = 0
let bit = 0
let low = 0
let high = 0
let middle = 0
let tries = 0
let edge = 0
let stop_at = 0
let level = 0
let unit_f = 0

stop when time > 1.5u
run
let last = length(time) - 1
let unit_f = -i(vunit)[last] * 1e-6
echo "unit_f = $&unit_f"

* thresholds of m - vref in the trim condition, decided in every cycle: a decision
* made in the low half before rising edge k is read 10 us after that edge; eleven
* decisions over +-102.4 mV leave 0.1 mV
let edge = 2
foreach pass 1 2 3 4
  let found = 16
  let level = vtrim
  set label = threshold_code16_mv
  if $pass = 2
    let found = 8
    set label = threshold_code8_mv
  end
  if $pass = 3
    let found = 24
    set label = threshold_code24_mv
  end
  if $pass = 4
    let level = 1.05
    set label = threshold_trip16_mv
  end
  alter vsup dc = $&level
  let weight = 16
  foreach line 4 3 2 1 0
    let bit = floor(found / weight)
    let found = found - bit * weight
    let bit = bit * 1.0
    alter vcode$line dc = $&bit
    let weight = weight / 2
  end

  let low = -0.1024
  let high = 0.1024
  let middle = 0
  alter vtest dc = 0
  let tries = 0
  while tries < 11
    delete all
    let stop_at = 62.5e-6 + (edge - 1) * 125e-6 + 10e-6
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    if time[last] < stop_at
      echo "error: threshold transient ended early"
      quit 1
    end
    if v(above)[last] > 0.5 * level
      let high = middle
    else
      let low = middle
    end
    let middle = (low + high) / 2
    alter vtest dc = $&middle
    let tries = tries + 1
    let edge = edge + 1
  end
  let middle = middle * 1e3
  echo "$label = $&middle"
end

* divider: bench frames of four cycles from edge 4j, node m read 7.5 us before the
* comparator's clock in cycle 2; trip frames at two supplies, then one with hys
alter vtest dc = 0
alter vcode4 dc = 1.0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vmode1 dc = 1.0
alter vmode0 dc = 0
let edge = 4 * ceil(edge / 4) + 4
foreach frame 1 2 3
  let level = 1.1
  set label = divider_fall_1v10_mv
  if $frame = 1
    let level = 1.0
    set label = divider_fall_1v00_mv
  end
  if $frame = 3
    alter vmode0 dc = 1.0
    set label = divider_hys_1v10_mv
  end
  alter vsup dc = $&level
  delete all
  let stop_at = 62.5e-6 + (edge + 1) * 125e-6 + 55e-6
  stop when time > $&stop_at
  resume
  let last = length(time) - 1
  if time[last] < stop_at
    echo "error: divider transient ended early"
    quit 1
  end
  let middle = (v(xcore.m)[last] - v(vref)[last]) * 1e3
  echo "$label = $&middle"
  let edge = edge + 4
end
.endc
.end
