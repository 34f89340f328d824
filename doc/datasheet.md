# medsup datasheet

medsup is a power-on reset and brown-out supervisor for the 1.2 V core of a battery-powered microcontroller on IHP SG13G2. On a power-up it holds the core in reset until the supply has passed the rising trip of its still untrimmed comparator, which lay between 1.067 and 1.091 V on the mismatch samples of run U, and after the trim and a check of the trimmed rising trip near 1.075 V it releases the core. Once released it asserts reset and raises a brown-out flag when the supply falls below 1.05 V, and draws 20.15 nW on average at typical, just over its 20 nW target (see "Average power"). It trims its own comparator at every start-up, so it needs no factory trim of the trip, only the static oscillator setting of its process corner.

## How it works

Once a millisecond a switched-capacitor divider compares 4/7 of VDD with a 0.6 V reference on a StrongARM comparator. The divider has 24 unit capacitors of about 20 fF in its top group and 18 in its bottom group, all on one shared plate (node m). Between samples node m and every outer plate sit on vref. To sample, node m is let float and the top plates go to VDD and the bottom plates to ground, so node m moves by a share of VDD - 1.05 V and stays at vref exactly when VDD = 0.6 V × 42/24 = 1.05 V. The parasitic capacitance of node m scales the signal but does not move the trip. For the rising trip one more unit joins the bottom group, which puts the trip at 0.6 V × 43/24 = 1.075 V.

The comparator sits behind an hv PMOS header, which once the core is released is on only for the four clock cycles of a sample. Its output reaches the controller through an isolation gate that reads "below" while the header is off, so a comparator that cannot decide (supply too low, no reference) never releases the core. A 5-bit array of unit capacitors on the StrongARM's integration nodes trims its offset. The code is offset binary, with 16 as the untrimmed code.

The controller counts frames of eight cycles of the on-chip oscillator (about 7.7 kHz at typical, so a frame lasts about 1.04 ms). Between samples only the oscillator, the controller and the idle power-on reset draw current.

A start-up runs as follows:

1. The power-on reset holds the controller until VDD reaches about 0.9 V.
2. The controller waits until a trip check (rising trip, untrimmed) and a reference check both read "above". The reference check splits the top group in halves of 12, so it reads "above" only once vref has arrived.
3. With node m tied to vref, so that both comparator inputs sit on the reference at the operating point of the trip, a five-step successive approximation finds the trim code. A code that ends at 0 or 31 is out of range and keeps the core in reset.
4. One more reference check and trip check confirm the trip with the new code, and rst_n is released.

Once released, the part samples the falling trip in every frame. A sample that reads "below" asserts reset and raises bod in the same clock cycle. bod stays high until a confirmed rising trip releases reset again, and the trim code found at start-up is kept. A deeper fall, to the power-on reset's level, clears the controller, and the next power-up trims again.

![the drawn core](plots/core_layout.png)

The sampling core (divider, comparator with its trim array, 1 pF of vref decoupling, header and isolation) is drawn, with zero DRC errors and an LVS match, on 10,437 um2 (149.9 by 69.6 um) with 814 fF of extracted wiring. The power-on reset and the oscillator are schematics with wire loads estimated from a floorplan, and the controller is synthesized to sg13g2 stdcells and placed and routed by the kit's stock OpenROAD flow (67 cells, 183.2 fF of extracted wiring).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | monitored core rail, which also supplies medsup |
| vss | supply | 0 V | ground |
| vref | analog in | 0.6 V | reference, from a source of up to 100 kohm (see "Load on vref") |
| osc_coarse[1:0], osc_fine[2:0], osc_load[1:0] | static in | vdd or vss | oscillator setting, one per process corner (below) |
| rst_n | out | CMOS, vdd | active-low reset to the core, low from power-up until release |
| bod | out | CMOS, vdd | high from a detected brown-out until reset is released again |

rst_n and bod are register outputs of the controller and cannot glitch. Every whole-circuit bench loads each of them with four sg13g2_inv_1 inputs.

