* Charge-redistribution divider, 4/7 of VDD against vref on node m
.subckt divider vdd vss vref m mrst top_a top_b bot hys

* switch drivers, always on
XMD0IP mrst_b mrst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD0IN mrst_b mrst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1IP top_a_b top_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1IN top_a_b top_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2IP top_b_b top_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2IN top_b_b top_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3IP bot_b bot vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3IN bot_b bot vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4IP hys_b hys vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4IN hys_b hys vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* node m reset, minimum size for low charge injection
XMRN m mrst vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP m mrst_b vref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* plate pa: vref while top_a is low, vdd while high
XMAVN pa top_a_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAVP pa top_a vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMASN pa top_a vdd vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMASP pa top_a_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate pb: vref while top_b is low, vdd while high
XMBVN pb top_b_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBVP pb top_b vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBSN pb top_b vdd vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBSP pb top_b_b vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate pc: vref while bot is low, vss while high
XMCVN pc bot_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCVP pc bot vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCSN pc bot vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCSP pc bot_b vss vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* plate ph: vref while hys is low, vss while high
XMHVN ph hys_b vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHVP ph hys vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHSN ph hys vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHSP ph hys_b vss vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* unit capacitors, 20 fF each (3.6 um square), top plate on m
XCA0 m pa cap_cmim w=3.6u l=3.6u
XCA1 m pa cap_cmim w=3.6u l=3.6u
XCA2 m pa cap_cmim w=3.6u l=3.6u
XCA3 m pa cap_cmim w=3.6u l=3.6u
XCA4 m pa cap_cmim w=3.6u l=3.6u
XCA5 m pa cap_cmim w=3.6u l=3.6u
XCA6 m pa cap_cmim w=3.6u l=3.6u
XCA7 m pa cap_cmim w=3.6u l=3.6u
XCA8 m pa cap_cmim w=3.6u l=3.6u
XCA9 m pa cap_cmim w=3.6u l=3.6u
XCA10 m pa cap_cmim w=3.6u l=3.6u
XCA11 m pa cap_cmim w=3.6u l=3.6u
XCB0 m pb cap_cmim w=3.6u l=3.6u
XCB1 m pb cap_cmim w=3.6u l=3.6u
XCB2 m pb cap_cmim w=3.6u l=3.6u
XCB3 m pb cap_cmim w=3.6u l=3.6u
XCB4 m pb cap_cmim w=3.6u l=3.6u
XCB5 m pb cap_cmim w=3.6u l=3.6u
XCB6 m pb cap_cmim w=3.6u l=3.6u
XCB7 m pb cap_cmim w=3.6u l=3.6u
XCB8 m pb cap_cmim w=3.6u l=3.6u
XCB9 m pb cap_cmim w=3.6u l=3.6u
XCB10 m pb cap_cmim w=3.6u l=3.6u
XCB11 m pb cap_cmim w=3.6u l=3.6u
XCC0 m pc cap_cmim w=3.6u l=3.6u
XCC1 m pc cap_cmim w=3.6u l=3.6u
XCC2 m pc cap_cmim w=3.6u l=3.6u
XCC3 m pc cap_cmim w=3.6u l=3.6u
XCC4 m pc cap_cmim w=3.6u l=3.6u
XCC5 m pc cap_cmim w=3.6u l=3.6u
XCC6 m pc cap_cmim w=3.6u l=3.6u
XCC7 m pc cap_cmim w=3.6u l=3.6u
XCC8 m pc cap_cmim w=3.6u l=3.6u
XCC9 m pc cap_cmim w=3.6u l=3.6u
XCC10 m pc cap_cmim w=3.6u l=3.6u
XCC11 m pc cap_cmim w=3.6u l=3.6u
XCC12 m pc cap_cmim w=3.6u l=3.6u
XCC13 m pc cap_cmim w=3.6u l=3.6u
XCC14 m pc cap_cmim w=3.6u l=3.6u
XCC15 m pc cap_cmim w=3.6u l=3.6u
XCC16 m pc cap_cmim w=3.6u l=3.6u
XCC17 m pc cap_cmim w=3.6u l=3.6u
XCH0 m ph cap_cmim w=3.6u l=3.6u
.ends divider
