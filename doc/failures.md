# Design failures

Each entry is a failure met while building medsup, with its cause and the fix that went in.

## Comparator and core

**Trim landed at code 0 with a 47 mV offset.** With node m tied to vref and every plate on vref, the StrongARM read a systematic offset of +47 mV at code 16, outside the trim range, so the search ran to code 0. The plates couple node m to the vref net, so the common-mode kick of the input pair moves vref and m together while the kick on m alone shows up as a differential input. The fix holds the plates at the rails during TRIM, as they are at a trip decision, which leaves about +6 mV at code 16 and the same input loading in trim and trip.

**The comparator remembered its last decision.** With the output latch's input on the decision gate, the latch's charge sharing at the start of each decision reached the StrongARM outputs, so a 1 mV input read as the previous decision had read (about 1 mV of hysteresis). Offset bisections then converged on their first decision. Two inverters between the decision gate and the latch, and equal inverter loads on both StrongARM outputs, removed it: a sweep of -3 to +2 mV in both directions now gives one threshold.

**Trim plates floated.** A clear trim bit left its capacitor's bottom plate floating, and the plate's voltage after a decision depended on which side had regenerated. A PMOS now ties a clear bit's bottom plate to its own integration node.

**Trim step of 6 mV.** With only the switch junctions and the trim array on the integration nodes, one code step moved the offset by about 6 mV near code 16, which leaves up to 3 mV of residual. An 84 fF cap_cmim on each integration node brings the step to about 2.2 mV and the range to -32 to +36 mV.

**A weak tail switch made decisions stop the transient.** A tail of w=0.3u, l=2u, meant to slow the integration so node m would use its whole array, left the systematic offset near +2 mV but cut the trim step to about 1.2 mV (range about 19 mV) and stopped 3 of 10 offset runs with "timestep too small" at a decision edge. The tail went back to w=2u, l=0.13u. The memory fix above is what removed the hysteresis, not the slower integration.

**Transient stopped at the header turn-on.** ngspice gave "timestep too small" just after a control edge when a bench source drove a kit buffer input above that buffer's own supply (1.2 V into a buffer at 1.04 V). The bench bridges now scale their output level with VDD.

**The comparator's rail stopped the trip deck when it collapsed.** With the header off, vsw and every node on it fell together at about 22 V/ms through 0.16 V through the latch, and at the fast corner ngspice stopped there with "timestep too small" unless the deck ran with abstol=1e-15 and chgtol=1e-18 (chgtol=1e-15 and 1e-16, trap and rshunt all failed on fixed-seed fast samples). A trip run then took 234 to 271 s. An hv NMOS now pulls vsw to vss while the header is off, and the trip deck runs with chgtol=1e-15 alone in about 100 s on the extracted core at tt and fast.

**Bottom-plate wiring ate the small trim bits.** In the first layout the trim bit 0 to 2 weights came out negative: a clear bit ties its bottom plate to its integration node, so that plate net's wiring to ground adds to the node while the bit is clear and leaves it when set, and tbp0 carried 23 fF against a 2.2 fF unit (tbp4 and tbn4 shared grid columns, 43 fF between them). On the offset bench at tt the trim ended at code 0, raw 19.85 mV, calibrated 11.24 mV. The switches moved into a band under the array, each side got its own half, and the bottom-plate tracks got twice the pitch, which leaves tbp4 at 17.4 fF and tbp0 at 9.4 fF. A scratch sweep of the extracted core then gave a monotonic trim of about 1.7 mV per code, with about 2 mV more at the 7 to 8 and 15 to 16 carries.

**The extracted trim has large steps at its carries, and the offset misses at slow.** On the extracted core a clear trim bit leaves its bottom-plate wiring on the integration node, so each weight is its units less that wiring, and the wiring does not scale with the units. A scratch sweep at tt gave about 2 mV per code from 0 to 7, about 0.7 mV per code from 8 to 15 and about 4 mV at the 7 to 8 and 15 to 16 carries. The wiring also leaves dip with 72 fF against 54 fF on din, which adds about 3 mV of raw offset and moves the trim from code 14 (schematic) to 7, right onto a carry. At slow with nominal devices the offset after the trim is 3.15 mV on the extracted core against 1.25 mV on the schematic (signoff sim of the offset deck, 2026-12-23). Attempt 3 below gave bits 4 and 3 15 and 7 units, short columns for the small bits, din at code 20, and quiet tracks for dip and din (54 and 45 fF of wiring). A scratch sweep at tt with nominal devices, on a cut that still had 84 fF integration capacitors and vref_cmp on an ordinary track, still gave steps of 2.9 mV at 7 to 8 and 3.6 mV at 15 to 16, with -0.4 and -0.8 mV at 6 to 7 and 14 to 15, so the weights are neither binary nor monotonic. Because the search ends on the code below the crossing, a sample can keep a whole step as its residual. A switch pair at every unit would make each weight's wiring scale with its units.

**Offset bisections on the extracted core end at power-of-two boundaries.** In the full sign-off of 2026-12-23 (run D), 37 of the 60 offset figures (raw and calibrated, 10 samples at three corners) read 0.1 mV times a power of two less 0.05 mV (0.75, 1.55, 3.15, 6.35, 12.75 mV), which is where a bisection ends when every decision after its first change of direction goes the same way. On the schematic the same deck gave figures off that pattern (4.85 and 0.65 mV at tt). The cause is a decision that repeats the previous one (see the next two entries). Many falling trips also read 1.05125 V, one step above the first bisection point. Reduced in attempt 3, which was not kept, and listed with offset_cal.

**A slow StrongARM clock removed the memory but released the part at 0.98 V.** A scratch deck that put a decision of +40 or -40 mV before each test value (offset bench, tt, nominal devices, code 16) showed about 2.25 mV of memory on the drawn core: it read above from 8.5 mV after an above decision and only from 10.75 mV after a below one, where the schematic switched between 4.75 and 5.0 mV both ways. The output latch opens two gate delays before the StrongARM clock and falls back to its reset reading as the integration starts. Four long-channel inverters (l = 2 um) between the latch enable and the StrongARM clock removed the memory, and with a new trim placement (short columns for the small bits, bits 3 and 4 one unit short, din at code 20) offset_cal came to 2.15 mV (tt), 1.95 mV (slow) and 2.65 mV (fast) on 10 samples. The falling trip rose by about 9 mV at tt and 19 mV at fast with it, and in the clean-clone CI of that tree (commit 4617b10, 2026-12-23) the function deck at slow released reset at 0.982 V during the power-down at 19.18 ms. The delay chain runs from the switched rail, so at low supply and slow process it may push the decision past the frame's sample. The change was taken back out, and the memory is still open.

