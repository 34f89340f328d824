* StrongARM comparator with capacitive offset trim, output latch, header and isolation
.subckt comparator vdd vss inp inn hdr_n cmp_clk trim4 trim3 trim2 trim1 trim0 above

* header and switched rail
XMH vsw hdr_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* rail charge for one decision, droop under 20 mV
XCSW vsw vss cap_cmim w=10u l=10u

* clock buffer: latch enable first, StrongARM clock two stages later
XMC1P clkb cmp_clk vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC1N clkb cmp_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC2P clkl clkb vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC2N clkl clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC3P clkd clkl vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC3N clkd clkl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives tail and four reset devices
XMC4P clks clkd vsw vsw sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4N clks clkd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tail switch
XMT tail clks vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, long for matching, common mode at vref
XM1 dip inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 din inn tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled pair, op falls when inp is higher
XM3 op on dip vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 on op din vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 op on vsw vsw sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 on op vsw vsw sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vsw while clks is low
XM7 op clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 on clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 dip clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 din clks vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration capacitance, sets the trim step near 2 mV
XCFP dip vss cap_cmim w=7.5u l=7.5u
XCFN din vss cap_cmim w=7.5u l=7.5u

* trim arrays: a set bit grounds the bottom plate, a clear bit ties it to its own
* integration node through a pmos, so no plate floats and no decision remembers the last
* dip side, binary weighted, 2.2 fF unit, switch width scaled with weight
XCTp4 dip tbp4 cap_cmim w=19.2u l=1.2u
XMTp4 tbp4 trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMSp4 tbp4 trim4 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTp3 dip tbp3 cap_cmim w=9.6u l=1.2u
XMTp3 tbp3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMSp3 tbp3 trim3 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTp2 dip tbp2 cap_cmim w=4.8u l=1.2u
XMTp2 tbp2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSp2 tbp2 trim2 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTp1 dip tbp1 cap_cmim w=2.4u l=1.2u
XMTp1 tbp1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSp1 tbp1 trim1 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTp0 dip tbp0 cap_cmim w=1.2u l=1.2u
XMTp0 tbp0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSp0 tbp0 trim0 dip vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* din side tied to code 16
XCTn4 din tbn4 cap_cmim w=19.2u l=1.2u
XMTn4 tbn4 vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMSn4 tbn4 vdd din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTn3 din tbn3 cap_cmim w=9.6u l=1.2u
XMTn3 tbn3 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMSn3 tbn3 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTn2 din tbn2 cap_cmim w=4.8u l=1.2u
XMTn2 tbn2 vss vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSn2 tbn2 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTn1 din tbn1 cap_cmim w=2.4u l=1.2u
XMTn1 tbn1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSn1 tbn1 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCTn0 din tbn0 cap_cmim w=1.2u l=1.2u
XMTn0 tbn0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSn0 tbn0 vss din vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* equal inverters on op and on, so both latch outputs see the same load
XMB1P opb op vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1N opb op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2P onb on vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2N onb on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3P onbb onb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3N onbb onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* decision: x low only when op fell and on stayed high
XMA2P x onbb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA3P x opb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2N x onbb xs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA3N xs opb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two more stages keep the latch's charge sharing away from op and on, which
* otherwise gave the comparator about 1 mV of memory of its last decision
XMB4P xb x vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB4N xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5P xd xb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB5N xd xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output latch, transparent while clkl is high, so it reads below until regeneration
XML1N xd clkl lat vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML1P xd clkb lat vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2P latb lat vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML2N latb lat vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak feedback inverter
XML3P latf latb vsw vsw sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML3N latf latb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML4N latf clkb lat vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML4P latf clkl lat vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML5P q_n latb vsw vsw sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML5N q_n latb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* isolation on the always-on rail: reads below while the header is off
XMI1P above_s hdr_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI2P above q_n above_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMI1N above hdr_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI2N above q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends comparator