The oscillator pins are tied at the factory, one setting per process corner, chosen to bring the oscillator near 8 kHz at 27 C and 1.2 V:

| process | osc_coarse | osc_fine | osc_load |
|---|---|---|---|
| typical (tt) | 00 | 000 | 00 |
| slow (ss) | 01 | 000 | 00 |
| fast (ff) | 10 | 001 | 00 |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD, monitored | 1.08 | 1.2 | 1.32 | V |
| junction temperature | 0 | 27 | 70 | C |
| reference vref | | 0.6 | | V |
| reference source resistance | | | 100 | kohm |
| power-up ramp from 0 V, simulated on the whole supervisor at 10 us and 1 ms | 10 us | | 1 ms | |
| power-up ramp from 0 V, simulated on the power-on reset at 10 us, 1 ms and 100 ms | 10 us | | 100 ms | |
| load on rst_n and on bod, as simulated | | | 4 | stdcell inputs |

A power-up must pass the untrimmed rising trip, which the raw offset moves by about 1.8 times its value, before the first release. Release is owed once the supply is above 1.12 V. A supply that comes up to 1.08 V and stays there can hold the core in reset.

The figures below are taken at three corners, each with its own oscillator setting:

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | 0 C | worst case |
| fast | ff | 1.32 V | 70 C | best case |

Whole-circuit benches ramp to the higher of the corner supply and 1.2 V, because release is only owed above 1.12 V, and then settle at the corner supply. The reference in every bench is 0.6 V behind 100 kohm and follows min(VDD, 0.6 V) during ramps.

## Electrical characteristics

Minimum and maximum are taken over the three corners and, where a row has them, over its fixed-seed mismatch samples (10 at each corner, 5 at tt for the drift rows). The corner that sets each end is in parentheses. Typical is the tt figure, or for the trip and hysteresis rows the mean of the 10 tt samples. The drift rows, the noise row and the vref rows are at tt only, and for the charge per sample the three figures are the least, median and greatest of the whole frames in the record. "Extracted core" means the benches simulated the capacitance-only extraction of the drawn core together with the schematics of the other blocks, and "schematic" means every block was a schematic. The runs are listed under "Runs" at the end.