**The latch's return to its reset reading kicked the next decision.** The scratch memory deck (offset bench at tt, nominal devices, code 16, a decision of +40 or -40 mV before each test value, 2026-12-23) read above from 8.45 mV after an above decision and from 10.55 mV after a below one on the core of 25aa889. With the wiring capacitance of the latch nets (lat, latb, latf, q_n, above_s, above) taken out of an extracted netlist the two thresholds were equal, so the memory comes from the latch switching back to below, not from the StrongARM. In attempt 3 the StrongARM clock came from a gate, clkd = not(clkl and (q_n or clks)), so it waited until the opened latch reads below and then held itself through the decision. It added three gate delays only after an above decision, and none after a below one. With quiet tracks for dip and din (see Layout) the memory fell to 0.7 mV (12.55 and 13.25 mV), and on the core of attempt 3 (a7f1de7) it was 1.3 mV (-6.85 and -5.55 mV). The latch still switched just before the integration, and on that core q_n carried about 50 fF (15 fF to vdd, 14 fF to clkb), which it draws from vsw. With the latch placed beside the clock buffer q_n fell to 32 fF and the memory to 0.6 mV, and with the latch on an ideal separate rail it read -0.4 mV, so about 1 mV of it is the droop of vsw and the rest another path not found yet. That placement was not kept, because it moved the trim onto the 15 to 16 carry (next entry).

**Offset after the trim, attempt 3: the latch-ready clock gate, quiet tracks and a redundant trim.** Against attempt 2 (the slow clock above), this keeps the decision fast and changes the layout instead. Its core (a7f1de7) gave offset_cal of 0.05 to 2.45 mV at tt, 0.05 to 2.85 mV at slow and 0.05 to 3.15 mV at fast, where sample 8 stayed at code 16 with 3.15 mV (signoff sim of the offset deck, 10 samples each, 2026-12-23). The latch beside the clock buffer (commit 117d37f) gave up to 3.95 mV at fast (sample 9, code 15, a 4 mV step at 15 to 16), and bits 4 and 3 at 13 and 6 units on top of it (90152b9) gave up to 3.15 mV at fast (sample 10, code 11, the 11 to 12 carry). Both were taken back out. The core of a7f1de7 also charges more capacitance in every frame. From its extraction, dip and din carry about 213 and 207 fF at the nominal trim (code 19, din at 20) against 188 and 185 fF on the core of 25aa889 (code 7, din at 16), and the wiring on vsw rose from 102 to 133 fF with the wider quiet tracks, so the core's energy per frame grows by about 0.1 pJ (0.1 nW). The power bench was not run on it. The row was still missed, because the trim's steps reach 3 to 4 mV on the drawn core and the search can keep a whole step, and because about 1 mV of memory was left. With power_typ met by only 0.06 nW on the core of 25aa889 (signoff sim of the power bench at tt, 2026-12-23), a core that misses the offset row as well and adds about 0.1 nW was not merged, and the comparator and layout of 25aa889 stay. Its figures are the best offset_cal figures so far. A next try can keep the gate and the quiet tracks with 84 fF integration capacitors and din at code 16, which was not run, and give each unit its own switch pair.

**About one die in fifty never left reset, because its trim search ended on code 0.** On the extracted core the nominal search ended on code 7 at tt, slow and fast. The drawn wiring gives dip 71 fF against 53 fF on din (5 fF of it to clks), which leaves about +10 mV of offset at code 16. A scratch sweep of the offset against a forced code at tt with nominal devices read -16 mV at code 0, about 0 at codes 7 and 8, +9.7 mV at 16 and +26 mV at 31, so only 16 mV of the range lay below the nominal trim. The trim case bench's search over seeds 1 to 200 at tt (`make trim-scan` on commit 960727f) ended on code 0 on four dies and on code 1 on thirteen. The controller refuses code 0, searches again with the same result, and never releases, which the four dies show at tt and fast (three of them at slow). The whole-circuit benches ran nominal devices and the trip and offset rows 10 samples a corner, so no row reached the end of the range. The reference side's array now sits at code 20 instead of 16, which brings the nominal search to code 16 at every corner, with -1.55 mV left at code 16 and 1.55 mV after the trim (signoff run of signoff/core.toml). Scratch trees tried din at 17, 18 and 19 and quiet tracks for dip and din first. Din at 17 left the nominal tt core at 3.15 mV after the trim and din at 18 the fast one, and din at 19 left die 92 on code 1 at tt, fast and slow. Quiet tracks took 25 fF off dip and put the nominal search on code 15 with 3.15 mV after the trim at tt, so they were not kept either. With din at 20 the same scan of seeds 1 to 200 ends on codes 3 to 24 at tt and at fast, 131 and 140 of the dies on 16 or 17, and the twelve dies of the first scan with the lowest and highest codes end on codes 4 to 25 at slow. The range stays narrow, about 42 mV at tt, because neighbouring bits' bottom-plate nets couple (5 fF between tbp3 and tbp2) and codes 24 to 31 add only about 4 mV.

## Layout

**Node m coupled to the plates.** In the first divider array node m had 8.8 fF to ph and 33 fF to pc, because the Metal4 wires feeding the inner dummies ran 0.45 um beside the plate wires for the array's full height. The inner dummies now short through a TopVia1 under the row strap, and node m leaves on one wire at least 1.8 um from any plate wire.

**vsw's well was left open.** The first LVS found an unmatched well net, because the script routed the vsw tap to a net named vsw while the flattened schematic calls it xcmp/vsw. The script takes every bulk net's name from the flattened netlist.

**Trim ports under the minimum Metal3 area, and exits through other nets.** Once the trim switches moved, the trim ports' tracks shrank to single points, and exits added after the tracks were packed ran through other nets on the same track, which shorted vdd to the trim ports. Every track is now at least 0.5 um long, and exits are placed before packing.

**A failed layout build left the old GDS in place.** signoff then checked the stale file. The make rule deletes its target before the script runs.

**The hv pull-down was drawn as an lv device.** The script knew only hv PMOS devices, so the new vsw pull-down came out as an lv NMOS and LVS failed. It now draws nmosHV for an hv NMOS.

**A new net moved switching tracks beside dip and din.** The Metal3 tracks of the comparator band are packed in the order of their nets' spans, so the clock gate's new nets reshuffled them. dip then ran beside on (3.4 fF) and din beside opb (2.8 fF), and the offset bench at tt read 27 to 40 mV raw, with the trim at code 0 and up to 14.45 mV after it (signoff sim of the offset deck, 2026-12-23). clkl also ran beside vref_cmp (3.3 fF on the core of 25aa889, 4.5 fF with the gate), which kicks the reference input at the start of every decision. In attempt 3 both comparator inputs, dip and din got quiet tracks with node m and the trim plate nets, at four times the pitch. That took dip and din from 71 and 53 fF of wiring to 54 and 45 fF, clks to dip from 5.0 to 0.9 fF and clkl to vref_cmp to 0.07 fF, so each integration capacitor grew from 84 to 100 fF to keep the charge per decision at its earlier figure. It went out with attempt 3, so the clock gate's nets are not in the layout.

## Benches

**Offset bisection started on a stale decision.** The first read after the trim stop landed on the same instant as that stop, so it took the last trim decision as the answer to the first trial and confined the search to the wrong half. The loop now starts at the next rising edge.

