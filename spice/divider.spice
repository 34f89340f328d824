* Charge-redistribution divider, 4/7 of VDD against vref on node m
.subckt divider vdd vss vref m mrst top_a top_b bot hys

* switch drivers, always on
XMD0IP mrst_b mrst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD0IN mrst_b mrst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD1IP top_a_b top_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD1IN top_a_b top_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD2IP top_b_b top_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD2IN top_b_b top_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD3IP bot_b bot vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD3IN bot_b bot vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD4IP hys_b hys vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum
XMD4IN hys_b hys vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static driver, minimum

* node m reset, minimum size for low charge injection
XMRN m mrst vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum for low charge injection
XMRP m mrst_b vref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum for low charge injection

* plate pa: vref while top_a is low, vdd while high
XMAVN pa top_a_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMAVP pa top_a vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMASN pa top_a vdd vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref
XMASP pa top_a_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref

* plate pb: vref while top_b is low, vdd while high
XMBVN pb top_b_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMBVP pb top_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMBSN pb top_b vdd vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref
XMBSP pb top_b_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref

* plate pc: vref while bot is low, vss while high
XMCVN pc bot_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMCVP pc bot vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMCSN pc bot vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref
XMCSP pc bot_b vss vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref

* plate ph: vref while hys is low, vss while high
XMHVN ph hys_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMHVP ph hys vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles a plate in ns
XMHSN ph hys vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref
XMHSP ph hys_b vss vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long to cut leakage into vref

* unit capacitors, 20 fF each (3.6 um square), top plate on m
XCA0 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA1 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA2 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA3 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA4 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA5 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA6 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA7 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA8 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA9 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA10 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCA11 m pa cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB0 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB1 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB2 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB3 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB4 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB5 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB6 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB7 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB8 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB9 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB10 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCB11 m pb cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC0 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC1 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC2 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC3 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC4 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC5 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC6 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC7 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC8 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC9 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC10 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC11 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC12 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC13 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC14 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC15 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC16 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCC17 m pc cap_cmim w=3.6u l=3.6u $ 20 fF unit
XCH0 m ph cap_cmim w=3.6u l=3.6u $ 20 fF unit
.ends divider