| parameter | min | typ | max | unit | specification | source | run |
|---|---|---|---|---|---|---|---|
| falling trip after the trim | 1.0445 (tt) | 1.0496 | 1.0548 (fast) | V | 1.025 to 1.075, stretch 1.040 to 1.060 | extracted core | L |
| rising trip after the trim | 1.0704 (tt) | 1.0751 | 1.0813 (slow) | V | 1.05 to 1.12 | extracted core | L |
| hysteresis, rising less falling trip of one sample | 23.4 (tt) | 25.5 | 28.1 (slow) | mV | | extracted core | L |
| rising trip before the trim (code 16) | 1.0669 (tt) | | 1.0905 (fast) | V | | extracted core | U |
| falling trip at 70 C, trimmed at 0 C | 1.0436 | | 1.0513 | V | 1.025 to 1.075 | extracted core | L |
| falling trip at 0 C, trimmed at 70 C | 1.0449 | | 1.0528 | V | 1.025 to 1.075 | extracted core | L |
| comparator offset after the trim | 0.05 | | 4.85 (tt, fast) | mV | 3 or less, missed | extracted core | L |
| comparator offset before the trim, signed | -6.35 | | 4.85 (tt, fast) | mV | reported | extracted core | L |
| offset after the trim, core alone, nominal devices | 1.55 | 1.55 | 1.55 | mV | 3 or less | extracted core | L |
| comparator input noise per decision, rms | | 165 | | uV | reported, an estimate | schematic, .noise | N |
| reset release after VDD crosses 1.12 V | 2.91 (tt) | | 4.99 (slow) | ms | 15 or less | extracted core | L |
| VDD from which reset is held | 0.30 | | 0.37 | V | 0.7 or less | extracted core | L |
| VDD at release | 1.200 (tt, slow) | | 1.319 (fast) | V | 1.05 or more | extracted core | L |
| power-on reset release | 0.858 (slow) | | 0.927 (tt) | V | 0.75 to 1.0 | schematic | L |
| power-on reset re-assertion on a fall | 0.320 (slow) | | 0.861 (fast) | V | 0.6 to 0.9, missed | schematic | L |
| power-on reset release on a fast second power-up | 0.853 (fast) | 0.906 | 0.906 (tt) | V | 0.75 to 1.0 | schematic | L |
| brown-out flag after VDD falls through 1.075 V | 0.20 (slow) | 0.65 | 1.80 | ms | 5 or less | extracted core | L, max the bound |
| reset after VDD falls through 1.075 V | 0.20 (slow) | 0.65 | 1.80 | ms | 5 or less | extracted core | L, max the bound |
| reset after a fast drop to 0.88 V | 0.09 (tt) | 0.09 | 1.80 | ms | 5 or less | extracted core | L, max the bound |
| oscillator start-up | 0.31 (fast) | | 1.44 (slow) | ms | 3.5 or less | schematic | L |
| oscillator frequency | 6.61 (fast) | 7.72 | 7.72 (tt) | kHz | 2.5 to 32 | schematic | L |
| oscillator frequency at VDD = 0.65 V | 6.1 (slow) | 14.3 | 17.2 (fast) | kHz | 2.5 or more | schematic | L |
| clock edge at the controller | 2.4 (tt) | 2.4 | 6.2 (slow) | ns | 20 or less | schematic | L |
| average power at tt, 1.2 V, 27 C | | 20.15 | | nW | 20 or less, missed | extracted core, routed controller | L |
| average power at fast, 1.32 V, 70 C | | | 477.3 | nW | stretch 150 or less, missed | extracted core, routed controller | L |
| vref disturbance behind 100 kohm while running, less 0.6 V | -9.0 | | +30.9 | mV | | extracted core | L |
| net charge per sample into vref's source at 1.2 V | 72.1 | 72.2 | 72.2 | fC | | extracted core | L |

The three latency rows are single runs, and the latency depends on where the fall lands in the frame, so their maximum is the bound of one frame plus the three cycles up to the decision: eleven clock cycles, 1.80 ms at 6.1 kHz, the lowest clock that the oscillator runs measured (slow corner at 0.65 V). The runs of run L gave 0.20 to 0.65 ms for the dip and 0.09 to 0.85 ms for the fast drop.

The whole circuit (power-up, release, settling at the corner supply, a dip to 0.95 V flagged and recovered, power-down and a second power-up with its reference 5 ms late) ran with no broken invariant at every corner in run L.

The trip, offset and trim figures rest on comparator decisions close to the trip. Rerun with the solver's reltol at 1e-6 instead of 1e-4, the trip, offset and model fitting decks on nominal devices moved no trip, offset or threshold by more than 0.1 mV and no trim code at any corner (run V), and the 10 mismatch samples of the trip rows at slow ended on the same codes with the same falling and rising trips (run W).

## Average power

Average power at tt, 1.2 V and 27 C is 20.15 nW over four sample periods after release (run L), with the routed controller simulated as its stdcell transistors, its extracted wiring (183.2 fF) as capacitors on its nets, and its clock from the transistor oscillator. It is the sum of the parts below, each against the line of the power budget that the design was planned to.

| part | tt (nW) | budget (nW) | note |
|---|---|---|---|
| controller, stdcell leakage | 11.52 | 11.5 | 9.6 nA at 1.2 V |
| controller, clock and data switching | 2.28 | 2.5 | the controller's 13.80 nW less its leakage |
| oscillator, with its regenerative output stage | 2.34 | 1.5 | over its line, listed as osc_power_budget |
| power-on reset, idle | 0.64 | 0.7 | |
| sampling core, energy per sample times sample rate | 3.01 | 1.5 | 3.11 pJ per sample, over its line, listed as core_sample_budget |
| sampling core, leakage between samples | 0.36 | 0.5 | |
| total | 20.15 | 18.2 | against 20 |