**Ramp and function counted the release edge as a loose reset.** Samples on the release edge between 30 and 50 % of VDD were taken as reset not held, which reported 1.199 V. The hold window now ends where the release edge begins, with a test on a 20 us edge.

**Trim bench read stale controller outputs.** The d_cosim instance keeps its state across `reset`, so a second transient in one session started with outputs left over from the first. The offset and trip benches now run one transient and move between trim, raw offset and trip by `stop`, `alter` and `resume`.

**Operating point failed at full supply.** With the controller's bridges in the circuit, the operating point at full supply sometimes did not converge. The offset and trip benches power up from 0 V with `uic`.

**Bisection never ran.** Vectors made with `let` after the first run belong to that run's plot and are gone in the next one, and `step` is a command name. Every loop vector is now made before the first run, and the loop counter is `tries`.

**Offset and trip benches read the code before the trim.** Both benches stop the transient at a fixed time to read the controller's trim code, set for the first controller's sequence (done at rising edge 9). The current controller runs a trip check, a reference check and a second trip check before TRIM, which ends at edge 20, so the benches read the untrimmed code 16 and the calibrated offset equalled the raw one (up to 15.6 mV). The stop moved to 10 us after edge 20 and every later bench edge by the same amount. The offset bench at tt then gave 0.30 to 2.16 mV again.

**Trip bisection finer than its own repeatability.** Thirteen steps over 0.2 V (24 uV) cost 26 frames, yet the rising trip moved by 0.28 mV between two bisection paths with the same tolerances. The windows are now 102.4 mV with ten frames each (0.1 mV), and each reaches past its row's limits.

**Stand-in thresholds on the bisection grid.** The first known-answer cases put the stand-in's trip exactly on a grid point (1.0248 V), so the expected cell depended on rounding. The stand-in thresholds now sit between grid points.

**The oscillator's start-up read a power-up glitch.** On a 1 ms ramp, clk rises with VDD to about 0.52 V near 0.43 ms and falls again before the ring oscillates (first ring edge at 0.87 ms at tt). The first rising crossing of half VDD read that glitch as start-up. The osc deck now takes the first edge once VDD is above 0.75 V, the lowest release of the power-on reset, because earlier edges meet a controller held in reset.

**Offsets below the bisection's step read as a missing unit prefix.** A trim that lands within the last 0.1 mV step prints 0.05 mV, which the sign-off took for a figure printed without its unit's prefix, and the row read as not measured. The offset bench lists cal_mv and raw_mv as printed in mV.

**Crossings record could not tell which circuit ran.** The power-on reset changed between cases while the first batch of crossings ran. Every case now records its commit and a digest of the netlist that it simulated.

## Power-on reset

**Diode against a PMOS load missed the release window.** A single diode-connected device against a fixed load releases where its threshold lands, and the thresholds move about 100 mV across the corners, which moves release by about 200 mV. The PMOS load with its gate on vss also drew about 150 nA. The power-on reset now releases on the threshold difference of an lv and an hv device, biased from a divider of five hv diodes, and releases between 0.87 and 0.92 V on every corner and ramp.

**Schmitt trigger came up released.** With its hysteresis, the Schmitt trigger could power up in the released state. A plain inverter follows the release comparator, and the hysteresis comes from the release comparator switching off once released.

**Short falls, attempt 1: the monitor lagged a 1 ms fall.** The always-on monitor's pull-up of about 0.1 nA raised c too slowly, and re-assertion came at 0.55 V (tt) and 0.53 V (slow) on a 1 ms fall. XLM went from 12 to 24 unit devices, which gives 0.639 V at tt. Slow still reads 0.507 V, because lv leakage is about 20 times lower at ss and 0 C, and the monitor's trip on a 100 ms fall rose to 0.84 V (tt) and 0.86 V (fast), so the dip deck's fast drop moved from 0.82 to 0.88 V to stay above it.

**Short falls, attempt 2: the dip sensor misses 10 us falls at both supply ends.** On a 10 us fall only the dip sensor acts, and it is relative: it fires when VDD falls a PMOS threshold below the stored level h. At slow h charges only to 0.79 V from a 1.08 V supply, and at fast the lv sensing device leaks at 70 C and h follows VDD down, so re-assertion comes at 0.32 V (slow) and 0.44 V (fast). Sensing an absolute level within about 2 us needs nanoamperes in the detector, which the 0.7 nW budget does not allow. Not fixed, and listed.

**Short falls, attempt 3: a stored level that stops following VDD.** The dip sensor was replaced by a node n on the 49 fF capacitor, pulled along with VDD by an hv PMOS whose gate sits on t3, and an lv PMOS from n to ds with its gate on vdd. On a fast fall n can only follow down to t3 plus the hv device's Vsg, so the lv device sees n - VDD = Vsg(hv) - 0.4 VDD, the same threshold difference over 0.4 VDD that the release comparator uses. The ds clear device moved to t2, because on t3 it held ds down with tens of nanoamperes at fast. Detection itself tracks well: with the first variant below, ds leaves ground at 0.76 V (slow) and 0.86 V (fast) on a 10 us fall. The output does not, because ds has to reach an hv threshold (about 0.5 V at ss) on the nanoamperes of the sensing device, and por_n follows 0.15 to 0.25 V later. Figures on 10 us falls:

| variant | tt | slow | fast | por idle at tt |
|---|---|---|---|---|
| committed block | 0.666 V | 0.321 V | 0.438 V | 0.532 nA |
| hv 0.3/0.45 um, lv 1/0.13 um | | 0.546 V | 0.589 V | |
| hv 0.3/0.8 um, lv 1/0.13 um | 0.682 V | 0.589 V (first 3.6 ms only) | 0.660 V | 0.575 nA |
| hv 0.3/0.45 um, lv 2/0.13 um | 0.599 V | did not finish | 0.631 V | 0.610 nA |
| hv 0.3/0.8 um, lv 2/1 um | | did not finish | 0.554 V | |
| hv 0.3/0.8 um, lv 1/0.3 um | | did not finish | | |
| hv 0.3/0.45 um, lv 1/0.3 um | | 0.584 V | 0.455 V | |

The figures come from scratch copies of the por deck (run.sp of `signoff sim`, block replaced, 2026-12-23 12:40 to 13:25 UTC), which reproduced the signoff figures of the committed block at slow and fast. The 1 ms and 100 ms falls were not run for these variants. The idle figure is the deck's own (the block's mean supply current over the 0.5 ms before the fall), so 0.532 nA is 0.64 nW at 1.2 V. A sensing device strong enough costs its own off-current at Vgs = 0 (about 35 pA per micrometre at tt), which puts the block over its 0.65 nW. Only the two variants with a 0.45 um hv device and a 1 um sensing device finished the whole slow deck (their second power-up read 0.757 and 0.758 V). The others ran for 150 s to 12 minutes without finishing. For the 0.3/0.8 um variant the slow deck ran to 3.6 ms in 27 s and to 4.5 ms in 22 s (4,272 time points), but did not reach 6.1 ms within 100 s, so the stall lies in the fast dip to 0.4 V, where n and ds float above VDD on femtoampere currents. Its cause was not found. Two side effects were seen on the way. A 10 um long clear device on t3 added about 20 fF of gate to the tap, which moved release to 0.918 to 0.928 V and the fast repeat to 0.528 V. With only wire capacitance on n, the lv device's gate coupling dragged n down with VDD and the fast corner never re-asserted during the fall. Not committed.

