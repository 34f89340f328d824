* StrongARM comparator with capacitive offset trim, output latch, header and isolation
.subckt comparator vdd vss inp inn hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above

* header and switched rail
XMH vsw hdr_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv, off leakage in pA; 2u carries the decision current
* rail charge for one decision, droop under 20 mV
XCSW vsw vss cap_cmim w=10u l=10u $ 150 fF holds the rail during a decision
* The rail is pulled to vss while the header is off. Left floating it collapsed
* through the latch at about 22 V/ms, and that stopped the transient at fast.
XMPD vsw hdr_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, fA off leakage while the header is on

* clock buffer: latch enable first, StrongARM clock two stages later
XMC1P clkb cmp_clk vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum clock buffer
XMC1N clkb cmp_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum clock buffer
XMC2P clkl clkb vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum clock buffer
XMC2N clkl clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum clock buffer
XMC3P clkd clkl vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum clock buffer
XMC3N clkd clkl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum clock buffer
* drives tail and four reset devices
XMC4P clks clkd vsw vsw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives tail and four reset gates
XMC4N clks clkd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives tail and four reset gates

* tail switch
XMT tail clks vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ decision within a few ns

* input pair, long for matching, common mode at vref
XM1 dip inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2 for about 3 mV sigma
XM2 din inn tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2 for about 3 mV sigma

* cross-coupled pair, op falls when inp is higher
XM3 op on dip vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum for latch matching
XM4 on op din vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum for latch matching
XM5 op on vsw vsw sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum for latch matching
XM6 on op vsw vsw sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ longer than minimum for latch matching

* reset to vsw while clks is low
XM7 op clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, minimum
XM8 on clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, minimum
XM9 dip clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, minimum
XM10 din clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset only, minimum

* integration capacitance, sets the trim step near 2 mV
XCFP dip vss cap_cmim w=7.5u l=7.5u $ 84 fF sets a trim step near 2 mV
XCFN din vss cap_cmim w=7.5u l=7.5u $ 84 fF sets a trim step near 2 mV

* trim arrays: a set bit grounds the bottom plate, a clear bit ties it to its own
* integration node through a pmos, so no plate floats and no decision remembers the last
* dip side, binary weighted from 2.2 fF units, switch width scaled with weight
XCTp4_0 dip tbp4 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp4_1 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_2 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_3 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_4 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_5 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_6 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_7 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_8 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_9 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_10 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_11 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_12 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_13 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_14 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp4_15 dip tbp4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp4 tbp4 trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ width scaled with weight
XMSp4 tbp4 trim4 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp3_0 dip tbp3 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp3_1 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_2 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_3 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_4 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_5 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_6 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_7 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp3 tbp3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ width scaled with weight
XMSp3 tbp3 trim3 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp2_0 dip tbp2 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp2_1 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp2_2 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp2_3 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp2 tbp2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ width scaled with weight
XMSp2 tbp2 trim2 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp1_0 dip tbp1 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp1_1 dip tbp1 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp1 tbp1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width scaled with weight
XMSp1 tbp1 trim1 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp0_0 dip tbp0 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XMTp0 tbp0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width scaled with weight
XMSp0 tbp0 trim0 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
* din side tied to code 20. The drawn core's wiring leaves about 10 mV of offset at
* code 16, which put the nominal search at code 7 and the low end of the range
* within reach of mismatch; code 20 brings the nominal search back to code 16.
XCTn4_0 din tbn4 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn4_1 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_2 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_3 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_4 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_5 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_6 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_7 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_8 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_9 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_10 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_11 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_12 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_13 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_14 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn4_15 din tbn4 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn4 tbn4 vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ width scaled with weight
XMSn4 tbn4 vdd din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn3_0 din tbn3 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn3_1 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_2 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_3 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_4 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_5 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_6 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_7 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn3 tbn3 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ width scaled with weight
XMSn3 tbn3 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn2_0 din tbn2 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn2_1 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn2_2 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn2_3 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn2 tbn2 vdd vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ width scaled with weight
XMSn2 tbn2 vdd din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn1_0 din tbn1 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn1_1 din tbn1 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn1 tbn1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width scaled with weight
XMSn1 tbn1 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn0_0 din tbn0 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XMTn0 tbn0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width scaled with weight
XMSn0 tbn0 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum

* equal inverters on op and on, so both latch outputs see the same load
XMB1P opb op vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB1N opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB2P onb on vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB2N onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB3P onbb onb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB3N onbb onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
* decision: x low only when op fell and on stayed high
XMA2P x onbb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMA3P x opb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMA2N x onbb xs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMA3N xs opb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
* two more stages keep the latch's charge sharing away from op and on, which
* otherwise gave the comparator about 1 mV of memory of its last decision
XMB4P xb x vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB4N xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB5P xd xb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XMB5N xd xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum

* output latch, transparent while clkl is high, so it reads below until regeneration
XML1N xd clkl lat vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML1P xd clkb lat vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML2P latb lat vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML2N latb lat vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
* weak feedback inverter
XML3P latf latb vsw vsw sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML3N latf latb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML4N latf clkb lat vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML4P latf clkl lat vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML5P q_n latb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum
XML5N q_n latb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum

* isolation on the always-on rail: reads below while the header is off
XMI1P above_s hdr_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ isolation, always on, minimum
XMI2P above q_n above_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ isolation, always on, minimum
XMI1N above hdr_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ isolation, always on, minimum
XMI2N above q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ isolation, always on, minimum
.ends comparator

