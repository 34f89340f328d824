medsup offset: comparator offset before and after the controller's own trim
.param vtrim={max(vdd, 1.2)}
.include $ROOT/benches/trim_bench.spice

* the supply powers up from 0 V in 1 us, because an operating point at full
* supply does not always converge with the controller's bridges
vsup vdd_dc 0 dc {vtrim}
vramp vdd_dc vdd_src pwl(0 {vtrim} 1u 0)
rsup vdd_src vdd 1
vrs vref_src 0 pwl(0 0 0.5u 0.6)
rref vref_src vref 100k

* bench input: node m is tied to vref plus vtest through the divider's reset switch
vtest vref_m vref dc 0

* 8 kHz clock with 20 ns edges, por_n released after 5 us
vclk clk_src 0 pulse(0 {vtrim} 62.5u 20n 20n 62.48u 125u)
rclk clk_src clk 1k
vpor por_src 0 pwl(0 0 5u 0 5.02u {vtrim})
rpor por_src por_n 1k
vmode1 mode1 0 dc 0
vmode0 mode0 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

xctl vdd 0 por_n clk above mode1 mode0 code4 code3 code2 code1 code0
+ rst_n bod hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 trim_bench_ctrl

* the core, with vtest between its divider and comparator references
.include $ROOT/spice/core.spice
xcore vdd 0 vref_m vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core

.tran 0.1u 5m 0 5u uic

.control
set num_threads=1
save v(above) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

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
let offset_mv = 0

* the controller's own search: a trip check, a reference check and a second
* trip check, then six trim cycles, done at rising edge 20; the stop lands
* 10 us after it
stop when time > 2447.5u
run
let last = length(time) - 1
if time[last] < 2447.5e-6
  echo "error: trim transient ended early"
  quit 1
end
let weight = 16
foreach line 4 3 2 1 0
  if v(trim$line)[last] > 0.6
    let found = found + weight
  end
  let weight = weight / 2
end
set trimmed = "$&found"
echo "code = $trimmed"

* from here the comparator decides in every cycle with node m tied; a decision
* made in the low half before rising edge k is read 10 us after that edge; ten
* decisions over +-51.2 mV, wider than the trim range, leave 0.1 mV
alter vmode0 dc = 1.0
let edge = 21
foreach pass 1 2
  if $pass = 1
    let found = 16
  else
    let found = $trimmed
  end
  let weight = 16
  foreach line 4 3 2 1 0
    let bit = floor(found / weight)
    let found = found - bit * weight
    let bit = bit * 1.0
    alter vcode$line dc = $&bit
    let weight = weight / 2
  end

  let low = -0.0512
  let high = 0.0512
  let middle = 0
  alter vtest dc = 0
  let tries = 0
  while tries < 10
    delete all
    let stop_at = 62.5e-6 + (edge - 1) * 125e-6 + 10e-6
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    if time[last] < stop_at
      echo "error: offset transient ended early"
      quit 1
    end
    if v(above)[last] > 0.6
      let high = middle
    else
      let low = middle
    end
    let middle = (low + high) / 2
    alter vtest dc = $&middle
    let tries = tries + 1
    let edge = edge + 1
  end

  let offset_mv = 500 * (low + high)
  if $pass = 1
    echo "raw_mv = $&offset_mv"
  else
    let offset_mv = abs(offset_mv)
    echo "cal_mv = $&offset_mv"
  end
end
.endc
.end
