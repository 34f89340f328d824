medsup comparator noise: input-referred noise of the StrongARM's integration phase at the reference common mode
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/spice/comparator.spice
.temp 27

* KLU gives wrong .noise results, so this deck keeps the Sparse solver
.option sparse

* whole comparator for the integration time: header on, code 16, both inputs on
* vref, one clock edge of 20 ns behind 1 kohm as from the controller
* vref behind 100 kohm with the core's decoupling capacitor
vdd vdd_src 0 1.2
rsup vdd_src vdd 1
vref vref_src 0 0.6
rref vref_src vref 100k
xcref vref 0 cap_cmim w=23.6u l=23.6u
vlow low_src 0 0
vhigh high_src 0 1.2
rhdr low_src hdr_n 1k
vclk clk_src 0 pwl(0 0 100n 0 120n 1.2)
rclk clk_src cmp_clk 1k
rt4 high_src trim4 1k
rt3 low_src trim3 1k
rt2 low_src trim2 1k
rt1 low_src trim1 1k
rt0 low_src trim0 1k
xcmp vdd 0 vref vref hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above comparator

* integration phase for .noise: the comparator's input pair and tail (XM1, XM2,
* XMT) with the tail on and the drains on noiseless loads. The loads are set to
* hold the drains at the middle of the swing that the transient measures.
vsw vsw 0 1.2
vcm cm 0 0.6
vin inp cm dc 0 ac 1
xm1 dip inp tail 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 din cm tail 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt tail vsw 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vip vsw lp dc 0
vin_load vsw ln dc 0
rlp lp dip 100k noisy=0
rln ln din 100k noisy=0

.control
set num_threads=1

* vectors made before the first analysis live in the const plot and survive every one
let integration_s = 0
let swing_v = 0
let drop = 0
let load = 0
let drain_v = 0
let drain_a = 0

* integration time: from the tail switching on to the first 50 mV fall of a latch
* output, after which the cross-coupled pair has taken over
tran 10p 400n
meas tran t_on when v(xcmp.clks)=0.6 rise=1
let gap = v(xcmp.vsw) - v(xcmp.op)
meas tran t_end when gap=0.05 rise=1
meas tran v_dip find v(xcmp.dip) at=t_end
meas tran v_rail find v(xcmp.vsw) at=t_end
let integration_s = t_end - t_on
let swing_v = v_rail - v_dip
if integration_s <= 0
  echo "error: no integration phase found"
  quit 1
end
echo "integration_s = $&integration_s"
echo "swing_v = $&swing_v"

* each pass sets the loads for a drain at vsw minus half the swing, and six
* passes settle the drain to well under a millivolt
let drop = swing_v / 2
foreach pass 1 2 3 4 5 6
  op
  let load = drop / i(vip)
  alter rlp = $&load
  alter rln = $&load
end
op
let drain_v = v(dip)
let drain_a = i(vip)
echo "drain_v = $&drain_v"
echo "drain_a = $&drain_a"

* the integrated plot comes last, the spectrum just before it
noise v(dip,din) vin dec 20 1 100g
print inoise_total
setplot previous
write noise.raw inoise_spectrum
quit 0
.endc
.end
