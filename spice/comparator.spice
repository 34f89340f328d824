* StrongARM comparator with capacitive offset trim, output latch, header and isolation
.subckt comparator vdd vss inp inn hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above

* header and switched rail
XMH vsw hdr_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ hv, off leakage in pA; 2u carries the decision current
* rail charge for one decision, droop under 20 mV
XCSW vsw vss cap_cmim w=10u l=10u $ 150 fF holds the rail during a decision
* The rail is pulled to vss while the header is off. Left floating it collapsed
* through the latch at about 22 V/ms, and that stopped the transient at fast.
XMPD vsw hdr_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hv, fA off leakage while the header is on

* clock buffer: latch enable first, StrongARM clock once the latch reads below
XMC1P clkb cmp_clk vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum clock buffer
XMC1N clkb cmp_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum clock buffer
XMC2P clkl clkb vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum clock buffer
XMC2N clkl clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum clock buffer
* clkd = not(clkl and (q_n or clks)). The StrongARM stays in reset until the opened
* latch has fallen back to its reset reading (q_n high), and clks then holds itself
* through the decision. A latch still switching as the integration began gave the
* drawn core about 2 mV of memory of its last decision.
XMC3P clkd clkl vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ resets the StrongARM as fast as the inverter it replaced
XMG1P clkd q_n gp vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, only ends the hold
XMG2P gp clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, only ends the hold
XMC3N clkd clkl gn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, twice the inverter's width
XMG1N gn q_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, twice the inverter's width
XMG2N gn clks vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds the decision once started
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
XCFP dip vss cap_cmim w=8.1u l=8.1u $ 100 fF sets the trim step, and gives back what quiet tracks took off the wiring
XCFN din vss cap_cmim w=8.1u l=8.1u $ 100 fF sets the trim step, and gives back what quiet tracks took off the wiring

* trim arrays: a set bit grounds the bottom plate, a clear bit ties it to its own
* integration node through a pmos, so no plate floats and no decision remembers the last
* Each switch has its plate on the source side. The layout then draws its gate column
* beside vss or the integration node instead of beside the plate.
* dip side, from 2.2 fF units, switch width scaled with weight
* Bits 4 and 3 have 15 and 7 units, one less than binary. A clear bit leaves its plate
* wiring on the node, so the small bits weigh less than their units, and binary bits 3
* and 4 left steps of 3 to 4 mV at the 7 to 8 and 15 to 16 carries of the drawn core.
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
XMTp4 vss trim4 tbp4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ width scaled with weight
XMSp4 dip trim4 tbp4 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp3_0 dip tbp3 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp3_1 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_2 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_3 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_4 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_5 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp3_6 dip tbp3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp3 vss trim3 tbp3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ width scaled with weight
XMSp3 dip trim3 tbp3 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp2_0 dip tbp2 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp2_1 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp2_2 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTp2_3 dip tbp2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp2 vss trim2 tbp2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ width scaled with weight
XMSp2 dip trim2 tbp2 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp1_0 dip tbp1 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTp1_1 dip tbp1 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTp1 vss trim1 tbp1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width scaled with weight
XMSp1 dip trim1 tbp1 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTp0_0 dip tbp0 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XMTp0 vss trim0 tbp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width scaled with weight
XMSp0 dip trim0 tbp0 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
* din side tied to code 20, with the same units as dip
* With bit 2 set on din, the drawn core's mismatch samples trim to codes 16 to 24.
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
XMTn4 vss vdd tbn4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ width scaled with weight
XMSn4 din vdd tbn4 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn3_0 din tbn3 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn3_1 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_2 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_3 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_4 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_5 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn3_6 din tbn3 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn3 vss vss tbn3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ width scaled with weight
XMSn3 din vss tbn3 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn2_0 din tbn2 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn2_1 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn2_2 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XCTn2_3 din tbn2 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn2 vss vdd tbn2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ width scaled with weight
XMSn2 din vdd tbn2 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn1_0 din tbn1 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XCTn1_1 din tbn1 cap_cmim w=1.2u l=1.2u $ unit of its weight
XMTn1 vss vss tbn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width scaled with weight
XMSn1 din vss tbn1 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum
XCTn0_0 din tbn0 cap_cmim w=1.2u l=1.2u $ one 2.2 fF unit; a weight is units, so area and perimeter scale alike
XMTn0 vss vss tbn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ width scaled with weight
XMSn0 din vss tbn0 vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties a clear plate to its node, minimum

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
XML5P q_n latb vsw vsw sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ a fast rise of q_n starts the next decision sooner
XML5N q_n latb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic on the switched rail, minimum

* isolation on the always-on rail: reads below while the header is off
XMI1P above_s hdr_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ isolation, always on, minimum
XMI2P above q_n above_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ isolation, always on, minimum
XMI1N above hdr_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ isolation, always on, minimum
XMI2N above q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ isolation, always on, minimum
.ends comparator