The block figures come from the power bench of run L. The controller's leakage is its 9.6 nA of stdcell leakage times 1.2 V (power bench of commit ee43dea, 2026-12-23, whose controller cells run L keeps), and its switching is what is left of its 13.80 nW. The power bench measures the core as one block (3.36 nW), so its leakage between samples comes from a separate deck (run S9, `make core-idle`), which holds the core at tt with the controller's outputs as they stand between samples: header off, node m reset, plates on vref. The core then draws 0.296 nA, or 0.36 nW. The rest of the core's power, 3.01 nW, is its energy per sample times the sample rate, which at the tt frame rate (7.72 kHz / 8 = 0.965 kHz) is 3.11 pJ per sample, twice its budget line of 1.5 pJ. The oscillator and the sample energy are over their lines by 0.84 and 1.51 nW, so the parts take more than the 1.8 nW that the budget kept in hand, and the 20 nW row is missed by 0.15 nW and stands in the open rows below. Most of what the routed controller adds over the synthesised one (19.94 nW in run H) is the wiring of the clock, count and gated-clock nets, about 0.2 nW of switching. At fast (1.32 V, 70 C) the part draws 477.3 nW, most of it the controller's stdcell leakage, so the 150 nW stretch row is missed.

## Power-up, release and brown-out

On a power-up the power-on reset releases the controller between 0.858 and 0.927 V, the oscillator starts within 1.44 ms, and the controller then needs a trip check, a reference check, the six cycles of the trim search and two confirming frames. Reset is released 2.91 to 4.99 ms after VDD crosses 1.12 V (run L, 10 us and 1 ms ramps at the three corners), and never below 1.05 V, because the release needs a confirmed rising trip. The record below is the 1 ms ramp at tt of run L, in which VDD crosses 1.12 V at 0.93 ms and reset is released 2.91 ms later, with VDD at its final 1.2 V. The deck stops at the release.

![power-up at tt](plots/power_up.png)

After release the sampler compares once a frame, so a dip is caught for certain only if VDD stays below the trip for a whole frame of eight clock cycles, 1.21 ms at the fast corner's 6.61 kHz and up to 1.31 ms at the 6.1 kHz of the slow corner's oscillator at 0.65 V. The latency is then at most one frame plus the three cycles up to the decision (1.4 ms at 8 kHz, 1.80 ms at 6.1 kHz). A shorter dip that stays above the power-on reset's fall level can pass unflagged: a dip from 1.2 to 0.95 V and straight back at 1 V/ms is below 1.05 V for only 0.2 ms and is missed by most frames. The benches' dip holds 0.95 V for 6 ms. In run L the dip from 1.2 to 0.95 V at 1 V/ms raised bod and asserted reset within 0.20 to 0.65 ms of VDD crossing 1.075 V. A fast drop to 0.88 V, above the level at which the power-on reset re-asserts on a slow fall, is caught by the sampler alone within 0.09 to 0.85 ms. The dip deck at tt of run L, below, shows both. bod rises and rst_n falls together 0.65 ms after VDD crosses 1.075 V on the dip, bod stays high through the dip and falls when reset is released after the recovery, and the fast drop at 21 ms resets the core after 0.09 ms.

![brown-out at tt](plots/brown_out.png)

The power-on reset re-asserts between 0.6 and 0.9 V on every fall at tt and on 100 ms falls at every corner. On the 10 us falls at slow and fast and the 1 ms fall at slow it re-asserts as low as 0.320 V, because only its relative dip sensor sees such a fall (see "Departures and open rows"). A fast dip to 0.4 V is caught at every corner.

## Trim

The trim search runs at start-up at the supply of the moment (the benches trim at the higher of the corner supply and 1.2 V). Its five steps fall on consecutive clock cycles, starting from code 16. Each step keeps the bit under test when the comparator reads "above" and sets the next one. The reference side of the trim array is tied to code 20, which puts the search of a nominal part on code 16 at every corner, with 1.55 mV left after the trim (core alone, run L).

