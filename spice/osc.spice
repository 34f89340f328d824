* five-stage current-starved ring oscillator with a starved Schmitt output
.subckt osc vdd vss coarse1 coarse0 fine2 fine1 fine0 load1 load0 clk

* temperature-compensated bias
* The leakers' current rises steeply with temperature. It sets the drop of an hv
* PMOS diode, and the lv compensator sees that drop, so the hv-to-lv threshold
* difference cancels most of the slope (ring current 0.8x at 0 C and 1.4x at
* 70 C at tt). Fine and coarse0 add leaker fingers, coarse1 widens the diode.
* Unit leakers are fingers of one width because narrow lv devices leak
* differently at each corner. Keep lv gate area off vbx, a picoampere node: a
* large lv compensator there stopped the transient with a timestep too small.
Xleak vbx vss vss vss sg13_lv_nmos w=4.8u l=20u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u $ Vgs = 0 leakage, 16 unit fingers of 0.3u, about 0.2 nA; 8 kHz with the ring's wire loads
Xleak_f0 vbx vss lf0 vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fine0, one unit finger, about +8 % frequency
Xsw_f0 lf0 fine0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv switch, no gate leakage
Xleak_f1 vbx vss lf1 vss sg13_lv_nmos w=0.6u l=20u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u $ fine1, two unit fingers
Xsw_f1 lf1 fine1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv switch
Xleak_f2 vbx vss lf2 vss sg13_lv_nmos w=1.2u l=20u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u $ fine2, four unit fingers
Xsw_f2 lf2 fine2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv switch
Xleak_c0 vbx vss lc0 vss sg13_lv_nmos w=16.2u l=20u ng=54 as=5.508p ad=5.508p ps=69.12u pd=69.12u $ coarse0, 54 unit fingers, current x4
Xsw_c0 lc0 coarse0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv switch
Xdio vbx vbx vdd vdd sg13_hv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ hv diode, about 0.2 V of drop at 0.15 nA
Xdio_c1 vbx vbx dc1 vdd sg13_hv_pmos w=128u l=0.5u ng=1 as=43.52p ad=43.52p ps=256.7u pd=256.7u $ coarse1, four times the diode width, current / 4.5
Xsw_c1 dc1 c1n vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ source-side switch, an NMOS here would sit near vdd
Xinv_c1p c1n coarse1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static inverter for the switch gate
Xinv_c1n c1n coarse1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static inverter, hv for no gate leakage
Xcomp vn vbx vdd vdd sg13_lv_pmos w=0.3u l=11u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ lv compensator, the only lv gate on vbx

* start-up kick
* Gate capacitance ties vbx to vdd, so vbx rises with a fast supply and the
* compensator starts off. k holds vbx one diode above itself until k charges,
* and the diode blocks once vbx is near its final value, so a falling vdd can
* still pull vbx down with it.
Xkd k k vbx vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv PMOS diode, pulls vbx down while k is low
Xkc vss k vss vss sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ hv gate capacitor, about 0.45 pF
Xkr k k vdd vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ empties k when vdd goes away

* starve mirrors, all hv with unit W/L 0.3/20
Xndio vn vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one ring unit
Xnmir vp vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one ring unit, feeds the PMOS side
Xpdio vp vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one ring unit

* ring
Xrps1 rp1 vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ PMOS starve, one unit
Xrp1 a1 a5 rp1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv inverter, no gate leakage
Xrn1 a1 a5 rn1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv inverter
Xrns1 rn1 vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ NMOS starve, one unit
Xc0_1 a1 lc0_1 cap_cmim w=1.0u l=1.0u $ load0, about 1.5 fF
Xls0_1 lc0_1 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch, hv
Xc1_1 a1 lc1_1 cap_cmim w=1.4u l=1.4u $ load1, about 3 fF
Xls1_1 lc1_1 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch, hv

Xrps2 rp2 vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrp2 a2 a1 rp2 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrn2 a2 a1 rn2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrns2 rn2 vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc0_2 a2 lc0_2 cap_cmim w=1.0u l=1.0u
Xls0_2 lc0_2 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc1_2 a2 lc1_2 cap_cmim w=1.4u l=1.4u
Xls1_2 lc1_2 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xrps3 rp3 vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrp3 a3 a2 rp3 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrn3 a3 a2 rn3 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrns3 rn3 vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc0_3 a3 lc0_3 cap_cmim w=1.0u l=1.0u
Xls0_3 lc0_3 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc1_3 a3 lc1_3 cap_cmim w=1.4u l=1.4u
Xls1_3 lc1_3 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xrps4 rp4 vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrp4 a4 a3 rp4 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrn4 a4 a3 rn4 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrns4 rn4 vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc0_4 a4 lc0_4 cap_cmim w=1.0u l=1.0u
Xls0_4 lc0_4 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc1_4 a4 lc1_4 cap_cmim w=1.4u l=1.4u
Xls1_4 lc1_4 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xrps5 rp5 vp vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrp5 a5 a4 rp5 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrn5 a5 a4 rn5 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrns5 rn5 vn vss vss sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc0_5 a5 lc0_5 cap_cmim w=1.0u l=1.0u
Xls0_5 lc0_5 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xc1_5 a5 lc1_5 cap_cmim w=1.4u l=1.4u
Xls1_5 lc1_5 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* starved Schmitt trigger and graded inverters
* Only the NMOS side is starved. Every crowbar path runs through a foot, rising
* outputs are fast, and vp keeps only the ring's gates, so it settles in time
* at ss and 0 C.
Xs1p1 s1pm a5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv, light load on a5
Xs1p2 x a5 s1pm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1n1 x a5 s1nm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1n2 s1nm a5 s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1fn vdd x s1nm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hysteresis, current limited by the foot
Xs1fs s1f vn vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 3 ring units