**Short falls, attempt 4: the stored level driving c directly.** With the lv sensing device's drain on c instead of ds, the comparator's own inverter would flip on a small current. At slow, coupling from the falling rail pulled c 0.13 V below ground, and at fast the monitor's XNM held c down, so the 10 us fall read 0.480 V (slow) and 0.475 V (fast) with a 1 um device and 0.481 and 0.529 V with 2 um. At slow the dip was no longer caught and the second power-up released at 0.3 V (same scratch decks). Dropping XK1 in attempt 3 instead gave 0.187 V at slow, because below about 0.6 V at ss the buffer chain can no longer pull por_n down without it. Not committed.

**Wire capacitance on the divider taps unbalanced the capacitive divider.** The estimated wire loads on t1 to t4 raised release at tt from 0.888 to 0.921 V to 0.915 to 0.968 V. The balancing caps to vdd are sized C k/(5-k) against each tap's wire and gate load, with a new one on t4.

**Specified detector, attempt 1: hv NMOS diode against an hv PMOS load with its gate on vss.** The node at VDD 0.85 V sat at 0.43, 0.49 and 0.34 V (tt, slow, fast), because the release adds two thresholds, so release ran from 0.3 V at fast to none below 1.08 V at slow, and the load drew 31 nA at tt (por deck with 12 flip-flop loads, 1 ms ramp and fall, scratch decks of 2026-12-23). Diodes of 8 and 12 um gave 1.17 V and 0.62 V at tt. A gate-on-vss load of 0.3/200 um still drew 7.4 nA at 1.2 V.

**Specified detector, attempt 2: a diode-connected PMOS load.** The node then sits near half of VDD plus a constant, and release came from the dynamics rather than a level: 0.72, 0.94 and 0.41 V (tt, slow, fast), 5.2 nA at tt.

**Specified detector, attempt 3: a subthreshold load biased from the 1/5 tap.** It fits the budget (0.39 nA at tt) and released at 0.78 to 0.90 V on a 1 ms ramp, but at 0.64 to 0.75 V on a 100 ms ramp at every corner, because its picoampere node does not settle at ss and 0 C, and it never re-asserts. The divider-and-threshold-difference detector stays, and the departure is listed.

**The power-on reset chatters at ff with wcs passives.** In the crossings record (27 C, 1.2 V) the fall rises with process speed, 0.777 V at ss, about 0.84 V at tt and 0.902 V at ff, against at most 0.9 V, and those runs took about 124,800 time points against about 11,000 at the other crossings. A scratch copy of the por deck at that crossing (100 ms fall, 2026-12-23 13:20 to 13:35 UTC) shows why. por_n was asserted 129 times and released again 128 times between 0.902 V and 0.844 V, and 114,500 of its 124,723 time points fall in those 5 ms, while the same deck crossed once at tt (0.839 V) and once at the fast corner (0.858 V, 70 C, against a release at 0.884 V on a 1 ms ramp). At ff and 27 C the monitor asserts above the release comparator's own trip (0.863 V on a 100 ms ramp at that crossing). Its assertion turns the comparator's header on, the comparator sees VDD above its trip and releases again, the header turns off and the monitor asserts again, until VDD drops below the comparator's trip. Doubling XLM in short falls, attempt 1, raised the monitor's trip, but the crossing was not run with 12 units, so whether it chattered before is not known. The monitor's trip must stay below the release comparator's at every corner and crossing, or the comparator must be kept from releasing until VDD has risen again. The next two entries fix the chatter; the fall itself stays above 0.9 V at ff from 0 to 27 C.

**The monitor, not the dip sensor, pulled the comparator back on.** Scratch copies of the por deck at ff_cold_1v32 and ff_wcs with every node of the block saved (100 ms fall, 2026-12-23) showed cm, the monitor's node, reaching the hv inverter's threshold near 0.94 V at ff and 0 C, while the dip sensor's h and ds stayed quiet; a leakage device added on h changed nothing and was dropped. The monitor's DC trip (cm at half of VDD, DC sweeps of the divider, the monitor and the NOR alone, repeated on 2026-12-23 at 21:05 UTC) is 0.835 V at tt, 0.870 V at ff and 0 C, 0.861 V at ff and 27 C, 0.852 V at ff and 70 C and 0.795 V at ss and 70 C, so at fast, cold corners it trips above the release comparator. At ss and 0 C the sweep gives 0.997 V going down and 0.915 V going up, because cm carries femtoamperes there; on a 100 ms fall cm lags far behind, and the ss_cold_1v32 crossing re-asserts at 0.738 V. At ff_cold_1v32, a crossing that no por case ran before, the committed block asserted 250 to 298 times on the 100 ms fall, first at 0.944 to 0.950 V. It was then added to the por cases of the crossings.

**The release now waits for the monitor as well.** The monitor no longer joins c. The first gate is an hv NOR of c and cm, so after an assertion por_n releases only when both the comparator and the monitor read VDD high, and a keeper holds c low once released, with the comparator switched off. In a power-up reset cm cannot follow a fast ramp, so a latch (armed, set by a release) lets two series devices hold cm low until the block has released once; the latch is cleared when the comparator reads VDD low again, through a filter on c, and powers up cleared from two small caps. A quarter more leakage is switched onto cm in reset for about 20 mV of hysteresis. The filter took three tries: an lv PMOS with its gate on vdd let cq float up through its junction, and the half-set latch fought itself for 3.2 uA; an lv NMOS with its gate on vss held cq at about 0.2 V, so the latch never cleared; a diode-connected lv NMOS (w=1u, l=0.13u, 0.13 pA at ss and 0 C, 15 pA at tt, 0.63 nA at ff and 70 C) charges 2.7 fF in about 0.1 ms at tt, so the comparator's turn-on glitch never clears it. With it, `signoff sim` of the por deck at tt, slow and fast (2026-12-23 20:35 UTC) gave the committed figures except the 1 ms fall at tt, 0.673 V against 0.639 V, and the same idle currents (0.532, 0.045 and 10.43 nA). In the crossings of 20:42 UTC each ff case ran to its end in about five minutes against 48 before, and asserted once per fall: 0.905 V at ff_wcs and 0.947 V at ff_cold_1v32, both still over 0.9 V, so `por_fall` stays missed there and listed. Two behaviours are left. At ff and 0 C a power-up slow enough for cm to follow releases, re-asserts and releases again: on the 100 ms ramp of a scratch copy of the por.ff_cold_1v32 case (20:55 UTC) por_n released at 0.878 V, re-asserted 0.16 ms later at 0.880 V and released for good at 0.909 V, all below 1.05 V, where the controller still holds rst_n; on the 1 ms ramp it released once at 0.901 V. The same copies asserted once on each fall, dip and fast fall, in 12,976 and 18,759 time points. After a brown-out that does not collapse VDD, the latch clears only once cq has charged, up to about 15 ms at ss and 0 C, and until then the monitor is not held low in reset.