Mismatch moves the end of the search, and a search that ends on code 0 or 31 keeps the core in reset, so the range has to reach every die's offset. On 200 mismatch samples at tt and 200 at fast the search ended on codes 3 to 24, 131 and 140 of them on 16 or 17 (run T). Over the ten samples of each corner of run L it ended on codes 9 to 17 at tt and fast and 9 to 19 at slow. The range is about 42 mV at tt, and it is narrowest at its top, because codes 24 to 31 add only about 4 mV (the scratch sweep of doc/failures.md, section "Comparator and core", with nominal devices and the reference side still at code 16). A die whose offset lies beyond the range stays in reset instead of releasing on a bad trim.

On the drawn core the steps of the trim are not equal. Neighbouring bits' bottom-plate nets couple, so a step reaches 3 to 6 mV at some codes and is close to zero at others (a scratch sweep at tt, doc/failures.md, section "Comparator and core"), and since the search ends on the code below the crossing a sample can keep a whole step as its residual. This is why the offset after the trim misses its 3 mV row. The trip rows still hold, because an offset reaches the trip multiplied by about 1.8, so the 4.85 mV at tt and fast becomes about 9 mV of the 25 mV allowed.

The plot shows the search of tt sample 1 of run L, which ended on code 17 (run S8). The step to 20 just before the search comes from the two cycles in which the code register is free, before it loads 16.

![trim search at tt](plots/trim_search.png)

The trim is found once, at the temperature of the start-up. In weak inversion the trim's effect scales with temperature, so a part trimmed at one end of the range and operated at the other keeps part of its raw offset. On the 5 samples at tt of the drift bench, the falling trip after a trim at 0 C measured at 70 C was 1.0436 to 1.0513 V, and after a trim at 70 C measured at 0 C 1.0449 to 1.0528 V (run L). Four samples found the same code at both temperatures, and with that code the two falling trips differed by up to 3.4 mV (sample 4, code 15, 1.0494 V at 70 C against 1.0528 V at 0 C). Sample 5 took code 16 at 0 C and 17 at 70 C, and at 70 C its trip with the cold trim lay 4.1 mV below its trip with the hot one.

Over the whole range the real-number model gives the same picture. With the tt parameters and temperature terms fitted at 0, 27 and 70 C, a trim at any temperature from 0 to 30 C takes code 16 and the falling trip then moves by -3.0 mV from 0 to 70 C, and a trim from 40 to 70 C takes code 17 and moves by -2.0 mV (`make model-drift`, doc/model_records.md, 2026-12-24). These figures come from the model, not from transistors. The model's trip stays within 0.8 mV (tt), 1.3 mV (slow) and 1.7 mV (fast) of the extracted core's (run L).

The trip across the mismatch samples at each corner (run L, with the limits of the falling and rising trips dotted):

![trip at each corner](plots/trip_corners.png)

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise is an estimate from a .noise analysis, not a measurement of decisions. The deck (benches/noise.sp, `make noise`) first runs a transient of the whole comparator at tt with both inputs on 0.6 V, to find how long the StrongARM integrates before its cross-coupled pair takes over. That is 0.94 ns, from the tail switch turning on to the first 50 mV fall of a latch output. The transient drives the comparator as the core does: the supply behind 1 ohm, vref behind 100 kohm with the core's decoupling capacitor, and the header, trim and clock inputs behind 1 kohm. It then biases the comparator's own input pair and tail switch as in that phase, with the tail on, the inputs at 0.6 V and the drains held by noiseless loads at the middle of that fall, and runs .noise from 1 Hz to 100 GHz.

A decision integrates its input over the window T, so it weights the input-referred noise density with (sin(pi f T) / (pi f T))^2, whose noise bandwidth is 1/(2T), here 531 MHz. The white density there is 6.57 nV/sqrt(Hz), which alone would give about 151 uV, and the flicker corner lies at a few megahertz. Integrated from 1 Hz with that weight, the noise is 165 uV rms at the comparator input (run N). Flicker noise below 1 Hz is left out, because over seconds and longer it acts as a slow drift of the offset, which the trim taken at start-up does not follow either.

