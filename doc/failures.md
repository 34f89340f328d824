# Design failures

Each entry is a failure met while building medsup, with its cause and the fix that went in.

## Comparator and core

**Trim landed at code 0 with a 47 mV offset.** With node m tied to vref and every plate on vref, the StrongARM read a systematic offset of +47 mV at code 16, outside the trim range, so the search ran to code 0. The plates couple node m to the vref net, so the common-mode kick of the input pair moves vref and m together while the kick on m alone shows up as a differential input. The fix holds the plates at the rails during TRIM, as they are at a trip decision, which leaves about +6 mV at code 16 and the same input loading in trim and trip.

**The comparator remembered its last decision.** With the output latch's input on the decision gate, the latch's charge sharing at the start of each decision reached the StrongARM outputs, so a 1 mV input read as the previous decision had read (about 1 mV of hysteresis). Offset bisections then converged on their first decision. Two inverters between the decision gate and the latch, and equal inverter loads on both StrongARM outputs, removed it: a sweep of -3 to +2 mV in both directions now gives one threshold.

**Trim plates floated.** A clear trim bit left its capacitor's bottom plate floating, and the plate's voltage after a decision depended on which side had regenerated. A PMOS now ties a clear bit's bottom plate to its own integration node.

**Trim step of 6 mV.** With only the switch junctions and the trim array on the integration nodes, one code step moved the offset by about 6 mV near code 16, which leaves up to 3 mV of residual. An 84 fF cap_cmim on each integration node brings the step to about 2.2 mV and the range to -32 to +36 mV.

**A weak tail switch made decisions stop the transient.** A tail of w=0.3u, l=2u, meant to slow the integration so node m would use its whole array, left the systematic offset near +2 mV but cut the trim step to about 1.2 mV (range about 19 mV) and stopped 3 of 10 offset runs with "timestep too small" at a decision edge. The tail went back to w=2u, l=0.13u. The memory fix above is what removed the hysteresis, not the slower integration.

**Transient stopped at the header turn-on.** ngspice gave "timestep too small" just after a control edge when a bench source drove a kit buffer input above that buffer's own supply (1.2 V into a buffer at 1.04 V). The bench bridges now scale their output level with VDD.

## Benches

**Offset bisection started on a stale decision.** The first read after the trim stop landed on the same instant as that stop, so it took the last trim decision as the answer to the first trial and confined the search to the wrong half. The loop now starts at the next rising edge.

**Ramp and function counted the release edge as a loose reset.** Samples on the release edge between 30 and 50 % of VDD were taken as reset not held, which reported 1.199 V. The hold window now ends where the release edge begins, with a test on a 20 us edge.

**Trim bench read stale controller outputs.** The d_cosim instance keeps its state across `reset`, so a second transient in one session started with outputs left over from the first. The offset and trip benches now run one transient and move between trim, raw offset and trip by `stop`, `alter` and `resume`.

**Operating point failed at full supply.** With the controller's bridges in the circuit, the operating point at full supply sometimes did not converge. The offset and trip benches power up from 0 V with `uic`.

**Bisection never ran.** Vectors made with `let` after the first run belong to that run's plot and are gone in the next one, and `step` is a command name. Every loop vector is now made before the first run, and the loop counter is `tries`.

**Offset and trip benches read the code before the trim.** Both benches stop the transient at a fixed time to read the controller's trim code, set for the first controller's sequence (done at rising edge 9). The current controller runs a trip check, a reference check and a second trip check before TRIM, which ends at edge 20, so the benches read the untrimmed code 16 and the calibrated offset equalled the raw one (up to 15.6 mV). The stop moved to 10 us after edge 20 and every later bench edge by the same amount. The offset bench at tt then gave 0.30 to 2.16 mV again.

## Power-on reset

**Diode against a PMOS load missed the release window.** A single diode-connected device against a fixed load releases where its threshold lands, and the thresholds move about 100 mV across the corners, which moves release by about 200 mV. The PMOS load with its gate on vss also drew about 150 nA. The power-on reset now releases on the threshold difference of an lv and an hv device, biased from a divider of five hv diodes, and releases between 0.87 and 0.92 V on every corner and ramp.

**Schmitt trigger came up released.** With its hysteresis, the Schmitt trigger could power up in the released state. A plain inverter follows the release comparator, and the hysteresis comes from the release comparator switching off once released.

