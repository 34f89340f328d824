medsup trip: falling and rising trip by bisection of VDD after the controller's own trim
.param vtrim={max(vdd, 1.2)}
* a code of 0 to 31 replaces the controller's own, for the trim drift bench
.param forced_code=-1
.csparam forced_code={forced_code}
* 0 leaves out the rising trip, which the trim drift bench does not read
.param rise_pass=1
.csparam rise_pass={rise_pass}
.include $ROOT/benches/trim_bench.spice

* ngspice's default charge tolerance of 10 fC is coarser than the charge on most
* nodes of the core
.option chgtol=1e-15

* the supply powers up from 0 V in 1 us, because an operating point at full
* supply does not always converge with the controller's bridges
vsup vdd_dc 0 dc {vtrim}
vramp vdd_dc vdd_src pwl(0 {vtrim} 1u 0)
rsup vdd_src vdd 1
vrs vref_src 0 pwl(0 0 0.5u 0.6)
rref vref_src vref 100k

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

.include $ROOT/spice/core.spice
xcore vdd 0 vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core

.tran 0.1u 12.4m 0 5u uic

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

* the controller's own search at the trim supply, after a trip check, a
* reference check and a second trip check, done at rising edge 20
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
if forced_code >= 0
  let found = forced_code
end
echo "code = $&found"
let weight = 16
let bit = found
foreach line 4 3 2 1 0
  if bit >= weight
    alter vcode$line dc = 1.0
    let bit = bit - weight
  end
  let weight = weight / 2
end

* bench frames of four cycles with that code: the plates move at edge 4j+2 and
* the decision is read 5 us before edge 4j+3, where the next VDD is set
alter vmode1 dc = 1.0
let edge = 23
* windows of 102.4 mV reach past the rows' limits on both sides, so a trip outside
* its window still fails its row; ten frames leave 0.1 mV
foreach pass 1 2
  if $pass = 2
    if rise_pass < 1
      break
    end
  end
  if $pass = 1
    let low = 1.0
    let high = 1.1024
  else
    alter vmode0 dc = 1.0
    let low = 1.03
    let high = 1.1324
  end
  let middle = (low + high) / 2
  alter vsup dc = $&middle
  let tries = 0
  while tries < 10
    delete all
    let stop_at = 62.5e-6 + (edge - 1) * 125e-6 - 5e-6
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    if time[last] < stop_at
      echo "error: trip transient ended early"
      quit 1
    end
    if v(above)[last] > 0.5 * middle
      let high = middle
    else
      let low = middle
    end
    let middle = (low + high) / 2
    alter vsup dc = $&middle
    let tries = tries + 1
    let edge = edge + 4
  end
  if $pass = 1
    echo "fall_v = $&middle"
  else
    echo "rise_v = $&middle"
  end
end
.endc
.end