**High fall at ff and 0 C: the comparator's lv gate loads the divider.** Why the fall still reads 0.947 V when the monitor's own DC trip at ff and 0 C is 0.870 V: in the 1 ms copy the divider's taps sat below their share of VDD, t1 at 0.137 and t2 at 0.347 V at VDD 0.947 V where a DC sweep of the divider and monitor alone gives 0.189 and 0.379 V. An operating point of the whole block at 1.32 V, ff and 0 C, gave tap ratios of 0.156, 0.367, 0.578 and 0.789 against 0.2, 0.4, 0.6 and 0.8, and exact ratios with the gate of the comparator's lv device XLF taken off t1. That gate draws 0.8 pA at ff and 0 C (0.5 pA at tt), which the divider's picoampere diodes cannot carry, so every tap is pulled down and the monitor's hv device, on t2, sees less than 0.4 VDD. At 0.95 V the ratios are back near 0.2 and 0.4, but on a slow fall the taps keep the deficit of the full supply. The next entry tries a smaller lv gate.

**High fall at ff and 0 C, attempt 2: a smaller lv gate on t1.** Scratch copies of the por deck on a 1 ms ramp (100 ms fall), with only XLF (and in one case XNF) changed, 2026-12-23 21:25 to 21:39 UTC, beside eight whole-circuit runs:

| variant | lv gate area | release tt | slow | fast | ff, 0 C | fall at ff, 0 C |
|---|---|---|---|---|---|---|
| committed, w=0.5u l=1u m=4 | 2.0 um2 | 0.898 V | 0.880 V | 0.884 V | 0.900 V | 0.947 V |
| w=0.3u l=0.6u m=4 | 0.72 um2 | 0.852 V | 0.808 V | 0.871 V | 0.885 V | 0.911 V |
| w=0.3u l=0.3u m=4 | 0.36 um2 | 0.772 V | 0.737 V | 0.816 V | 0.814 V | 0.866 V |
| w=0.5u l=0.3u m=2 | 0.30 um2 | 0.752 V | 0.738 V | 0.769 V | 0.775 V | 0.861 V |
| w=0.3u l=0.3u m=2 | 0.18 um2 | 0.715 V | 0.616 V | 0.746 V | 0.761 V | 0.858 V |
| w=0.3u l=0.3u m=4, XNF m=1 | 0.36 um2 | 0.867 V | 0.810 V | 0.988 V | 0.896 V | 0.872 V |

The fall at ff and 0 C follows the gate area and meets 0.9 V below about 0.4 um2, which confirms the cause. But the short, narrow lv devices lose the release's tracking over process: the committed block spreads 20 mV across the four cases, the small devices 80 to 180 mV, and weakening the hv side to re-centre them put the fast corner at 0.988 V on the 1 ms ramp and its second power-up at 1.010 V, over the 1.0 V limit. The balancing caps on t1 and t3 were not resized for the smaller gates, so the 10 us ramps were not run. Not committed; the crossing stays listed.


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

**Estimated wire loads slowed the ring to 5.3 kHz.** With about 0.5 fF of wiring on each ring node, 2.5 fF on the node that closes the ring and 10 fF on clk, the tt oscillator ran at 5.31 kHz instead of 8.09 kHz (osc deck, scratch run, 2026-12-22). The base leaker went from 12 to 16 unit fingers and coarse0 from 36 to 54, and the corner settings moved (tt none, ss coarse0, ff coarse1 and fine0), for 7.77, 8.35 and 7.84 kHz at 27 C and 1.2 V.

**Over its budget line of 1.5 nW.** With the controller's clock buffer as its only load, the oscillator draws 2.01 nA (2.4 nW) at tt, 27 C and 1.2 V. Split by supply group over six cycles (scratch copy of the osc deck with one ammeter for each group, 2026-12-23), the leakers and the hv diode draw 0.42 nA, the compensator 0.20 nA, the PMOS mirror 0.20 nA, the ring 0.28 nA, the Schmitt trigger 0.26 nA, the four graded stages 0.46 nA and the clock driver 0.18 nA. No single group holds the excess. The bias alone (leakers, compensator and mirror) is 0.82 nA, and the budget line leaves about 1.25 nA for everything.

## Controller

**14 flip-flops instead of 12.** Yosys's FSM pass re-encoded the mode one-hot. Synthesis runs with `-nofsm`.

**66 to 78 logic cells.** The behavioural RTL hid unreachable states from ABC. Sum-of-products RTL without those states and an `&dch`/`&nf` ABC script bring it to 58, still above the 45 of the budget.

**Trim read 0 instead of 16 until the first clock.** Verilator starts from zero and sees no por_n edge when por_n is low from time zero. Trim bit 4 is stored inverted, so the reset state is all zeros.

**A late reference released the part with a shifted trim.** WAIT left for TRIM on a single trip check at hys = 1. With vref still near 0 V that check reads above, because node m rises to about 0.65 V against 0 V. The first SAR steps then read below with both comparator inputs at 0 V, and once the reference arrived the search went on from there and ended near code 7 instead of 15. That code is in range and CONFIRM passed, so the part released with its falling trip about 36 mV low until the next power-on reset. A trip check now counts only when the reference check just before it passed, before TRIM as well as before release. The testbench has a reference that arrives between a failed reference check and a trip check, and a controller that trims on that trip check ends at code 15 there instead of 21.

**The extra reference check broke the start-up row.** With frames of eight cycles, a reference frame before the trim makes the worst start-up 41 cycles, 16.4 ms at 2.5 kHz against 15 ms. That case has the supply become good just after a failed reference check, so an ignored trip frame, a reference frame and a trip check come before the six trim cycles and the two confirming frames. Before release the frames now drop their idle cycles, and a trip check and a reference check share one count of eight cycles. The same case then takes 28 cycles (11.2 ms at 2.5 kHz), and 24 cycles when only a trip check failed before the supply became good.

**Gated clocks came out as one gate for each flop.** Written as the inverse of cmp_clk, the decision clock let Yosys fold the inversion into the flops' clock polarity, and ABC then built a separate OR gate for each of the four flops. Without keep attributes ABC also rebuilt that clock from the code clock and clk, so clk reached it on two paths and could glitch. The clock is now written as clk OR NOT cmp_en, and cmp_en, trimming and both gated clocks are kept, so each clock is one cell with clk on one input.

**bot and top_a became one net.** Without the port buffers the two ports carry the same signal, Yosys gave them a single net, and the SPICE writer refused the netlist. Synthesis now runs `insbuf` after `opt_clean -purge`, which puts one sg13g2_buf_1 between the two ports. Without the purge, the register names behind trim[3:0] alias those ports and get buffers of their own.

