* Power-on reset: divider of hv diodes, lv/hv release comparator, leakage monitor and dip sensor
.subckt por vdd vss por_n
* divider taps at 1/5 to 4/5 of VDD, long hv diodes for pA bias, caps divide fast edges alike
XD1 t4 t4 vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 t3 t3 t4 t4 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 t2 t2 t3 t3 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4 t1 t1 t2 t2 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD5 vss vss t1 t1 sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD1 vdd t4 cap_cmim w=8u l=8u
XCD2 t4 t3 cap_cmim w=8u l=8u
XCD3 t3 t2 cap_cmim w=8u l=8u
XCD4 t2 t1 cap_cmim w=8u l=8u
XCD5 t1 vss cap_cmim w=8u l=8u
XCX2 vdd t2 cap_cmim w=2u l=2u
XCX3 vdd t3 cap_cmim w=2.4u l=2.4u
XCX1 vdd t1 cap_cmim w=1.14u l=1.14u
* release comparator, on only in reset; lv against hv threshold sets 0.86 to 0.89 V
XHS hp s vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD m m hp vdd sg13_hv_pmos w=1u l=1u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPM c m hp vdd sg13_hv_pmos w=1u l=1u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLF m t1 vss vss sg13_lv_nmos w=0.5u l=1u m=4 ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF cf t3 vss vss sg13_hv_nmos w=1u l=0.6u m=4 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSF c sb cf vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* always-on monitor, about 0.1 nA at tt, pulls c up when VDD falls after release
XLM cm vdd vdd vdd sg13_lv_pmos w=1u l=0.3u m=12 ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM cm t2 vss vss sg13_hv_nmos w=0.3u l=1u m=12 ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCM cm sb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJM c s cm vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XJP c sb cm vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* dip sensor: h holds the supply level, a dip of about 0.5 V turns XSN on
XDH h h vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCH h vss cap_cmim w=5.7u l=5.7u
XSN ds vdd h h sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDSR ds t3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK1 por_n ds vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK2 s ds vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fast-ramp lift; the diode lets XCC raise c but never pull it down
XCC vdd x cap_cmim w=1.14u l=1.14u
XDC x x c vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDR vss vss x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* inverter and buffers; the caps hold reset while VDD is too low for the devices
XP1 s c vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 s c vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS s vss cap_cmim w=1.8u l=1.8u
XI1P sb s vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N sb s vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCSB vdd sb cap_cmim w=2.6u l=2.6u
XI2P por_n sb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XI2N por_n sb vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCPN por_n vss cap_cmim w=8u l=8u
.ends por