Xs2p y x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum lv, unstarved rise
Xs2n y x s2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv
Xs2fs s2f vn vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 10 ring units
Xs3p z y vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum lv, unstarved rise
Xs3n z y s3f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv
Xs3fs s3f vn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 30 ring units
Xs4p w z vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum lv, unstarved rise
Xs4n w z s4f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv
Xs4fs s4f vn vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ about 150 ring units
Xs5p u w vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum lv, unstarved rise
Xs5n u w s5f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv
Xs5fs s5f vn vss vss sg13_hv_nmos w=15u l=0.45u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u $ about 750 ring units

* clock driver
Xop clk u vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ unstarved rise, fast because u falls in a few ns
Xon clk u of vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum lv, starved by ofs
Xofs of vn vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ lv foot, about 2 uA, a 2 to 3 ns edge into the controller's clock buffer and its wire

* estimated wire loads
* Plain capacitors to vss stand for wiring, as an extraction would give them.
* Floorplan of about 50 x 45 um: the bias and its leakers at the left, the
* ring as five columns of 4 um in the middle (each stage stacked, its 20 um
* starve devices setting the height), the Schmitt trigger and graded chain at
* the right. Minimum-width Metal1 and Metal2 at about 0.1 fF/um.
Cw_vbx vbx vss 5f $ 50 um through the leakers, diodes and compensator
Cw_lf0 lf0 vss 0.2f $ 2 um strap to its switch
Cw_lf1 lf1 vss 0.2f $ 2 um strap
Cw_lf2 lf2 vss 0.2f $ 2 um strap
Cw_lc0 lc0 vss 0.2f $ 2 um strap
Cw_dc1 dc1 vss 0.5f $ 5 um beside the wide coarse diode
Cw_c1n c1n vss 0.3f $ 3 um to the switch gate
Cw_k k vss 0.5f $ 5 um from the kick capacitor
Cw_vn vn vss 6f $ 60 um along the ring, the chain feet and the clock driver
Cw_vp vp vss 3f $ 30 um along the ring
Cw_a1 a1 vss 0.5f $ 5 um to the next column
Cw_a2 a2 vss 0.5f $ 5 um to the next column
Cw_a3 a3 vss 0.5f $ 5 um to the next column
Cw_a4 a4 vss 0.5f $ 5 um to the next column
Cw_a5 a5 vss 2.5f $ 20 um back across the ring, 5 um on to the Schmitt trigger
Cw_rp1 rp1 vss 0.2f $ 2 um strap between stacked devices
Cw_rp2 rp2 vss 0.2f $ 2 um strap
Cw_rp3 rp3 vss 0.2f $ 2 um strap
Cw_rp4 rp4 vss 0.2f $ 2 um strap
Cw_rp5 rp5 vss 0.2f $ 2 um strap
Cw_rn1 rn1 vss 0.2f $ 2 um strap
Cw_rn2 rn2 vss 0.2f $ 2 um strap
Cw_rn3 rn3 vss 0.2f $ 2 um strap
Cw_rn4 rn4 vss 0.2f $ 2 um strap
Cw_rn5 rn5 vss 0.2f $ 2 um strap
Cw_l01 lc0_1 vss 0.2f $ 2 um strap to the load switch
Cw_l02 lc0_2 vss 0.2f $ 2 um strap
Cw_l03 lc0_3 vss 0.2f $ 2 um strap
Cw_l04 lc0_4 vss 0.2f $ 2 um strap
Cw_l05 lc0_5 vss 0.2f $ 2 um strap
Cw_l11 lc1_1 vss 0.2f $ 2 um strap
Cw_l12 lc1_2 vss 0.2f $ 2 um strap
Cw_l13 lc1_3 vss 0.2f $ 2 um strap
Cw_l14 lc1_4 vss 0.2f $ 2 um strap
Cw_l15 lc1_5 vss 0.2f $ 2 um strap
Cw_s1pm s1pm vss 0.2f $ 2 um strap in the Schmitt stack
Cw_s1nm s1nm vss 0.3f $ 3 um, also reaches the hysteresis device
Cw_s1f s1f vss 0.2f $ 2 um strap to the foot
Cw_x x vss 0.5f $ 5 um to the next stage and the hysteresis gate
Cw_s2f s2f vss 0.2f $ 2 um strap to the foot
Cw_y y vss 0.5f $ 5 um stage to stage
Cw_s3f s3f vss 0.2f $ 2 um strap
Cw_z z vss 0.5f $ 5 um stage to stage
Cw_s4f s4f vss 0.2f $ 2 um strap
Cw_w w vss 0.5f $ 5 um stage to stage
Cw_s5f s5f vss 0.3f $ 3 um beside the wide foot
Cw_u u vss 0.5f $ 5 um to the clock driver
Cw_of of vss 0.2f $ 2 um strap
Cw_clk clk vss 10f $ 100 um of clock wiring to the controller's clock buffer
.ends osc