**Slow fall lagged at the slow corner.** On a 10 ms fall the leakage monitor's current at ss and 0 C is about 30 times lower, and re-assertion came at 0.56 V. The bench falls over 100 ms, which is slow for a supply, and the dip sensor catches faster falls.

## Oscillator

**Leakage of short or narrow lv devices varied 130 times across corners.** Short and narrow lv devices have a higher threshold in this kit, so their leakage swings further. The leaker is wide and long, and the bias uses an hv diode.

**lv gates leak about 0.4 nA/um2 at 1.2 V.** lv MOS capacitors and lv devices with a gate held at a rail are ruled out in the oscillator. It uses hv switches and MIM capacitors.

**Starving current did not follow W/L.** With the L-dependent threshold, L = 15 um gave 2.2 times and L = 1.5 um 5 times the current where 4 and 40 were expected. The devices are sized from simulated currents.

**One-sided starving left the Schmitt half on.** With only the NMOS side starved, ring nodes swung from 0.35 to 1.2 V. Both sides are starved through a PMOS mirror.

**Output chain burned 13 nA.** A 36 times jump between stages and unstarved late stages drew crowbar current. The stages are graded about 5 times apart and starved.

**Bias settled too slowly at ss and 0 C.** The first cut's hv diode carried femtoamperes per square near 0.1 V, so its bias node took 10 to 20 ms to settle at ss and 0 C and the ring did not start within the bench window. A bias one hv PMOS diode drop below vdd, fed by lv leakage and held low through the ramp by a 600 fF cap, started in 0.38 ms at tt in scratch runs, but it drew 4.4 nW at tt, gave a 251 ns clock edge at ff and never finished a run at ss and 0 C, so it was not taken. The second oscillator puts the diode's drop on an lv compensator of 3.3 um2, feeds the ring from hv mirrors of one unit, and pulls the bias node down through a one-way kick at power-up. Its first clock edge comes 1.5 ms after a 10 us ramp at ss and 0 C.

**Second oscillator, first try: hv bias with lv chain starves.** A bias of an lv leaker, an hv PMOS diode and an lv PMOS compensator with hv mirrors settled in about 0.1 ms, but the output chain was starved by lv devices on the ring's own bias (vn about 0.38 V), where an lv device carries thousands of times the hv current. The chain drew 140 nW to 770 nW of crowbar current, and the fast chain edges kicked vn through the gate-drain capacitance of the wide starve devices. The chain is now starved by hv devices graded by width and length from the same mirror, with a single lv foot on the clock driver.

**Timestep too small at vdd.** With ngspice's default charge tolerance the oscillator bench stopped with "timestep too small, trouble with node vdd" within the first millisecond, whatever the method, reltol or supply resistance. Tight charge and current tolerances (abstol=1e-15, chgtol=1e-18, trtol=1), as the whole-circuit decks already use, cleared it at every corner tried. The first-cut oscillator bench had only run because its 20 ns maximum step kept every step small, and it failed the same way with a 1 us step. An lv compensator of 24 um2 on the picoampere node vbx also stopped the run and is now 3.3 um2.

**Trim fingers of different widths.** Fine leakers of 0.15 um width against a base of one 1.5 um device gave +80 % per fine step at ff and +2 % at ss, because narrow lv devices leak differently at each corner. Every leaker is now built from fingers of one 0.3 um unit, and one fine step moves the frequency by 10 to 13 % at every corner.

**Coarse switch with no gate drive.** An lv NMOS switch between a diode segment and vbx (about 1 V) had its source near vdd and body effect on top, so it never turned on and coarse1 did nothing at ff (35 kHz). The segment now has a PMOS switch at its source, driven by a static hv inverter.

**PMOS chain starves slowed start-up at ss and 0 C.** The chain's PMOS starve devices loaded vp with several hundred fF, which a ring current of 50 pA charged in about 2 ms. The chain is starved on the NMOS side only, because every crowbar path passes through a foot, and vp carries only the ring's gates. The Schmitt trigger keeps only its NMOS hysteresis device, since a PMOS one to vss drew 150 nW once its head was unstarved.

**Flip-flop clock load made the bench seven times longer.** With 12 sg13g2_dfrbpq_1 and a nor2 on the clock, 1.5 ms took 296 s instead of about 40 s, all in the flip-flops' internal nodes. The oscillator bench now loads the clock with 13 sg13g2_inv_1 inputs of the same Liberty pin capacitance, and the power bench keeps the real flip-flops.

