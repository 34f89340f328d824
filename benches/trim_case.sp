medsup trim case: the controller's own search and release on one die
.param vtrim={max(vdd, 1.2)}
* 1 stops after the search, for a scan of many dies
.param search_only=0
.csparam search_only={search_only}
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

* The core comes right after the controller's buffers, as in the offset and trip
* decks, so a seed draws the same core in all three.
.include $ROOT/spice/core.spice
xcore vdd 0 vref vref hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above core

* rst_n drives four stdcell inputs, as in the product
xload1 rst_load1 rst_n vdd 0 sg13g2_inv_1
xload2 rst_load2 rst_n vdd 0 sg13g2_inv_1
xload3 rst_load3 rst_n vdd 0 sg13g2_inv_1
xload4 rst_load4 rst_n vdd 0 sg13g2_inv_1

* a search that ends out of range goes back to WAIT and searches again; two
* more frames after the first release would have come are enough to see it
.tran 0.1u 7m 0 5u uic

.control
set num_threads=1
save v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

let last = 0
let found = 0
let weight = 0
let top = 0
let release_ms = 0

* the first search is done at rising edge 20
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
echo "code = $&found"

* release: rst_n through half the supply. A failed measure leaves no value, so the
* peak decides first whether there is one to read.
if search_only < 1
  delete all
  stop when v(rst_n) > 0.7
  resume
  let top = vecmax(v(rst_n))
  if top > 0.6
    meas tran release_s when v(rst_n)=0.6 rise=1
    let release_ms = release_s * 1e3
    echo "release_ms = $&release_ms"
  else
    echo "released = 0"
  end
end
.endc
.end
