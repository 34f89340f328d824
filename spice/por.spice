* stub
.subckt por vdd vss por_n
XMP1 por_n vdd vdd vdd sg13_hv_pmos w=0.3u l=1u
.ends