## Controller

**14 flip-flops instead of 12.** Yosys's FSM pass re-encoded the mode one-hot. Synthesis runs with `-nofsm`.

**66 to 78 logic cells.** The behavioural RTL hid unreachable states from ABC. Sum-of-products RTL without those states and an `&dch`/`&nf` ABC script bring it to 58, still above the 45 of the budget.

**Trim read 0 instead of 16 until the first clock.** Verilator starts from zero and sees no por_n edge when por_n is low from time zero. Trim bit 4 is stored inverted, so the reset state is all zeros.

**A late reference released the part with a shifted trim.** WAIT left for TRIM on a single trip check at hys = 1. With vref still near 0 V that check reads above, because node m rises to about 0.65 V against 0 V. The first SAR steps then read below with both comparator inputs at 0 V, and once the reference arrived the search went on from there and ended near code 7 instead of 15. That code is in range and CONFIRM passed, so the part released with its falling trip about 36 mV low until the next power-on reset. A trip check now counts only when the reference check just before it passed, before TRIM as well as before release. The testbench has a reference that arrives between a failed reference check and a trip check, and a controller that trims on that trip check ends at code 15 there instead of 21.

**The extra reference check broke the start-up row.** With frames of eight cycles, a reference frame before the trim makes the worst start-up 41 cycles, 16.4 ms at 2.5 kHz against 15 ms. That case has the supply become good just after a failed reference check, so an ignored trip frame, a reference frame and a trip check come before the six trim cycles and the two confirming frames. Before release the frames now drop their idle cycles, and a trip check and a reference check share one count of eight cycles. The same case then takes 28 cycles (11.2 ms at 2.5 kHz), and 24 cycles when only a trip check failed before the supply became good.

**Gated clocks came out as one gate for each flop.** Written as the inverse of cmp_clk, the decision clock let Yosys fold the inversion into the flops' clock polarity, and ABC then built a separate OR gate for each of the four flops. Without keep attributes ABC also rebuilt that clock from the code clock and clk, so clk reached it on two paths and could glitch. The clock is now written as clk OR NOT cmp_en, and cmp_en, trimming and both gated clocks are kept, so each clock is one cell with clk on one input.

**bot and top_a became one net.** Without the port buffers the two ports carry the same signal, Yosys gave them a single net, and the SPICE writer refused the netlist. Synthesis now runs `insbuf` after `opt_clean -purge`, which puts one sg13g2_buf_1 between the two ports. Without the purge, the register names behind trim[3:0] alias those ports and get buffers of their own.

**53 logic cells against 45.** The reference check before the trim needs four modes besides rst_n and bod, and the logic first came out at 66 to 72 cells. Sum-of-products from the reachable states with every unreachable one left as a don't care, all six encodings of the four modes, and several ABC scripts each gained one or two cells. Clocking the mode and flag registers only on comparator decisions and the code only in TRIM removed their hold terms and brought it to 53 logic cells and one port buffer. The search (about 14 cells) and the out-of-range check (about 5) are the largest parts left.

## Simulation

**Slow edges into kit gates stop the transient.** Edges of 20 ns or slower into stdcell inputs, and the whole-circuit decks near the power-on reset's release, stopped with "timestep too small". `.option abstol=1e-15 chgtol=1e-18 trtol=1` lets the whole-circuit, offset and trip decks run through, at two to three times the CPU time.

**The same tolerances voided two offset runs.** With `abstol=1e-15 chgtol=1e-18 trtol=1` in the offset deck, 2 of 10 mismatch samples stopped at a decision edge in the full sign-off run. The offset deck runs with the project's default options again, where 10 of 10 samples finished in two runs. The trip deck keeps the tight tolerances, which it needs at the fast corner.

**A second power-up read 0.96 V instead of 0.90 V.** In `signoff sim signoff/medsup.toml por --corner tt` of 2026-12-22, the por deck first found the second release time with one measure and read VDD at it with another. Passed back through `$&`, the time kept 7 digits, 0.5 us at 0.108 s, which is 60 mV on a 10 us ramp; at tramp = 100m the same release read 0.84 V. The deck now reads VDD in the same measure that finds the crossing (`find v(vdd) when ...`). `tests/test_por_deck.py` runs the deck on a stand-in with a known threshold, and fails on the old pair of measures.