**53 logic cells against 45.** The reference check before the trim needs four modes besides rst_n and bod, and the logic first came out at 66 to 72 cells. Sum-of-products from the reachable states with every unreachable one left as a don't care, all six encodings of the four modes, and several ABC scripts each gained one or two cells. Clocking the mode and flag registers only on comparator decisions and the code only in TRIM removed their hold terms and brought it to 53 logic cells and one port buffer. The search (about 14 cells) and the out-of-range check (about 5) are the largest parts left.

**The oscillator's slow clock edge drew crowbar current in five gates.** The clock reached the three count flip-flops and the two gated-clock NAND gates directly, and each input stage conducted from rail to rail through every edge. The synthesized controller alone (kit stdcell transistors at tt, 27 C and 1.2 V, por_n high, above low, an 8 kHz source clock, 1 ms) drew 12.30 nA with 12 ns edges and 10.53 nA with 1 ns edges, against 9.17 nA of leakage (scratch ngspice runs, 2026-12-23). One sg13g2_buf_1 now reads clk and clocks the rest, and the same run then draws 11.12 nA with 12 ns edges and 10.87 nA with 3 ns edges, its leakage 9.36 nA. The lighter clock node gives a 2.4 ns edge at tt and drops the oscillator from 3.13 to 2.35 nW on its own bench.

**The clock buffer saved a third of what the scratch runs promised.** The scratch runs above took the 9.5 ns edge of the osc bench, whose 13 stand-in pins (37 fF) were the clock load of the controller before its clocks were gated. In the power bench the clock carried only five pins, its edge was already faster, and the buffer took the controller from 14.13 to 13.65 nW and the oscillator from 2.51 to 2.33 nW, for 19.94 nW in all (`signoff sim` of the power bench at tt, commit ee43dea, 2026-12-23 12:41 to 13:28 UTC). What is left of the controller is 9.63 nA of leakage and 1.67 nA of switching. Counting alone costs about 170 fC a cycle (54 fC on the clock edge that moves nothing, 110 to 130 fC on the edge that moves the count), and the sampling cycles 0 to 4 add about 270 fC a frame for the outputs that drive the core.

**Yosys merged the clock buffer away.** Two inverters on kept wires in the RTL came out wrong both ways. Written as a NAND of the inverted clock and an enable, each gated clock became one NAND for each flip-flop again (23 nand2_1). Written as an OR of the buffered clock, Yosys removed the double inversion, put the count flip-flops back on clk and gave the kept wire a buffer of its own. The buffer is now a module of its own, which read_slang keeps (`--keep-hierarchy`) until insbuf has put a cell between its ports, and the design is flattened after that.

**A leakage-weighted library gave ABC no gain.** A copy of the typ Liberty with each cell's area replaced by its leakage mapped the controller to 54 logic cells and 5.25 nW of Liberty leakage, against 53 cells and 5.04 nW with the kit's areas and the same script. Of seven ABC scripts tried with either library, the best gave 4.93 nW with 55 cells, 0.11 nW less for two more cells, so the mapping stays as it was. Moving the five code registers to latches (0.11 nW less each) was weighed and not tried, because each latch would need an enable of its own to break the hold term of the search, and five enable gates leak about as much as the latches save.

**The routed controller misses the power row.** With the flow's routed netlist, which has the same 67 cells and 210.6 fF of extracted wiring, the power bench at tt read 13.88 nW for the controller and 20.21 nW in all, against 13.65 and 19.94 nW on the synthesised netlist (scratch `signoff sim`, 2026-12-24). The clock, count and gated-clock nets switch in every frame and carry about 6 to 10 fF each. A 65% core inside a narrow ring brought the wiring to 183.2 fF, but the controller only to 13.86 nW and the total to 20.18 nW. Most of the saving was on static port nets, while the switching nets changed little (the three count nets from 24.2 to 21.2 fF, the buffered clock from 6.1 to 5.6 fF). Not fixed. The power bench runs the routed netlist, and the miss is listed under `medsup:spec:power_typ`.

