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

## Blocks

| block | file | what it is |
|---|---|---|
| power-on reset | `spice/por.spice` | a divider of five long hv diodes biases an lv/hv threshold-difference comparator that releases por_n near 0.9 V; an always-on leakage monitor and a dip sensor re-assert it; after a first release a latch makes the next release wait for the monitor as well, so that it cannot chatter where the monitor trips above the comparator |
| oscillator | `spice/osc.spice`, `spice/osc_trim.spice` | five current-starved hv stages on a temperature-compensated leakage bias, a starved Schmitt trigger and a graded chain to a clock edge of a few nanoseconds; static coarse, fine and load pins, one setting per process corner |
| sampling core | `spice/core.spice`, `spice/divider.spice`, `spice/comparator.spice` | the 4/7 cap_cmim divider (12 + 12 top, 18 bottom and 1 hysteresis unit), the StrongARM with its 5-bit trim array of unit capacitors (the reference side fixed at code 20, which puts a nominal part's search at code 16), 1 pF of vref decoupling, the hv header with a rail pull-down, and the output isolation; drawn by `scripts/layout_core.py` |
| real-number model | `model/` | the controller RTL around four blocks written as their equations: the divider's node m from its unit counts and parasitic, the comparator's offset, trim step and bit 4 weight, the power-on reset's release and fall levels, and an oscillator frequency that follows supply and temperature; the model bench (`benches/model.py`) fits the parameters at each corner and compares the model's falling trip with the transistors' |
| controller | `rtl/medsup_ctrl.sv` | frames of eight clock cycles, the trim search, the confirming frames, release and brown-out, all clocked through one buffer that alone reads the oscillator's clk |

The power-on reset is not the specified structure. The specification asks for a diode-connected sg13_hv NMOS against a long-channel subthreshold sg13_hv PMOS load, followed by a Schmitt trigger. Three attempts at that detector missed the 0.75 to 1.0 V release window at some corner or ramp, or drew more than the power budget allows (doc/failures.md, section "Power-on reset"), so the threshold-difference detector of the first circuit stays, and the departure is listed as `por_structure` in `signoff/pending`.

The model's parameters come from three fitting decks that the model bench runs through the corner's header and netlist: the core (`benches/model_core.sp`, thresholds at codes 8, 16 and 24 and three divider frames on the extracted core), the power-on reset on 1 ms ramps and the oscillator at two supplies (`benches/model_por.sp` and `benches/model_osc.sp`, schematics). The bench then runs the model's trip search (`model/model_trip.sv`) and the transistor trip deck in the same run folder, and prints both trips with their codes and every fitted parameter. Longer records on the model (ramps and dips, trim linearity and temperature drift) are make targets, described with their results in doc/model_records.md.

The core is drawn and checked (zero DRC errors, LVS match), and every bench that holds it simulates its capacitance-only extraction. The oscillator and the power-on reset stay schematics, with junction areas and wire capacitance estimated from a floorplan of each block, written beside each capacitor.

![the drawn core](doc/plots/core_layout.png)

### Controller bench

`benches/logic_tb.sv` checks the controller around the real-number model under Icarus. The bench drives the supply, the reference and the temperature, and the model's power-on reset and oscillator run the controller. Every cycle's header, switch and comparator-clock outputs are checked against the Gray count. The sequences are power-up below the trip and then to a good supply, the trim and release, a brown-out and its recovery without a new trim, a brown-out with a collapsed reference, a late reference, the reference lost during the trim, a supply dip during the trim above and below the power-on reset's fall, a failing confirm, and the start-up cycle counts (24, and 28 in the worst case). `benches/logic.py` runs it three times, with a comparator offset in the trim range (code 21) and above and below it (codes 0 and 31, where reset stays asserted). It prints `logic.failures`, the failed checks, and `logic.unknowns`, the times an output was unknown after the first power-on reset, which is the reset test. The planted bug `tests/faults/ctrl_brownout_trim.patch` drops the brown-out term from the reference check, and the bench catches it.

### Trim cases

`benches/trim_cases.py` runs the controller's own trim search and release on four fixed dies. Each die is a seed of the kit's mismatch models in the order of `benches/trim_case.sp`, whose core follows the controller's buffers as in the offset and trip decks, so the same seed draws the same core in all three. The four are the dies whose search ended on code 0 in a scan of seeds 1 to 200 at tt before the reference side of the trim moved to code 20 (doc/failures.md, section "Comparator and core"). Each carries the sum of its input pair's drawn threshold shifts, so a deck or layout that draws other dies fails the bench instead of passing on them. The bench prints the lowest and highest code and the number of dies left in reset, which `trim_case_low`, `trim_case_high` and `trim_case_release` hold to 1, 30 and 0 at every corner. `make trim-scan` runs the search alone on seeds 1 to 200 at tt and fast, four at a time for each corner, and writes each corner's codes to `scan.csv` in its run folder.

### Solver convergence

`benches/converge.py` runs the trip, offset and model fitting decks (`benches/model_core.sp`) at each corner on nominal devices twice: as they stand, at the sign-off's reltol of 1e-4, and again with `.option reltol=1e-6` after every other option line, which ngspice takes because it keeps the last value it reads. Decks with the bench controller run at the trtol of 1 that ngspice sets for XSPICE devices. A decision that the StrongARM resolves slowly near the trip could otherwise follow the solver's error, and every figure of these decks, the model's parameters among them, rests on such decisions. Each call runs the deck that the rows' `deck` parameter names, so the sign-off spreads the three decks over its cores. `converged_level` holds the largest move of a trip, offset or threshold to 1 mV, and `converged_code` holds the trim search of the trip and offset decks to the same code.

## Results

Figures come from run L, the clean-clone run of `.ci/run` on commit 5a36ace with an empty HOME, started on 2026-12-24 at 17:51 UTC on 8 cores, with the core simulated as its capacitance-only extraction (`signoff run signoff/medsup.toml` and `signoff run signoff/core.toml`). Mismatch rows use 10 fixed-seed samples at each corner, the drift rows 5 samples at tt. The oscillator and the power-on reset are schematics with estimated wire loads. signoff's own table labels every whole-circuit figure schematic, because the kit's stdcells in those benches have no layout; the source column below names the core's view.

| row | limit | figure | source | still open |
|---|---|---|---|---|
| falling trip after trim (`trip_fall`) | 1.025 to 1.075 V | 1.0445 to 1.0540 V (tt), 1.0456 to 1.0544 V (slow), 1.0454 to 1.0548 V (fast) | extracted core | |
| falling trip, stretch (`trip_fall_stretch`) | 1.040 to 1.060 V | as above, met on all 30 samples | extracted core | |
| rising trip after trim (`trip_rise`) | 1.05 to 1.12 V | 1.0704 to 1.0797 V (tt), 1.0716 to 1.0813 V (slow), 1.0716 to 1.0809 V (fast) | extracted core | |
| trip at 70 C after a trim at 0 C (`drift_trim_cold`) | 1.025 to 1.075 V | 1.0436 to 1.0513 V over 5 samples at tt | extracted core | |
| trip at 0 C after a trim at 70 C (`drift_trim_hot`) | 1.025 to 1.075 V | 1.0449 to 1.0528 V over 5 samples at tt | extracted core | |
| offset after trim (`offset_cal`) | 3 mV or less | 0.05 to 4.85 mV (tt), 0.05 to 3.35 mV (slow), 0.05 to 4.85 mV (fast) | extracted core | missed, listed |
| offset before trim (`offset_raw`, stretch) | reported | -6.35 to 4.85 mV (tt), -6.35 to 3.15 mV (slow), -6.35 to 4.85 mV (fast) | extracted core | |
| trips, offsets and thresholds moved by reltol 1e-6 (`converged_level`) | 1 mV or less, nominal devices | 0.1 mV (tt), 0.02 mV (slow, fast), run V | extracted core | |
| trim code moved by reltol 1e-6 (`converged_code`) | none | none at any corner, run V | extracted core | |
| trim search on the fixed dies (`trim_case_low`, `trim_case_high`) | codes 1 to 30 | codes 3 to 7 (tt, fast), 4 to 7 (slow) | extracted core | |
| fixed dies released (`trim_case_release`) | none left in reset | 0 of 4 at each corner | extracted core | |
| release after 1.12 V (`ramp_release`) | 15 ms or less | 2.91 to 3.68 ms (tt), 4.32 to 4.99 ms (slow), 3.70 to 4.23 ms (fast) | extracted core | |
| held from 0.7 V (`ramp_hold`) | 0.7 V or less | 0.30 to 0.37 V | extracted core | |
| never released below 1.05 V (`ramp_no_early_release`) | 1.05 V or more | 1.200 V (tt, slow), 1.319 V (fast) | extracted core | reads the final supply; `trip_rise` holds the rising trip |
| power-on reset release (`por_release`) | 0.75 to 1.0 V on 10 us, 1 ms and 100 ms ramps | 0.889 to 0.927 V (tt), 0.858 to 0.880 V (slow), 0.868 to 0.899 V (fast) | schematic | |
| power-on reset fall (`por_fall`) | 0.6 to 0.9 V on 10 us, 1 ms and 100 ms falls | 0.673 to 0.842 V (tt), 0.320 to 0.740 V (slow), 0.438 to 0.861 V (fast) | schematic | missed on short falls at slow and fast, listed; the crossings at ff from 0 to 27 C read 0.905 to 0.947 V on the 100 ms fall, listed |
| fast dip to 0.4 V caught (`por_dip_caught`) | 1 | 1 | schematic | |
| fast second power-up (`por_repeat`) | 0.75 to 1.0 V | 0.906 V (tt), 0.866 V (slow), 0.853 V (fast) | schematic | |
| brown-out flag latency (`dip_flag`) | 5 ms or less | 0.65 ms (tt), 0.20 ms (slow), 0.50 ms (fast) | extracted core | |
| reset latency (`dip_reset`) | 5 ms or less | 0.65 ms (tt), 0.20 ms (slow), 0.50 ms (fast) | extracted core | |
| reset after a fast drop to 0.88 V (`dip_low_reset`) | 5 ms or less | 0.09 ms (tt), 0.85 ms (slow), 0.42 ms (fast) | extracted core | |
| whole circuit (`function_tt`, `function`) | no fault | 0 faults at each corner | extracted core | |
| oscillator start-up (`osc_start`) | 3.5 ms or less | 0.36 to 0.74 ms (tt), 1.01 to 1.44 ms (slow), 0.31 to 0.63 ms (fast) | schematic | |
| oscillator frequency (`osc_freq`) | 2.5 to 32 kHz | 7.72 kHz (tt), 6.95 kHz (slow), 6.61 kHz (fast) | schematic | |
| oscillator after a drop to 0.65 V (`osc_freq_low`) | 2.5 kHz or more | 14.3 kHz (tt), 6.1 kHz (slow), 17.2 kHz (fast) | schematic | |
| clock edge (`osc_slew`) | 20 ns or less | 2.4 ns (tt), 6.2 ns (slow), 2.9 ns (fast) | schematic | |
| average power (`power_typ`) | 20 nW or less | 20.15 nW (tt) on the routed controller | extracted core, routed controller | missed by 0.15 nW, listed |
| average power at fast, stretch (`power_fast_stretch`) | 150 nW or less | 477.3 nW (fast) | extracted core, routed controller | missed |
| core alone, offset after trim (`core`: `offset_cal`) | 3 mV or less, nominal devices | 1.55 mV at each corner | extracted core | |
| core layout | zero DRC errors, LVS match | 0 errors, match; 10,437 um2 (149.9 by 69.6 um), 814 fF of extracted wiring | layout | |
| model trip against transistors (`model_trip`) | 8 mV or less | 0.8 mV (tt), 1.3 mV (slow), 1.7 mV (fast) | model, extracted core | |
| controller bench on the model (`logic_bench`, `logic_reset`) | no failed check, no unknown output | 0 failures, 0 unknown outputs | model | |
| routing and DRC violations after the flow (`flow_route`) | 0 | 0 | routed controller | |
| worst setup or hold slack, 5% derate (`flow_slack_slow`, `flow_slack_fast`) | 0 ns or more | 0.297 ns (slow), 0.125 ns (fast), both hold | routed controller | |

`signoff run signoff/core.toml` ends SIGNOFF PASS in run L, and `signoff run signoff/medsup.toml` SIGNOFF OPEN, with `power_typ`, `offset_cal` and `por_fall` missed and listed in `signoff/pending`.

In run L the model trims to codes 16, 17 and 16 at tt, slow and fast and trips at 1.0521, 1.0526 and 1.0530 V, and the extracted core trims to code 16 and trips at 1.0513 V at each corner. The model's parameters in `model/corners/` come from the same fits (doc/model_records.md).

Average power at tt is 20.15 nW: the routed controller draws 13.80 nW, the core 3.36 nW, the oscillator 2.34 nW and the power-on reset 0.64 nW (power bench of run L). The routed netlist of the flow adds 183 fF of wire capacitance to the controller, and on the synthesised netlist the same circuit with the reference side of the trim at code 16 drew 19.94 nW (run H, commit d3a0544). With the trim's reference side at code 20 the core charges more trim capacitance in every decision and draws 0.03 nW more than in run J, while the controller draws 0.06 nW less. The power-on reset's short falls, the offset after the trim and the average power are the open rows of the circuit, and `signoff/pending` gives their figures and causes.

The datasheet (`doc/datasheet.md`) gives these figures as an integrator reads them, as minimum, typical and maximum, with the power parts, timing, trim, comparator noise and the load on vref.

The whole-circuit record at typical (the function deck at tt in run L) is plotted below. It shows the power-up release, settling, the 0.95 V dip flagged by bod and recovered, a power-down, and a second power-up whose reference arrives 5 ms late.

![function deck at tt](doc/plots/function_tt.png)

## Trip error budget

The trip error after calibration, worst case at each corner, in mV at VDD:

| source | mV |
|---|---|
| comparator residual, 3 mV times 1.8 | 5.4 |
| offset shift between the trim (VDD 1.2 to 1.32 V) and the trip (1.05 V) | 3.0 |
| kickback left after matching the vref decoupling to node m | 1.0 |
| unit mismatch, 24 against 18 units of about 20 fF, 3 sigma | 1.5 |
| charge injection and feedthrough of the node m switch | 1.0 |
| kT/C (0.9 pF) and comparator noise, 3 sigma | 2.5 |
| leakage of node m and vref settling through 100 kohm | 1.0 |
| trim drift from 0 to 70 C | 4.1 |
| total, against 25 | 19.5 |

The drift line is measured by the trim drift bench (run L). On four of its 5 samples the controller found the same code at 0 C and at 70 C, and the falling trips at the two temperatures with that code differed by up to 3.4 mV (sample 4, code 15: 1.0494 V at 70 C, 1.0528 V at 0 C). On sample 5 the trim took code 16 at 0 C and 17 at 70 C, and at 70 C the trip with the cold trim lay 4.1 mV below the trip with the hot one. The comparator residual line assumes the 3 mV of `offset_cal`, which the extracted core does not meet yet.

## Run time

Run time is budgeted like power: the whole sign-off within 60 minutes on 8 cores, and no simulation over 20 minutes of CPU. Each ngspice run takes one thread. The table gives the wall time of each run in run L, from the times of its files, with 8 runs sharing the 8 cores most of the time; run J's most is beside it.

| bench | runs | minutes per run (least, median, most) | run J, most | target |
|---|---|---|---|---|
| power | 2 | 29.4 (fast), 36.0 (tt) | 37.6 | 15 |
| function | 3 | 21.6, 24.5, 25.6 (fast, slow, tt) | 27.5 | 10 |
| dip | 3 | 20.0, 21.8, 23.5 (fast, slow, tt) | 25.2 | 10 |
| ramp | 6 | 2.4, 2.9, 3.4 | 3.8 | 3 |
| drift | 5 | 4.0, 4.1, 4.1 | 4.5 | |
| model | 3 | 3.7, 3.8, 4.0 (fast, slow, tt) | 4.4 | 6 |
| converge | 9 | 3.4, 8.8, 9.7 (offset, trip and model fitting deck, one a call) in run Y, not yet in a CI run | | |
| trimcase | 3 | 1.9, 2.1, 2.2 (fast, tt, slow), four dies in a row | | |
| osc | 6 | 1.0, 1.6, 1.7 | 1.9 | |
| trip | 30 | 1.6, 1.8, 2.0 | 1.9 | 2 |
| por | 18 | 0.7, 1.1, 1.6 | 1.8 | |
| flow | 1 | 0.8 | 1.0 | |
| offset | 30 | 0.7, 0.7, 0.8 | 0.9 | 1 |
| logic | 1 | under 0.1 (0.19 s of CPU for its three Icarus runs, by `time` on 2026-12-24) | | |

The clean-clone CI of commit e3f2758 (run X, 2026-12-25 from 01:17 UTC) took 78.3 minutes with the same figures as run L and the converge bench's rows met. The bench then ran one call a corner, six ngspice runs in a row; its three calls started 47 minutes in, behind the locked rows, took 20 to 21 minutes each and ended the rows at 4013 s. It now takes one deck a call: nine calls of 3.4 to 9.7 minutes in run Y (`signoff sim signoff/medsup.toml converge --corner tt,slow,fast --at deck=trip,offset,model_core -j 8`, 2026-12-25 from 02:36 UTC, with the same figures). Run L took 54.7 minutes (3280 s) from the start of `.ci/run` to its last verdict, within the 60-minute budget, with the rows of signoff/medsup.toml taking 2757 s and its three planted faults 400 s. Run J took 58.0 minutes (3477 s) and run H 56.9. Run K, the clean-clone CI of commit 945cb0c (2026-12-24 from 03:21 UTC), whose circuits and benches differ from run J only in the datasheet's own decks, took 70.0 minutes (4199 s), over the budget: every bench ran 10 to 35 % slower than in run J (power 47.2 minutes at tt, function up to 30.5, dip up to 27.5, the rows 3464 s and the faults 551 s), with the same figures. Why the same benches on the same 8 cores run this much slower from one CI to the next was not measured, so the 60-minute budget is not held reliably, and `run_time` stays open. In run J the rows of signoff/medsup.toml took 2870 s and the three planted faults 450 s, most of it the power-on reset fault, which reruns the por bench at every corner and ramp after the rows, and the checks of signoff/core.toml about one minute. The power bench now stops about a quarter frame after the last header turn-on it measures, and the rows took less wall time than in run H (3186 s) although the model, flow and controller benches were added. The power bench runs at reltol=2e-4 with a 0.5 us maximum step, with every block's power within 0.01 nW of reltol=1e-4, and the whole-circuit decks at abstol=1e-14, which halved their Newton iterations at slow. With fewer runs at once, `signoff sim` took these minutes per run, wall time from the times of the run's files, which is close to its CPU time with two or three runs on the 8 cores (commit dfd77b3 with each deck's change, 2026-12-23, the runs of doc/failures.md, section "Simulation"):

| bench | tt | slow | fast |
|---|---|---|---|
| power | 34.5 | | 27.6 |
| function | 19.1 | 20.0 | 15.7 |
| dip | 17.7 | 18.9 | 15.0 |
| ramp, 10 us and 1 ms | 2.1, 2.0 | 2.8, 2.5 | 2.1, 2.1 |

Under the full load of a sign-off the same runs took about 1.2 to 1.8 times as long; why a run slows down when all 8 cores are busy was not measured. The offset and trip benches meet their targets. The por bench got slower with the latched release: `signoff sim` of the por deck at tt on dfd77b3 and on this block, side by side with 12 runs on the 8 cores (2026-12-23 23:14 UTC), took 1.2 to 2.2 and 1.5 to 2.7 minutes per run, about a fifth more for its 14 more devices and caps; where its time points go was not measured. At the ff crossings it now takes about five minutes a case against 48, because it no longer chatters. The power bench is over the 20-minute limit for one simulation in both measurements and the whole-circuit decks under full load, and all of them and the ramp runs are over their targets, so `run_time` stays in `signoff/pending`. The power bench's steps at each clock edge follow the controller's flip-flops' internal nodes. The whole-circuit decks spend about 950 time points on each oscillator cycle, and the oscillator bench alone takes about 860 at the same tolerances, so the points belong to the oscillator and not to the controller's bridges; ngspice runs any deck with XSPICE devices at trtol=1, and the default trtol stops the slow corner at the Schmitt edge. Where the time points go, and what was tried, is in doc/failures.md (section "Simulation").

## Controller layout

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2). `flow/run.sh` drives it with the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`, then times the routed block at each corner. The flow takes the synthesised netlist of `mk/ctrl.mk` as it stands, so the routed block holds exactly the 67 cells that the power bench simulates, chosen by the same don't-use list. The rows are filled with sg13g2_fill cells, which hold no devices.

Left to itself, the stock flow adds cells whose leakage the power margin cannot carry. The stock decap cells alone leak about 60 pW/um2. The table gives each addition and the setting that stops it. The design repair, the clock tree and the hold repair were met in runs of the flow, the others are the platform's defaults:

| stock step | what it added or would add | setting |
|---|---|---|
| row fill | decap_4 and decap_8 | `FILL_CELLS` lists fill_8, fill_4, fill_2 and fill_1 only |
| port buffering | a buffer on every port | `DONT_BUFFER_PORTS = 1` |
| design repair | two buffers on por_n, which drives 12 reset pins against Liberty's fanout of 8 | por_n is dont_touch (`flow/post_floorplan.tcl`) |
| clock tree | root and cluster buffers, and a crash on the gated clocks | the tree builder is pointed at clk alone, whose one sink is the design's clock buffer |
| hold repair | 42 buffers for misses that exist only with both corners loaded in one session | the gated clocks' generated clocks are created only for the timing of one corner at a time |
| tie fanout repair | nothing, the netlist has no ties | `SKIP_REPAIR_TIE_FANOUT = 1` |

The por_n fanout is the design's own. The power-on reset's output stage is sized for the 12 reset pins and switches them in tens of nanoseconds, which the transistor benches simulate. No clock net behind the clock buffer has more than five sinks, so the block needs no tree.

Timing is judged by `flow/timing.tcl` on the routed layout with its OpenRCX extraction, with one corner's Liberty loaded at a time and a 5% derate on early and late paths. The clock is constrained at 32 kHz, the top of the oscillator's own row (`osc_freq`), above every frequency that the oscillator's benches measure. The gated clocks (decision_clk and code_clk) are generated clocks on their gates' outputs, and cmp_clk is a generated clock on its port. The comparator's input and the outputs to the core each get half of the half cycle between the rise and the fall of clk. The kit has one view at each of the project's slow and fast supplies:

| corner | Liberty | project corner |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | ss, 1.08 V, 0 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | ff, 1.32 V, 70 C |

Every clocked setup path has microseconds of slack, so the figures are hold slacks: 0.297 ns at slow and 0.125 ns at fast, both from a count register into a trim code register on code_clk, whose clock arrives one gate later. The worst setup figure is the 100 ns bound on por_n's path to the reset pins (99.22 ns of slack at slow). Violations count the detailed router's, the antenna check's and those of the kit's minimal KLayout deck. That deck also reports 15 global density and fill-coverage items, which are met over the chip by its own fill, and fill on this block would only add wire capacitance, so they are listed but not counted.

`make flow` runs the flow into `build/flow/`, and `scripts/routed_spice.py` writes `build/flow/medsup_ctrl_routed.spice`. It has the ports and cells of `build/ctrl/medsup_ctrl_cells.spice`, with each net's extracted capacitance (ground and coupling, from the flow's SPEF) added as a capacitor to vss, 183.2 fF in all. The block is 55.7 um square, a core at 65% utilisation inside an 8 um margin for its power ring, and the port nets run to pins on its edge. At 40% utilisation and the stock 17.5 um margin it came to 210.6 fF.

With the routed netlist in place of the synthesised one, the power bench at tt reads these block powers (`signoff sim` of the power bench in a scratch copy of commit f99aabf whose deck includes `build/flow/medsup_ctrl_routed.spice`, 2026-12-24 01:13 to 01:55 UTC, and the same of the 40% floorplan, 00:34 to 01:10 UTC):

| block | synthesised netlist (run H) | routed, 40% core | routed, 65% core |
|---|---|---|---|
| controller | 13.65 nW | 13.88 nW | 13.86 nW |
| core | 3.31 nW | 3.34 nW | 3.33 nW |
| oscillator | 2.33 nW | 2.35 nW | 2.34 nW |
| power-on reset | 0.65 nW | 0.65 nW | 0.65 nW |
| total | 19.94 nW | 20.21 nW | 20.18 nW |

The wiring costs about 0.2 nW in the controller, where the clock, count and gated-clock nets switch every frame, so `power_typ` (20 nW) was missed by 0.18 nW on the routed netlist, and by 0.15 nW in run L with the trim's reference side at code 20. The power bench now includes `build/flow/medsup_ctrl_routed.spice`, which `make all` builds, and `medsup:spec:power_typ` in `signoff/pending` holds the figure until a design change finds the 0.15 nW.

The flow takes about one minute of CPU on one thread. `signoff sim signoff/medsup.toml flow --corner tt` on commit f99aabf (2026-12-24 01:15 UTC) took 54 s of wall time, in which the flow script used 58 s of CPU, and printed the figures above.

## Running it

The whole circuit at typical, with its figures printed (the main job):

    make typical

The tests and both sign-offs, which is what CI runs:

    make check

`make check` builds the controller views and the core's layout from source, runs the pytest suite in `tests/`, and then `signoff run signoff/medsup.toml` (every block, the whole circuit and the extracted core) and `signoff run signoff/core.toml` (the drawn core alone: DRC, LVS, extraction and its offset). The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and CI prints that list first.

`make flow` places and routes the controller and writes its routed netlist (section "Controller layout"). Two longer records are make targets outside CI. `make layout` writes the core's GDS to `build/layout/`. `make crossings` runs each block's shortest bench and the function deck at the crossings of process, supply, temperature and passives that the locked corners leave out, and writes `doc/crossings.md`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: corners, mismatch samples, every row of the specification, and DRC, LVS and extraction of the drawn core (it runs KLayout's DRC deck, Magic and Netgen) |
| ngspice 45 with XSPICE, d_cosim and OSDI | every bench |
| Verilator | the controller inside ngspice (`ngspice vlnggen`) |
| Yosys with read_slang | synthesis of the controller to sg13g2 stdcells |
| Icarus Verilog | the controller's self-checking testbench |
| OpenROAD-flow-scripts with OpenROAD (`$FLOW_HOME`) | placement, routing, extraction and timing of the controller |
| KLayout's Python module (`$PYTHON_EXE`) | the core's layout script and its picture |
| Python 3 with numpy, scipy and pytest | measurement scripts and their tests |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit per block and the top (`medsup.spice`) |
| `rtl/` | the controller and its d_cosim wrapper |
| `model/` | the real-number model, one module a block, its trip search and sweep benches, and the fitted parameters of each corner (written by the model bench) |
| `flow/` | the controller's flow settings, constraints, driver and timing script |
| `benches/` | ngspice decks, one per bench, the command benches (trim drift, model, controller bench on the model) with their decks, and the datasheet's noise and core idle decks (`make noise`, `make core-idle`) |
| `meas/` | measurements on raw waveforms, called after the whole-circuit decks, the datasheet's noise and vref figures, and the flow's figures from its reports |
| `scripts/` | the core's layout script, the stdcell netlist writers (synthesised and routed), plots and the crossings runner |
| `signoff/` | both sign-off configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings record |
| `tests/` | pytest suite, stand-in cases and planted faults |
| `doc/` | datasheet, design review table, crossings record, design failures and plots |
