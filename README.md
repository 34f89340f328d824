# medsup

medsup is a sampled power-on reset and brown-out supervisor for the 1.2 V core of a battery-powered microcontroller on IHP SG13G2. It holds the core in reset until the supply is good, flags a brown-out below a 1.05 V falling trip, and trims its own comparator offset at every start-up. Every analog block is transistor-level SPICE on the kit under `$PDK_ROOT`, and the controller is synthesisable SystemVerilog.

Once a millisecond a switched-capacitor divider compares 4/7 of VDD with a 0.6 V reference on a trimmed StrongARM comparator. Between samples only the ring oscillator, the controller and the idle power-on reset draw current. The divider holds its shared plate (node m) at the reference and is trimmed at its own operating point, so the parasitic capacitance of node m scales the signal but does not move the trip.

```
 vdd ──┬───────────────┬───────────────────┬────────────────────────────────┐
       │               │                   │ hv header (hdr_n)              │
   ┌───┴────┐     ┌────┴─────┐      ┌──────┴──────────────────────────┐     │
   │ por    │     │ osc      │      │ core                            │     │
   │        │     │ 5-stage  │      │ divider 12+12 top, 18 bottom,   │     │
   │        │     │ starved  │      │ 1 hysteresis unit, vref decap,  │     │
   │        │     │ ring     │      │ StrongARM with 5-bit trim       │     │
   └───┬────┘     └────┬─────┘      └──▲──────────────▲─────────┬─────┘     │
     por_n            clk         phases, hys      trim[4:0]   above        │
   ┌───┴───────────────┴───────────────┴──────────────┴─────────┴────────┐  │
   │ medsup_ctrl: frames of 8 cycles, trim search, confirm, run, brown-out├──┘
   └───────────────────────────────┬──────────────────────┬──────────────┘
                                 rst_n                   bod
```

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | monitored 1.2 V core rail and ground |
| vref | analog in | 0.6 V reference, from a source of up to 100 kohm |
| osc_coarse[1:0], osc_fine[2:0], osc_load[1:0] | static in | oscillator trim, one setting per process corner |
| rst_n | out | active-low reset to the core |
| bod | out | high from a detected brown-out until the supply is good again |

## Results

All figures below are schematic-level, from `signoff run signoff/medsup.toml` as `.ci/run` ran it in a clean clone of commit 9e0bc07 on 2026-12-22 (run C, SIGNOFF OPEN, 5308 s for the sign-off on 8 cores). Every figure that run C shares with the run of c967d6a before it (run B) is the same. Mismatch rows use the 10 fixed-seed samples at tt; the `_corners` rows run each corner with nominal devices. The core is not drawn yet, so no figure comes from an extracted layout.

