* five-stage current-starved ring oscillator with a starved Schmitt output
.subckt osc vdd vss coarse1 coarse0 fine2 fine1 fine0 load1 load0 clk

* bias
* The leakage that feeds the hv diode rises steeply with temperature, while the
* hv-to-lv gate transfer falls with it, so the starve current moves far less.
* Every set trim bit adds diode width and slows the ring.
Xleak vdd vb vb vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ Vgs = 0 leakage, about 20 pA
Xdio vb vb vss vss sg13_hv_nmos w=200u l=0.45u ng=1 as=68p ad=68p ps=400.7u pd=400.7u $ 10 units, deep subthreshold
Xdio_fine0 vb vb src_fine0 vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 1 unit
Xsw_fine0 src_fine0 fine0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xdio_fine1 vb vb src_fine1 vss sg13_hv_nmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 2 units
Xsw_fine1 src_fine1 fine1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xdio_fine2 vb vb src_fine2 vss sg13_hv_nmos w=80u l=0.45u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u $ 4 units
Xsw_fine2 src_fine2 fine2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xdio_coarse0 vb vb src_coarse0 vss sg13_hv_nmos w=160u l=0.45u ng=1 as=54.4p ad=54.4p ps=320.7u pd=320.7u $ 8 units
Xsw_coarse0 src_coarse0 coarse0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xdio_coarse1 vb vb src_coarse1 vss sg13_hv_nmos w=320u l=0.45u ng=1 as=108.8p ad=108.8p ps=640.7u pd=640.7u $ 16 units
Xsw_coarse1 src_coarse1 coarse1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xkick vdd vb vdd vdd sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ lifts vb during the supply ramp
Xkickp vss vbp vss vss sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds vbp low during the ramp
Xmir vbp vb vss vss sg13_lv_nmos w=0.15u l=120u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ quarter of a ring starve current
Xpdio vbp vbp vdd vdd sg13_lv_pmos w=0.45u l=120u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ matches pmos to nmos starve

* ring
Xrps1 rp1 vbp vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xrp1 a1 a5 rp1 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrn1 a1 a5 rn1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrns1 rn1 vb vss vss sg13_lv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xc0_1 a1 lc0_1 cap_cmim w=1.0u l=1.0u $ load0, 1.5 fF
Xls0_1 lc0_1 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch
Xc1a_1 a1 lc1_1 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xc1b_1 a1 lc1_1 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xls1_1 lc1_1 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch

Xrps2 rp2 vbp vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xrp2 a2 a1 rp2 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrn2 a2 a1 rn2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrns2 rn2 vb vss vss sg13_lv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xc0_2 a2 lc0_2 cap_cmim w=1.0u l=1.0u $ load0, 1.5 fF
Xls0_2 lc0_2 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch
Xc1a_2 a2 lc1_2 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xc1b_2 a2 lc1_2 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xls1_2 lc1_2 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch

Xrps3 rp3 vbp vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xrp3 a3 a2 rp3 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrn3 a3 a2 rn3 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrns3 rn3 vb vss vss sg13_lv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xc0_3 a3 lc0_3 cap_cmim w=1.0u l=1.0u $ load0, 1.5 fF
Xls0_3 lc0_3 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch
Xc1a_3 a3 lc1_3 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xc1b_3 a3 lc1_3 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xls1_3 lc1_3 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch

Xrps4 rp4 vbp vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xrp4 a4 a3 rp4 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrn4 a4 a3 rn4 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrns4 rn4 vb vss vss sg13_lv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xc0_4 a4 lc0_4 cap_cmim w=1.0u l=1.0u $ load0, 1.5 fF
Xls0_4 lc0_4 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch
Xc1a_4 a4 lc1_4 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xc1b_4 a4 lc1_4 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xls1_4 lc1_4 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch

Xrps5 rp5 vbp vdd vdd sg13_lv_pmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xrp5 a5 a4 rp5 vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrn5 a5 a4 rn5 vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, no gate leakage
Xrns5 rn5 vb vss vss sg13_lv_nmos w=0.3u l=60u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ starve, long for 0.2 nA
Xc0_5 a5 lc0_5 cap_cmim w=1.0u l=1.0u $ load0, 1.5 fF
Xls0_5 lc0_5 load0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch
Xc1a_5 a5 lc1_5 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xc1b_5 a5 lc1_5 cap_cmim w=1.0u l=1.0u $ load1, 1.5 fF
Xls1_5 lc1_5 load1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ load switch

* starved Schmitt trigger
Xs1p1 s1pm a5 s1h vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, small input load
Xs1p2 x a5 s1pm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1n1 x a5 s1nm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1n2 s1nm a5 s1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs1fn s1h x s1nm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hysteresis feedback
Xs1fp s1f x s1pm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ hysteresis feedback
Xs1hs s1h vbp vdd vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 5x ring current
Xs1fs s1f vb vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 5x ring current

* starved inverters, each about 5x faster
Xs2p y x s2h vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs2n y x s2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs2hs s2h vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 20x
Xs2fs s2f vb vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 20x
Xs3p z y s3h vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs3n z y s3f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs3hs s3h vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 20 nA
Xs3fs s3f vb vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 20 nA
* last starved inverters and clock driver
Xs4p w z s4h vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs4n w z s4f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs4hs s4h vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 40 nA
Xs4fs s4f vb vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 40 nA
Xs5p v w s5h vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs5n v w s5f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xs5hs s5h vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ about 100 nA
Xs5fs s5f vb vss vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ about 100 nA
Xop clk v vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 13 stdcell inputs in 2 ns
Xon clk v vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 13 stdcell inputs in 2 ns
.ends osc