**The stock flow added cells and crashed on the gated clocks.** Left at its defaults, the flow put decap_4 and decap_8 into the rows, a buffer on every port, two buffers on por_n (12 reset pins against Liberty's fanout of 8), and 42 hold buffers for misses that appear only while the slow and fast libraries share one session, where the gated clocks' generated clocks mix both corners' latency. The clock-tree builder crashed on the gated clocks. The fix is in the flow settings: plain fill cells, no port buffering, por_n kept as it is because the power-on reset's output stage is sized for its 12 pins, the tree builder pointed at clk alone, and the generated clocks created only when one corner is loaded for timing. The routed block holds the 67 cells of the synthesised netlist (README, section "Controller layout").

**The first comparator model decided with no reference.** With both inputs at 0 V it compared their difference with its offset, so the reference check of the late-reference case read "above" and the controller would have trimmed before the reference arrived. The controller bench's late-reference case, which expects "below", brought it up. The StrongARM's input pair carries no current with both inputs near ground, so the model now reads "below" when both inputs are under 0.3 V, as the earlier RTL bench's charge model did.

## Simulation

**Slow edges into kit gates stop the transient.** Edges of 20 ns or slower into stdcell inputs, and the whole-circuit decks near the power-on reset's release, stopped with "timestep too small". `.option abstol=1e-15 chgtol=1e-18 trtol=1` lets the whole-circuit, offset and trip decks run through, at two to three times the CPU time.

**The Schmitt trigger's bare nodes stopped the whole-circuit decks.** Every "timestep too small" of the dip deck with looser tolerances (default abstol and chgtol, chgtol=1e-15 or 1e-16, trap, reltol=3e-3) fell on a regenerative edge of the oscillator's Schmitt trigger, with node x leaving a rail while a5 sat near 1.1 or 0.9 V. Its internal nodes carried only junction capacitance, well under a femtofarad, on picoampere currents. With the oscillator's estimated wire loads the same 1.5 ms of the dip deck at tt took 7,994 time points instead of 13,282 at the committed tolerances, and reltol=3e-3 ran through. ngspice's default abstol (1 pA, the size of the starved currents) still stops the deck, so the whole-circuit decks keep abstol=1e-15 and chgtol=1e-17.

**The power bench stopped at node vdd with looser tolerances.** The power bench (stdcell controller, about 3,500 equations, 5 ms of device evaluation per Newton iteration) took 20,073 time points and 731 s for its first 1.5 ms at abstol=1e-15, chgtol=1e-17 and trtol=1. reltol=1e-3, reltol=2e-4, trap, chgtol=1e-16 and chgtol=1e-15 all stopped between 37 us and 0.92 ms with "timestep too small, trouble with node vdd", with and without a 1 nF decoupling capacitor on the rail (scratch decks of 2026-12-22 and 23). Dropping trtol=1 alone gave 11,239 points on the same 1.5 ms and ran through, so the bench keeps abstol=1e-15 and chgtol=1e-17 at ngspice's default trtol. bypass=1 and maxord=4 changed nothing.

**The power bench spent ten Newton iterations on each time point.** With `rusage all` on the power bench at tt (scratch copies of the signoff deck, 2026-12-23), its first 1.5 ms took 21,281 time points, 6,226 of them rejected, and 188,460 iterations in 968 s, with 4.4 ms of device evaluation per iteration. The points gather at the oscillator's clock edges, 400 to 700 of them for each edge, where the controller's flip-flops switch. abstol=1e-14 cut the iterations to about five per point and the time for the first millisecond from about 10.6 to 4.4 minutes, with the same time points. Every looser setting tried on top of it stopped with "timestep too small" (chgtol=1e-16 at 0.98 ms, chgtol=1e-15 and abstol=1e-13 or 1e-12 during the supply ramp). The reported node is only the first one in the list that fails its voltage test, not the cause: with the bench supply wired straight to vdd the report moved to vref, and in the oscillator bench to the trim pins. The power bench now runs at abstol=1e-14.

**The oscillator's power moves with the tolerances.** On the oscillator bench at tt, three cycles after a 10 us ramp read 3.16 nW at abstol=1e-15 and chgtol=1e-17, 2.84 nW at abstol=1e-16, 2.76 nW at abstol=1e-14, 2.93 nW at chgtol=1e-18 and 3.15 nW at reltol=1e-5, with the frequency the same to 0.01 % (scratch runs, 2026-12-23). A charge integrator on the supply (a current-controlled source into 1 F) gave the same figures to 0.1 %, so the spread is in the simulated circuit and not in the averaging. It has no trend with tighter tolerances, so we read it as numerical noise of about 0.2 nA on the oscillator's power.

**Loose charge tolerance let steps jump the Schmitt edge.** At reltol=1e-3 and chgtol=1e-15 the oscillator bench took 1 us steps through the ring, then steps of 125 to 250 ns that moved node y of the output chain by 0.28 V each, and stopped at that edge. chgtol sets the truncation limit on nodes whose whole charge is near 1e-16 C, so anything above about 1e-17 stops limiting them. A maximum step of 30 ns did not help, which places the failure in the Newton iteration at the edge, not in the step size ahead of it.

**The same tolerances voided two offset runs.** With `abstol=1e-15 chgtol=1e-18 trtol=1` in the offset deck, 2 of 10 mismatch samples stopped at a decision edge in the full sign-off run. The offset deck runs with the project's default options again, where 10 of 10 samples finished in two runs. The trip deck keeps the tight tolerances, which it needs at the fast corner.

**A second power-up read 0.96 V instead of 0.90 V.** In `signoff sim signoff/medsup.toml por --corner tt` of 2026-12-22, the por deck first found the second release time with one measure and read VDD at it with another. Passed back through `$&`, the time kept 7 digits, 0.5 us at 0.108 s, which is 60 mV on a 10 us ramp; at tramp = 100m the same release read 0.84 V. The deck now reads VDD in the same measure that finds the crossing (`find v(vdd) when ...`). `tests/test_por_deck.py` runs the deck on a stand-in with a known threshold, and fails on the old pair of measures.

**At each clock edge the step follows the flip-flops' internal nodes.** We cut a scratch copy of the signoff deck at tt (commit dfd77b3, 2026-12-23) to its first 1.5 ms, saved every node and added `rusage all`. It took 20,045 time points, 5,900 of them rejected, and 94,844 Newton iterations in 424 s, 361 s of it in device evaluation. Each of the 19 clock edges in that window holds about 620 accepted points: 100 in the 5 us before the clk crossing, 390 within 10 ns of it, and 130 in the 20 us after it. Within the 10 ns the steps are 1 to 4 ps for about 0.4 ns and change smoothly from one point to the next, so the truncation error sets them and not failed Newton iterations. ngspice 45 names no limiting node unless it is built with STEPDEBUG, so we ranked the nodes by a third-difference estimate of that error on the saved waveforms. The flip-flops lead (clkpos, clkneg and the stack nodes net8 and net9 of the count flip-flops), then the inner node of the two clock gates and the clock buffer. These nodes carry only junction capacitance and switch in a few tens of picoseconds. Before and after the crossing the oscillator's starved output chain (y, z, w and their foot nodes) sets the step. The points inside the 10 ns fell to 310 per edge at reltol=2e-4 and 270 at 3e-4, close to the cube root of the tolerance that a second-order method gives.

**A wire load on the controller's nets neither helps nor fits the margin.** With 0.5 fF per pin on each of the controller's 70 nets (112 fF in all) the same 1.5 ms took 14,329 accepted points against 14,145, because the limiting nodes are inside the cells, where the kit's netlists have no wiring either. It added 0.149 nW to the controller and 0.16 nW in all between 0.4 and 1.5 ms, which is more than the 0.06 nW by which `power_typ` is met. The bench keeps the synthesized netlist as it is, and the routed netlist of the flow will have to settle this.

**Looser truncation stops at regenerative edges.** At abstol=1e-14, reltol=1e-3, trtol=14 and trtol=28 all stopped at tt between 73.1 and 73.6 us with "timestep too small" at node vdd. A 2 us step there runs into the power-on reset's release at 75.3 us, Newton fails, and every shorter step after it fails too, down to 2.5e-18 s. The OSDI devices have no predictor of their own, so we think each retry starts from the failed iterate. With a 0.5 us maximum step trtol=28 passed the release and stopped at 0.52 ms, 0.6 us ahead of a clock crossing while the oscillator's edge was under way. Trap stopped at 0.85 ms. At fast, reltol=3e-4 stopped at 105.9 us and reltol=2e-4 at 106.6 us, both after steps of about 1.6 us, ahead of the oscillator's first edge at 108.0 us. KLU in place of Sparse 1.3 was still running after 365 s on a window that Sparse finished in 286 s.

**The power bench runs at reltol=2e-4 with a 0.5 us maximum step.** The first 0.6 ms at fast then ran through (4,806 accepted points, 19,860 iterations). At tt reltol=2e-4 cut the first 1.5 ms to 16,250 time points and 64,263 iterations (286 s), and every block's power between 0.4 and 1.5 ms stayed within 0.002 nW of reltol=1e-4. In `signoff sim` of the power bench (commit dfd77b3 with this deck, 2026-12-23 from 19:14 UTC, the two corners side by side on the shared machine) tt took 34.5 minutes for 85,813 accepted points and fast 27.6 minutes, against 47 to 58 and 41 before. The figures hold. At tt the controller draws 13.651 nW, the core 3.3091, the oscillator 2.3295 and the power-on reset 0.6455, for 19.935 nW in all, and every block rounds to its figure of commit ee43dea. Fast reads 496.08 nW against 496.1. The bench is still about twice the 15-minute target at tt, and most of what is left sits in the flip-flops' internal nodes at each clock edge.

**The whole-circuit decks' time points are the oscillator's own.** `rusage all` on scratch copies of the dip deck (built by `signoff sim` on commit dfd77b3, 2026-12-23) gave these counts, each window ending after the release and a few frames:

| window | time points | rejected | Newton iterations | CPU |
|---|---|---|---|---|
| 4.5 ms at tt, release at 3.68 ms | 33,908 | 14,609 | 166,237 | 171 s |
| 6.5 ms at slow, release at 5.01 ms | 38,864 | 15,850 | 427,352 | 456 s |

Device evaluation took 88 % of the CPU time at tt, about 0.9 ms per iteration for 1,522 equations. A settled clock cycle at tt (130 us) took 944 points. Around each clock edge about 57 of them fall within 1 ns of the half-supply crossing, 75 from 1 to 10 ns, 150 from 10 ns to 10 us, and the remaining 100 or so are spread over the ring's own edges. The oscillator bench, run at the same tolerances and at trtol=1 with its one clock buffer as the only load, took 863 points per cycle, so the controller, the bridges and the core add less than a tenth. With itl4=40 the oscillator bench gave exactly the same counts, so every rejected point was a truncation rejection and no Newton iteration ran out. Only 0.3 % of the steps reached the 2 us maximum step. At slow each point took 11 Newton iterations against 3.4 at tt.

**The bridges' edges are not where the time goes.** With adc_bridge and d_cosim delays of 100 ps and dac_bridge edges of 1 ns instead of 1 ps and 100 ps, the same windows took 33,814 points and 169 s at tt and 38,653 points and 428 s at slow, with the release within 0.2 us of the committed deck. The run of picosecond steps after each clock edge only moved to the point where the slower ramp crossed the kit buffers' threshold, because it follows the buffers' own output edges and not the ramp. The bridges were left as they were.

**ngspice forces trtol=1 on these decks.** Any XSPICE device makes ngspice print "Reducing trtol to 1 for xspice 'A' devices", and `set xtrtol=7` restores the default. At xtrtol=7 the tt window took 16,012 points and 99 s, with the clock period 0.16 % longer (130.29 against 130.08 us) and the release 4.4 us later. The slow window stopped at 1.627 ms with a timestep too small after steps of about 1 us down the ring's falling edge, where node x left vss while a5 passed 0.8 V. That is the Schmitt edge above, so the decks stay at trtol=1.

**abstol=1e-14 halved the Newton iterations at slow.** The slow window then took 37,103 points, 195,293 iterations and 212 s, and the tt window 33,714 points, 154,387 iterations and 157 s, with the release within 0.4 us of the committed deck. The oscillator bench at tt lost under 1 % of its points. The whole-circuit decks now run at abstol=1e-14, and `signoff sim` of each deck at each corner (2026-12-23, on dfd77b3 with this change, other runs sharing the 8 cores) gave the figures of run G to the printed digit:

| deck | tt | slow | fast |
|---|---|---|---|
| function | 19.1 min | 20.0 min | 15.7 min |
| dip | 17.7 min | 18.9 min | 15.0 min |
| ramp, 10 us and 1 ms | 2.1, 2.0 min | 2.8, 2.5 min | 2.1, 2.1 min |

The time points are still those of the oscillator at trtol=1, about 950 a cycle, and at tt the iterations were already near three a point. The whole-circuit decks therefore stay near 20 minutes at tt and slow, twice their target, until the oscillator's output edges take fewer points.

**More Newton iterations did not let the power bench loosen its tolerances.** Scratch copies of the power deck (commit 3f2a5eb, 2026-12-24, first 1.5 ms, up to eight runs on the 8 cores) took 12,399 time points, 65,920 iterations and 330 s of CPU at tt with the committed tolerances. With itl4=100 in place of ngspice's 10 Newton iterations a time point, chgtol=1e-16 ran through at tt in 8,940 points and 255 s, and reltol=3e-4 on top of it in 8,102 points and 220 s, with every block's power between 0.4 and 1.5 ms within 0.005 nW of the committed deck. At fast both stopped at 66 us with a timestep too small. reltol=3e-4 at chgtol=1e-17 stopped at fast at 338 us and saved only 6 % at tt, and on top of chgtol=1e-16 trtol=14 and abstol=1e-13 stopped at tt at 0.37 and 1.27 ms. On the dip deck at slow itl4=100 gave exactly the committed counts, and with xtrtol=7 it still stopped at the Schmitt edge, at 0.84 ms. Once a step fails, every shorter retry fails too, down to 1e-18 s. We read ngspice's OSDI load as evaluating the devices at the last iterate, which after a failure is the failed one, so a retry does not start from the last accepted point. The power bench therefore keeps its tolerances, and `run_time` stays open.

**The model bench's power-on reset fit stalled at slow.** `signoff sim signoff/medsup.toml model --corner slow` ran its core fit in about 3 minutes and then spent the rest of the bench's 20 minutes in the power-on reset fit (`benches/model_por.sp`). A scratch copy of the deck at ss and 0 C reached the top of its 1 ms ramp (1.01 ms) in under a minute and then crawled, with steps that doubled from 0.3 ns to 0.1 us and were cut back again, while the monitor node cm sat near 2 mV. The por bench covers the same ramp in about ten seconds, and its circuit differs only in the 0 V ammeter (Vmeas) between the supply node and the block. Added to the fit deck, that ammeter took the same 1.03 ms from 53 s to 10 s of CPU (scratch runs, 2026-12-24). It changes nothing electrically, so we read the stall as a numerical one, from the ordering of the matrix around node vdd, and did not look further. With the ammeter, `signoff sim ... model --corner slow` finished in about five minutes with a model_trip of 4.9 mV.

**A review reported the slow trip 12 mV higher once the solver converged.** A bench of its own (the core's inputs from sources through kit buffers, no XSPICE devices, so ngspice's default trtol of 7) found the nominal slow trip at 1.0523 V with reltol 1e-4 and at 1.0645 V with reltol 1e-6 and trtol 1, which would miss `model_trip` at slow. The project's decks did not show it. Every deck with the bench controller runs at trtol 1, which ngspice sets for XSPICE devices, and at chgtol 1e-15. On 2026-12-25 the trip deck at slow with nominal devices gave a falling trip of 1.0513 V and a rising trip of 1.0749 V on code 16 at reltol 1e-4 and at 1e-6 alike. Scratch copies with six sg13g2_inv_1 and 8.4 fF on `above`, with a 7 kHz clock, or with frames of eight cycles and the header off in cycles 4 to 7 as in the product gave the same 1.0513 V. Code 17, on which the review's search ended, gave 1.0515 V. Rerun at reltol 1e-6, the 10 mismatch samples of the slow trip row ended on the same codes with the same trips as at 1e-4 (run W, doc/datasheet.md, section "Runs"). A copy of the review's bench without the bench controller stopped with "timestep too small" at comparator clock edges at tt and slow, with trtol 1 as well, so its 1.0645 V was not reproduced. What stands now is the converge bench (`benches/converge.py`): at every corner it reruns the trip, offset and model fitting decks at reltol 1e-6 on nominal devices, and `converged_level` and `converged_code` fail if a trip, offset or threshold moves by more than 1 mV or a trim search ends on another code. In run V nothing moved by more than 0.1 mV and no code moved, so the decks, the model's fits and the documented figures stay as they were.
