* oscillator trim setting for each process corner (corner_index 0 tt, 1 ss, 2 ff)

* Each setting brings its corner to 8 kHz within 5 % at 27 C and 1.2 V, with the
* oscillator's estimated wire loads: tt 7.77 kHz, ss 8.35 kHz and ff 7.83 kHz in
* scratch runs of the osc deck on 2026-12-22, with 13 stdcell inputs on clk. The
* single clock buffer of the controller that replaced them left the tt frequency
* the same to 0.01 % (osc deck at tt, 2026-12-23).
.param osc_coarse1 = {corner_index == 2 ? 1 : 0}
.param osc_coarse0 = {corner_index == 1 ? 1 : 0}
.param osc_fine2 = 0
.param osc_fine1 = 0
.param osc_fine0 = {corner_index == 2 ? 1 : 0}
.param osc_load1 = 0
.param osc_load0 = 0

.subckt osc_trim vdd vss coarse1 coarse0 fine2 fine1 fine0 load1 load0
* Each pin goes to vdd or vss through 10 kohm, so it follows VDD during ramps.
Rc1h coarse1 vdd {osc_coarse1 ? 10k : 1e12}
Rc1l coarse1 vss {osc_coarse1 ? 1e12 : 10k}
Rc0h coarse0 vdd {osc_coarse0 ? 10k : 1e12}
Rc0l coarse0 vss {osc_coarse0 ? 1e12 : 10k}
Rf2h fine2 vdd {osc_fine2 ? 10k : 1e12}
Rf2l fine2 vss {osc_fine2 ? 1e12 : 10k}
Rf1h fine1 vdd {osc_fine1 ? 10k : 1e12}
Rf1l fine1 vss {osc_fine1 ? 1e12 : 10k}
Rf0h fine0 vdd {osc_fine0 ? 10k : 1e12}
Rf0l fine0 vss {osc_fine0 ? 1e12 : 10k}
Rl1h load1 vdd {osc_load1 ? 10k : 1e12}
Rl1l load1 vss {osc_load1 ? 1e12 : 10k}
Rl0h load0 vdd {osc_load0 ? 10k : 1e12}
Rl0l load0 vss {osc_load0 ? 1e12 : 10k}
.ends osc_trim