At VDD this is about 1.8 times larger. Together with the kT/C noise of the 0.9 pF on node m (sqrt(kT/C) = 68 uV at 27 C), three sigma at VDD comes to 3 × 1.8 × sqrt(165^2 + 68^2) uV = 0.96 mV, against the 2.5 mV line of the trip error budget. The estimate leaves out the regeneration phase, whose noise reaches the input divided by the gain of the integration, and the noise of the divider's switches beyond kT/C.

## Load on vref

The reference carries the divider's charge. In cycle 3 of every frame, after the decision, node m is reset to vref while the plates are still at the rails, and in cycle 4 the plates return to vref. At VDD = 1.2 V node m has moved by about 80 mV before its reset, and that charge flows into the reference. In cycle 4 the top group returns about 290 fC to vref while the bottom group and node m take about 220 and 70 fC from it, which cancels up to the switching skew. For a unit capacitor C the net charge per sample is therefore 24 C (VDD - 0.6 V) - 18 C × 0.6 V into the reference, which with 20 fF units is 72 fC at 1.2 V, 14 fC at 1.08 V, 130 fC at 1.32 V and zero at the falling trip.

The function record at tt of run L shows what a 100 kohm source sees. The figures for the running part are taken over the 8 whole frames while it runs released at 1.2 V, and those for the start-up from 0.5 ms after VDD passes 1.1 V to the first release, which covers the trim and the confirming frames.

| figure | value |
|---|---|
| net charge per sample into the source, median of 8 frames | 72.2 fC (72.1 to 72.2) |
| average current into the source at the frame period of 1.046 ms | 69 pA |
| highest vref while running, less 0.6 V | +30.9 mV |
| lowest vref while running, less 0.6 V | -9.0 mV |
| highest and lowest vref during start-up, less 0.6 V | +72.3 and -33.8 mV |

The charge is the integral of (v(vref) - 0.6 V) / 100 kohm over each frame's disturbance, from 1 us before its first departure of more than 1 mV to 20 us after its last, and it agrees with the plate arithmetic above. The average current is that charge divided by the median frame period of the record. Each spike decays through the 100 kohm source long before the next decision (see the plot). While running, the largest spike (+30.9 mV) is node m's reset, and the header turning on at the start of the frame and the plates' return give smaller ones. A reference shared with other circuits sees these spikes once a frame, so it must tolerate them, be buffered, or feed medsup through its own resistor.

![vref during one frame](plots/vref_sample.png)

## Departures and open rows

These are listed in signoff/pending with their figures and the attempts made, and doc/failures.md keeps each design failure.

| item | state | reason |
|---|---|---|
| power-on reset structure (`por_structure`) | departure | The specification asks for a diode-connected hv NMOS against a long-channel subthreshold hv PMOS load and a Schmitt trigger. Three attempts missed the 0.75 to 1.0 V release window at some corner or ramp, or drew more than the power budget, so the detector is a divider of five hv diodes with an lv/hv threshold-difference comparator. |
| power-on reset on short falls (`por_fall`) | missed | On 10 us falls at slow and fast, and a 1 ms fall at slow, reset re-asserts at 0.320 to 0.505 V instead of 0.6 V or more. Only the relative dip sensor sees a fall that fast, and an absolute sensor fast enough needs nanoamperes. The sampler still asserts reset on any fall through the trip, within the latency above, while it has a clock. |
| power-on reset at ff and 0 to 27 C (`crossing_por_fall_ff`) | missed, outside the locked corners | On a 100 ms fall reset re-asserts at 0.905 to 0.947 V, above 0.9 V, because the gate leakage of the comparator's lv device pulls the divider taps low. It asserts once and does not chatter. |
| comparator offset after the trim (`offset_cal`) | missed | Up to 4.85 mV (tt), 3.35 mV (slow) and 4.85 mV (fast) against 3 mV, from about 1.3 mV of decision memory and trim steps of 3 to 6 mV where neighbouring bits couple. The trip rows hold. |
| average power at fast (`power_fast_stretch`) | stretch, missed | 477.3 nW against 150 nW, most of it the stdcell controller's leakage. |
| oscillator power (`osc_power_budget`) | over its budget line | 2.34 nW against 1.5 nW. With the routed controller the total misses 20 nW by 0.15 nW. |
| energy per sample (`core_sample_budget`) | over its budget line | 3.11 pJ against 1.5 pJ, 3.01 nW of the core's 3.36 nW at tt. With the routed controller the total misses 20 nW by 0.15 nW. |
| controller size (`ctrl_cell_budget`) | over its budget line | 53 logic cells, a port buffer and a clock buffer against 45 cells, with 13.65 nW against 14.0 nW for leakage and switching. |
| average power (`power_typ`) | missed by 0.15 nW | 20.15 nW at tt on the routed controller (run L), 19.94 nW on the synthesized one with the trim's reference side at code 16 (run H). The routed wiring adds about 0.2 nW of switching. |
| sign-off run time (`run_time`) | over target | The power bench and the whole-circuit benches are over their per-run targets. This affects verification only. |

