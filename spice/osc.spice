* osc
.subckt osc vdd vss coarse1 coarse0 fine2 fine1 fine0 load1 load0 clk
XM1 clk vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
