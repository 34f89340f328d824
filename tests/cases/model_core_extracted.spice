* core, extracted by Magic (stand-in for the model fit tests)
.subckt core vdd vss vref_div vref_cmp hdr_n mrst top_a top_b bot hys cmp_clk trim4 trim3 trim2 trim1 trim0 above
X0 m xdiv_pa cap_cmim l=3.6u w=3.6u
X1 m xdiv_pa cap_cmim l=3.6u w=3.6u
X2 m xdiv_pa cap_cmim l=3.6u w=3.6u
X3 m xdiv_pa cap_cmim l=3.6u w=3.6u
X4 m xdiv_pa cap_cmim l=3.6u w=3.6u
X5 m xdiv_pa cap_cmim l=3.6u w=3.6u
X6 m xdiv_pa cap_cmim l=3.6u w=3.6u
X7 m xdiv_pa cap_cmim l=3.6u w=3.6u
X8 m xdiv_pa cap_cmim l=3.6u w=3.6u
X9 m xdiv_pa cap_cmim l=3.6u w=3.6u
X10 m xdiv_pa cap_cmim l=3.6u w=3.6u
X11 m xdiv_pa cap_cmim l=3.6u w=3.6u
X12 m xdiv_pb cap_cmim l=3.6u w=3.6u
X13 m xdiv_pb cap_cmim l=3.6u w=3.6u
X14 m xdiv_pb cap_cmim l=3.6u w=3.6u
X15 m xdiv_pb cap_cmim l=3.6u w=3.6u
X16 m xdiv_pb cap_cmim l=3.6u w=3.6u
X17 m xdiv_pb cap_cmim l=3.6u w=3.6u
X18 m xdiv_pb cap_cmim l=3.6u w=3.6u
X19 m xdiv_pb cap_cmim l=3.6u w=3.6u
X20 m xdiv_pb cap_cmim l=3.6u w=3.6u
X21 m xdiv_pb cap_cmim l=3.6u w=3.6u
X22 m xdiv_pb cap_cmim l=3.6u w=3.6u
X23 m xdiv_pb cap_cmim l=3.6u w=3.6u
X24 m xdiv_pc cap_cmim l=3.6u w=3.6u
X25 m xdiv_pc cap_cmim l=3.6u w=3.6u
X26 m xdiv_pc cap_cmim l=3.6u w=3.6u
X27 m xdiv_pc cap_cmim l=3.6u w=3.6u
X28 m xdiv_pc cap_cmim l=3.6u w=3.6u
X29 m xdiv_pc cap_cmim l=3.6u w=3.6u
X30 m xdiv_pc cap_cmim l=3.6u w=3.6u
X31 m xdiv_pc cap_cmim l=3.6u w=3.6u
X32 m xdiv_pc cap_cmim l=3.6u w=3.6u
X33 m xdiv_pc cap_cmim l=3.6u w=3.6u
X34 m xdiv_pc cap_cmim l=3.6u w=3.6u
X35 m xdiv_pc cap_cmim l=3.6u w=3.6u
X36 m xdiv_pc cap_cmim l=3.6u w=3.6u
X37 m xdiv_pc cap_cmim l=3.6u w=3.6u
X38 m xdiv_pc cap_cmim l=3.6u w=3.6u
X39 m xdiv_pc cap_cmim l=3.6u w=3.6u
X40 m xdiv_pc cap_cmim l=3.6u w=3.6u
X41 m xdiv_pc cap_cmim l=3.6u w=3.6u
X42 m xdiv_ph cap_cmim l=3.6u w=3.6u
X43 m m cap_cmim l=3.6u w=3.6u
X44 m m cap_cmim l=3.6u w=3.6u
X90 m mrst vref_div vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
Cw1 m xdiv_pa 8e-15
Cw2 xdiv_pb m 12e-15
Cw3 m xdiv_pc 18e-15
Cw4 m xdiv_ph 1e-15
Cw5 m vss 27e-15
Cw6 above m 3e-15
Cw7 above vss 1e-15
.ends core