## Runs

Run L is the clean-clone CI of commit 5a36ace with an empty HOME, started on 2026-12-24 at 17:51 UTC on 8 cores (`signoff run signoff/medsup.toml` and `signoff run signoff/core.toml`), whose figures the README's results table gives. The plots come from its run folders: the trip rows of each corner, the ramp of 1 ms, the dip and the function deck at tt. The other runs below were made on 2026-12-24, and runs V and W on 2026-12-25, on the same circuit.

| run | command | commit | started (UTC) | CPU minutes |
|---|---|---|---|---|
| N | `make noise`, with the deck's sources behind their impedances | 5a36ace | 19:23 | 0.5 |
| S8 | `make trim-record SHEET_TRIM=BUILD/spec/trip/tt_sample_1`, the trim phase of run L's tt sample 1 rerun with its trim lines written (BUILD is the clean clone's build/signoff/medsup) | 5a36ace | 19:03 | 0.5 |
| S9 | `make core-idle` | 5a36ace | 19:22 | 0.02 |
| T | `TRIM_SCAN=1-200 TRIM_JOBS=3 signoff sim signoff/medsup.toml trimcase --corner tt,fast -j 2 --out /tmp/scan_new`, the search alone on seeds 1 to 200 (as `make trim-scan` with three runs at a time for each corner), on the working tree of 5a36ace before its commit | the circuit of 5a36ace | 17:13 | about 280, 400 runs of about 40 s |
| U | `signoff sim signoff/medsup.toml trip --corner tt --samples 10 -j 2 --at forced_code=16 --out /tmp/untrim_tt`, and the same at slow and fast with `-j 3`: the trip deck with the trim held at code 16 | 5a36ace | 17:22, 17:33 | about 55 for 30 runs |
| V | `signoff sim signoff/medsup.toml converge --corner tt`, and the same at slow and fast, the three side by side: the trip, offset and model fitting decks on nominal devices at reltol 1e-4 and at 1e-6 | the circuit of 89be670, on its working tree with the bench added | 00:51 | about 66, 21 to 23 for each corner |
| W | `signoff sim signoff/medsup.toml trip --corner slow --samples 10 -j 1`, and beside it the same with `-j 4` on a scratch copy of the trip deck with `.option reltol=1e-6` after its own option line | the circuit of 89be670 | 00:51 | about 21 and 64 |
| H | the clean-clone CI of commit d3a0544, 2026-12-23 22:00, with the trim's reference side at code 16 | d3a0544 | | |

The plots come from run L's folders with `make plot-env` once and then `make datasheet-plots` with SHEET_TRIP set to three folders that each hold one corner's lines of run L's spec/values.csv, SHEET_RAMP, SHEET_DIP and SHEET_FUNCTION to folders that link its tt_tramp_1m, dip tt and function tt runs, and SHEET_TRIM to its trip tt_sample_1 folder after run S8. `make datasheet-runs` repeats the trip, function, dip and ramp runs with `signoff sim` into build/sheet. The function and dip decks took more than the 20 minutes allowed for one simulation in run L, which `run_time` in signoff/pending records.