| row | limit | figure | corners met | still open |
|---|---|---|---|---|
| falling trip after trim (`trip_fall`) | 1.025 to 1.075 V | 1.0485 to 1.0524 V over 10 samples | tt samples | |
| falling trip, stretch (`trip_fall_stretch`) | 1.040 to 1.060 V | 1.0485 to 1.0524 V | tt samples | |
| falling trip at every corner (`trip_fall_corners`) | 1.025 to 1.075 V | 1.0516 V (tt), 1.0493 V (slow), 1.0552 V (fast) | all | |
| rising trip after trim (`trip_rise`) | 1.05 to 1.12 V | 1.0734 to 1.0769 V over 10 samples | tt samples | |
| rising trip at every corner (`trip_rise_corners`) | 1.05 to 1.12 V | 1.0766 V (tt), 1.0742 V (slow), 1.0804 V (fast) | all | |
| offset after trim (`offset_cal`) | 3 mV or less | 0.30 to 2.16 mV over 10 samples | tt samples | |
| offset before trim (`offset_raw`, printed only) | reported | -1.22 to +15.6 mV | | |
| release after 1.12 V (`ramp_release`) | 15 ms or less | 2.85 to 3.63 ms (tt), 4.79 to 5.49 ms (slow), 3.48 to 4.10 ms (fast) | all | |
| held from 0.7 V (`ramp_hold`) | 0.7 V or less | held wherever examined (0.37 V and up at slow, 0.3 V elsewhere) | all | |
| never released below 1.05 V (`ramp_no_early_release`) | 1.05 V or more | 1.200 V (tt, slow), 1.320 V (fast) | all | reads the final supply; `trip_rise` holds the rising trip |
| power-on reset release (`por_release`) | 0.75 to 1.0 V on 10 us, 1 ms and 100 ms ramps | 0.868 to 0.921 V | all | |
| power-on reset fall (`por_fall`) | 0.6 to 0.9 V | 0.666 to 0.787 V | all | |
| fast dip to 0.4 V caught (`por_dip_caught`) | 1 | 1 | all | |
| fast second power-up (`por_repeat`) | 0.75 to 1.0 V | 0.896 V (tt), 0.842 V (slow), 0.847 V (fast) | all | |
| brown-out flag latency (`dip_flag`) | 5 ms or less | 0.29 ms (tt), 0.60 ms (slow), 0.27 ms (fast) | all | |
| reset latency (`dip_reset`) | 5 ms or less | 0.29 ms (tt), 0.60 ms (slow), 0.27 ms (fast) | all | |
| reset after a fast drop to 0.82 V (`dip_low_reset`) | 5 ms or less | 0.63 ms (tt), 1.00 ms (slow), 0.39 ms (fast) | all | |
| whole circuit at typical (`function_tt`) | no fault | 0 faults | tt | |
| whole circuit at every corner (`function`) | no fault | 0 faults at each corner | all | |
| average power (`power_typ`) | 20 nW or less | 18.9 nW: controller 14.4, core 2.07, oscillator 1.88, power-on reset 0.53 | tt | |
| average power at fast, stretch (`power_fast_stretch`) | 150 nW or less | 498 nW at ff, 1.32 V, 70 C (controller 442) | | stretch missed: stdcell leakage at fast |
| oscillator frequency (`osc_freq`) | 2.5 to 32 kHz | 8.09 kHz (tt), 6.99 kHz (slow), 6.96 kHz (fast) | all | |
| oscillator after a drop to 0.65 V (`osc_freq_low`) | 2.5 kHz or more | 16.4 kHz (tt), 7.2 kHz (slow), 18.3 kHz (fast) | all | |
| clock edge (`osc_slew`) | 20 ns or less | 8.6 ns (tt), 9.8 ns (slow), 12.2 ns (fast) | all | |
| oscillator power alone, osc bench | in the power budget, 1.5 nW | 2.53 nW (tt), 0.97 nW (slow), 17.9 nW (fast) | | no row; 1.88 nW inside the power bench at tt |
| model, logic bench, flow, drawn core, trim drift over temperature | see the specification | not built yet | | all, on the pending list |

The whole-circuit record at typical (function deck) is plotted below. It shows the power-up release, settling, the 0.95 V dip flagged by bod and recovered, a power-down, and a second power-up whose reference arrives 5 ms late.

![function deck at tt](doc/plots/function_tt.png)


## Running it

The whole circuit at typical, with its figures printed (the main job):

    make typical

The tests and the sign-off, which is what CI runs:

    make check

`make check` builds the controller views from source, runs the pytest suite in `tests/` and then `signoff run signoff/medsup.toml`. The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: corners, mismatch samples and every row of the specification |
| ngspice 45 with XSPICE, d_cosim and OSDI | every bench |
| Verilator | the controller inside ngspice (`ngspice vlnggen`) |
| Yosys with read_slang | synthesis of the controller to sg13g2 stdcells |
| Icarus Verilog | the controller's self-checking testbench |
| Python 3 with numpy, scipy and pytest | measurement scripts and their tests |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit per block and the top (`medsup.spice`) |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks, one per bench |
| `meas/` | measurements on raw waveforms, called after the whole-circuit decks |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest suite and the controller testbench |
| `doc/` | design review table and the design failures met so far |
