* Power-on reset: divider of hv diodes, lv/hv release comparator, leakage monitor and dip sensor
.subckt por vdd vss por_n
* divider taps at 1/5 to 4/5 of VDD, long hv diodes for pA bias, caps divide fast edges alike
XD1 t4 t4 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long hv diode, pA bias
XD2 t3 t3 t4 t4 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long hv diode, pA bias
XD3 t2 t2 t3 t3 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long hv diode, pA bias
XD4 t1 t1 t2 t2 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long hv diode, pA bias
XD5 vss vss t1 t1 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long hv diode, pA bias
XCD1 vdd t4 cap_cmim w=8u l=8u $ 96 fF, divides fast edges like the diodes
XCD2 t4 t3 cap_cmim w=8u l=8u $ 96 fF, divides fast edges like the diodes
XCD3 t3 t2 cap_cmim w=8u l=8u $ 96 fF, divides fast edges like the diodes
XCD4 t2 t1 cap_cmim w=8u l=8u $ 96 fF, divides fast edges like the diodes
XCD5 t1 vss cap_cmim w=8u l=8u $ 96 fF, divides fast edges like the diodes
* a tap at k/5 of VDD that carries C to vss needs C*k/(5-k) more to vdd to keep the diodes' ratio
* on fast edges. These caps balance the gate loads and the wire estimates below.
XCX4 vdd t4 cap_cmim w=1.58u l=1.58u $ 4 fF against 1 fF of wire
XCX3 vdd t3 cap_cmim w=3.11u l=3.11u $ 15 fF for the gate load and 4 fF of wire
XCX2 vdd t2 cap_cmim w=2.3u l=2.3u $ 8.3 fF for the gate load and 3 fF of wire
XCX1 vdd t1 cap_cmim w=1.3u l=1.3u $ 2.7 fF for the gate load and 2.5 fF of wire
* release comparator, on only in reset; lv against hv threshold sets 0.86 to 0.89 V
XHS hp s vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ header of the release comparator, off once released
XPD m m hp vdd sg13_hv_pmos w=1u l=1u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror, long for nA
XPM c m hp vdd sg13_hv_pmos w=1u l=1u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror, long for nA
XLF m t1 vss vss sg13_lv_nmos w=0.5u l=1u m=4 ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ lv side of the threshold difference
XNF cf t3 vss vss sg13_hv_nmos w=1u l=0.6u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hv side of the threshold difference
XSF c sb cf vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the release comparator once released
* always-on monitor, about 0.2 nA at tt: cm rises when VDD falls. After a release it also gates
* the next release, because at fast, cold corners it trips above the comparator's own level and
* the comparator, switched on by the assertion, would release again at once
XLM cm vdd vdd vdd sg13_lv_pmos w=1u l=0.3u m=24 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Vgs = 0 leakage, about 0.2 nA
XNM cm t2 vss vss sg13_hv_nmos w=0.3u l=1u m=12 ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv against the lv leakage, long
XLH hx vdd vdd vdd sg13_lv_pmos w=1u l=0.3u m=6 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter more leakage in reset, about 20 mV of hysteresis
XSH cm s hx vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv switch, adds the hysteresis leakage in reset
* cm cannot follow a fast ramp, so in a power-up reset it is held low and the comparator alone
* releases. The latch (a high) remembers a release until the comparator reads VDD low again.
XCM1 cm sb n1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv, holds cm low in a power-up reset against 0.2 nA
XCM2 n1 ab vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv, in series with XCM1
XAP a ab vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ latch, long pmos so set and clear win
XAN a ab vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv latch half
XBP ab a vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ latch, long pmos so set and clear win
XBN ab a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv latch half
XSET ab s vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv, sets the latch against the long pmos
XCLR a cq vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv, clears the latch against the long pmos when the comparator reads VDD low
XFL c cq cq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off current, 15 pA at tt, charges cq over about 0.1 ms, so the comparator's turn-on glitch never clears
XCQ cq vss cap_cmim w=1.3u l=1.3u $ 2.7 fF for the filter
XCAB vdd ab cap_cmim w=1.3u l=1.3u $ 2.7 fF, the latch powers up cleared
XCA a vss cap_cmim w=1.3u l=1.3u $ 2.7 fF, the latch powers up cleared
XKC c s vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv, holds c low once released, comparator off
* dip sensor: h holds the supply level, a dip of about 0.5 V turns XSN on
XDH h h vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ charges h to the supply level
XCH h vss cap_cmim w=5.7u l=5.7u $ 49 fF holds the supply level through a dip
XSN ds vdd h h sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns on when VDD falls 0.5 V below h
XDSR ds t3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears ds once VDD is back
XK1 por_n ds vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls por_n low within microseconds
XK2 s ds vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls s low with por_n
* fast-ramp lift; the diode lets XCC raise c but never pull it down
XCC vdd x cap_cmim w=1.14u l=1.14u $ 2 fF lift for fast ramps
XDC x x c vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv diode, lets XCC raise c only
XDR vss vss x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps x at vss
* release gate and buffers; the caps hold reset while VDD is too low for the devices
XP1 s1 c vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv NOR of comparator and monitor
XP2 s cm s1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv NOR of comparator and monitor
XN1 s c vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv NOR of comparator and monitor
XN2 s cm vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv NOR of comparator and monitor
XCS s vss cap_cmim w=1.8u l=1.8u $ holds s low at low VDD
XI1P sb s vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ buffer
XI1N sb s vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ buffer
XCSB vdd sb cap_cmim w=2.6u l=2.6u $ holds sb high at low VDD
XI2P por_n sb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives 12 reset pins in tens of ns
XI2N por_n sb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives 12 reset pins in tens of ns
XCPN por_n vss cap_cmim w=8u l=8u $ 96 fF holds por_n low at low VDD
* estimated wire loads, from a floorplan of about 60 um by 30 um: the divider and output caps
* in a row along the bottom, devices in rows above. Ideal C elements, because they stand for
* parasitic wiring (Metal1/Metal2 at minimum width, about 0.1 fF/um), not for devices
Cw_t4 t4 vss 1f $ 10 um, between the top two divider diodes and their caps
Cw_t3 t3 vss 4f $ 40 um, divider to the comparator's hv gate and across to the dip sensor
Cw_t2 t2 vss 3f $ 30 um, divider to the 12 monitor gates
Cw_t1 t1 vss 2.5f $ 25 um, divider to the comparator's lv gate
Cw_hp hp vss 0.8f $ 8 um, header to the mirror sources
Cw_m m vss 1f $ 10 um, mirror gates and the lv side's drain
Cw_c c vss 2f $ 20 um, comparator output to its keeper, the lift diode and the NOR
Cw_cf cf vss 0.4f $ 4 um, between the hv side and its cut-off device
Cw_cm cm vss 3f $ 30 um, across the 42 monitor devices and on to the NOR
Cw_s s vss 3f $ 30 um, NOR to the header, buffer, keeper, hysteresis switch and dip pull-down
Cw_s1 s1 vss 0.3f $ 3 um, between the NOR's two series pmos
Cw_hx hx vss 0.5f $ 5 um, hysteresis leakage device to its switch
Cw_n1 n1 vss 0.3f $ 3 um, between the two hold devices
Cw_a a vss 1.5f $ 15 um, latch to its clear device and its cap
Cw_ab ab vss 2f $ 20 um, latch to its set device, its cap and the hold device
Cw_cq cq vss 0.5f $ 5 um, filter device to its cap and the clear device
Cw_sb sb vss 3f $ 30 um, buffer to the output stage, its cap and back to the comparator
Cw_h h vss 1f $ 10 um, dip sensor's charging diode, cap and sensing device
Cw_ds ds vss 2f $ 20 um, dip sensor to both pull-downs
Cw_x x vss 0.5f $ 5 um, lift cap to its two diodes
Cw_pn por_n vss 2.5f $ 25 um, output stage, its cap and the dip pull-down to the block's pin
.ends por
