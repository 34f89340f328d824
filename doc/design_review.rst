Design review findings
======================

The plan was reviewed before any circuit was drawn. Each finding below is a
failing case worked through the plan at its worst corner. The table keeps the
case, how bad it is, what changed, and the bench or run that covers it now.
Where the covering part is not built yet, the last column says so, and the
matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow the supply (1.08 V) sits 5 mV above the rising trip, so a ramp
       that stops there never crosses 1.12 V and an untrimmed comparator can
       wait forever.
     - high
     - Whole-circuit decks ramp to the higher of the corner supply and 1.2 V.
       The function deck then settles at the corner supply and no reset may
       follow.
     - ``ramp_release`` and ``function`` at slow
   * - R2
     - Microsecond ring edges into plain gates or twelve clock pins cost
       10 nW to 1 uW of crowbar current.
     - high
     - The oscillator ends in a starved regenerative stage with an edge of
       20 ns or less at the clock pins. The controller reads clk through one
       buffer, so only that buffer sees the oscillator's edge. The power bench
       clocks the stdcell controller from the transistor oscillator.
     - ``osc_slew`` and ``power_typ``
   * - R3
     - A power-on reset that re-asserts near 0.96 V clears the controller
       inside a 0.95 V dip, so bod is never raised. A V-shaped dip is also
       too short for a 1 ms sampler.
     - medium
     - por_n re-asserts between 0.9 and 0.6 V, and the dip deck holds
       0.95 V for 6 ms.
     - ``por_fall`` and ``dip_flag``
   * - R4
     - Kickback onto the small vref net moves it by 15 to 45 mV during a
       decision, and the trim never sees it because both inputs sit on
       node m then.
     - high
     - The core carries a cap_cmim on vref equal to the 43 units on node m.
       The offset bench drives the comparator through those real loads.
     - ``trip_fall`` and ``offset_cal``
   * - R5
     - A 25 fF fast-ramp capacitor lifts the reset release by about 160 mV
       on a 10 us ramp.
     - medium
     - A small capacitor through an hv diode, with at most 50 mV of release
       shift between 10 us and 100 ms ramps.
     - ``por_release`` at 10 us, 1 ms and 100 ms
   * - R6
     - The same capacitor drags the detection node low on a fast fall to
       0.4 V, so the core would run at 0.4 V without reset.
     - high
     - The diode lets the capacitor raise the node only.
     - ``por_dip_caught``
   * - R7
     - With the frame count as SAR step counter, the trim ran with the header
       off, every step read below, and the trip moved near 0.98 V.
     - high
     - TRIM is its own mode with the header on and the comparator clocked
       every cycle. A code that ends at 0 or 31 keeps reset asserted. The
       offset and trip benches take the code from the controller's own search
       on the same netlist and mismatch sample.
     - ``offset_cal``, ``trip_fall`` and ``function``
   * - R8
     - A late reference makes every frame read above, and CONFIRM releases
       near 0.95 V.
     - medium
     - A reference-check frame, with the top group split in halves of 12,
       must read above before every release.
     - the second power-up of the ``function`` deck, with its reference
       5 ms late
   * - R9
     - A trim taken at one temperature leaves about 9 mV of trip error at the
       other end of the range.
     - medium
     - The datasheet reports the drift from the model, trimmed at 0 C and
       tripped at 70 C and the reverse. A background trim is the first mode
       beyond the specification.
     - ``drift_trim_cold`` and ``drift_trim_hot`` on transistors, and the
       model's drift record (``make model-drift``, doc/model_records.md):
       -5.4 mV from 0 to 70 C with a trim at 0 C, -4.5 mV with a trim at
       70 C, at tt
   * - R10
     - Flip-flop clock energy alone is twice the switching budget.
     - high
     - Switching is budgeted at 2.5 nW with a sharp clock, for a total of
       18.2 nW.
     - ``power_typ`` and its breakdown in the datasheet: the controller's
       switching is 2.13 nW on the synthesised netlist (run H) and 2.28 nW
       with the routed wiring (run L), under the 2.5 nW line
   * - R11
     - The stock flow's decap and port buffers add 14 to 55 nW that no bench
       sees.
     - high
     - The flow fills with plain fill cells and adds no port buffers, and the
       power bench runs the routed netlist once the flow exists.
     - the flow bench (``flow_route``, ``flow_slack_slow``,
       ``flow_slack_fast``; ``signoff sim`` of the flow bench on commit
       f99aabf, 2026-12-24), whose routed block holds the 67 synthesised
       cells and plain fill only; ``power_typ`` on the routed netlist, which
       the power bench now includes (20.18 nW in a scratch run, missed by
       0.18 nW and listed)
   * - R12
     - At fast the trim runs at 1.32 V and the trip at 1.05 V, 270 mV apart,
       where the budget assumed 50 mV.
     - medium
     - The budget line covers trims from 1.2 to 1.32 V, and the trip bench
       trims at the higher of the corner supply and 1.2 V.
     - ``trip_fall`` at fast, on 10 mismatch samples

Second review
-------------

A second reading of the plan, with no simulation behind it, found five more
cases. S1 and S2 held when worked through the first-cut design and were fixed.
S3 did not hold when simulated, and stays as a row. S4 was a row that could not
fail, and now has a binding row of its own. S5 now has two binding rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VDD at 1.2 V and vref still near 0 V, a WAIT frame reads above
       and TRIM starts. The first SAR steps read below with both inputs at
       0 V, the reference then arrives, and the code ends near 7 instead of
       15. It passes the range check and CONFIRM, so the falling trip sits
       about 36 mV low until the next power-on reset.
     - high
     - WAIT enters TRIM only after a reference-check frame has also read
       above. WAIT and CONFIRM skip their idle cycles, so start-up still fits
       15 ms at 2.5 kHz.
     - the late-reference case of the controller's RTL testbench, and the
       second power-up of the ``function`` deck
   * - S2
     - The power-on reset may re-assert as low as 0.6 V, but the oscillator
       was only owed a clock down to 0.95 V. A fast drop to 0.75 V held
       there leaves reset to a clocked sample that may never come.
     - high
     - The oscillator's bias is referred to vdd and its ring current changes
       little with supply, so it clocks faster at low supply. The oscillator
       bench drops to 0.65 V, below every corner's power-on reset fall, and
       the dip deck adds a fast drop to 0.82 V, above it.
     - ``osc_freq_low`` and ``dip_low_reset``
   * - S3
     - The power-on reset's lift capacitor and its hv diode share a node that
       only the clamp discharges. A fast fall drives it below ground, and a
       fast second power-up might then find the detection node unlifted and
       por_n following VDD up.
     - high
     - None was needed. Scratch decks of the power-on reset alone, run on
       2026-12-22 and not kept (10 us and 1 ms falls, 50 us to 5 ms off,
       10 us rise, tt and fast, no mismatch), showed the node
       driven to about -0.27 V and recovering through the clamp over
       milliseconds, but the release comparator, not the lift, sets the
       release: the second power-up released at 0.90 to 0.91 V at tt and 0.85 to
       0.86 V at fast. The por deck now ends with a 10 us fall from the
       released state, 1 ms off and a 10 us power-up, and its row reads
       0.842 V (slow) to 0.896 V (tt) in the clean-clone sign-off of
       2026-12-22 (run C).
     - ``por_repeat``
   * - S4
     - A whole-circuit release takes milliseconds, so the ramps have reached
       their final supply first and ``ramp_no_early_release`` reads the final
       supply whatever the rising trip is. A rising trip equal to the falling
       one would release the core at 1.04 V and fail no row.
     - medium
     - Binding project rows hold the rising trip, measured by the trip
       bench after the controller's own trim, to 1.05 to 1.12 V on the 10
       mismatch samples at every corner.
     - ``trip_rise``
   * - S5
     - The trim is found once, at start-up. In weak inversion the trim's
       effect scales with temperature, so a part trimmed at 0 C and warmed to
       70 C gets part of its raw offset back, which the 25 mV trip budget
       leaves out.
     - medium
     - A command bench trims in one ngspice run and measures the falling trip
       in a second run at the other end of the range, on the same mismatch
       sample (the runs must agree on the input pair's threshold shifts).
       The drift has a line of its own in the README's trip budget.
     - ``drift_trim_cold`` and ``drift_trim_hot``, 5 samples at tt

Review of the first circuit
---------------------------

The first circuit was read as netlists, decks and waveforms, and signed off
once more from a clean clone. These are its findings, in our words. C1 to C4
came with new locked rows, C5 to C9 are repairs, and C10 and C11 are answered
by ``doc/datasheet.md``. Every row named in the last column ran in run L,
the clean-clone CI of 2026-12-24 whose figures the README's results table
gives, except the crossings, which run outside CI and are recorded in
``doc/crossings.md``. The datasheet names its own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The sign-off took 80 to 90 minutes with mismatch at tt alone, and a
       whole-circuit deck spent 191,000 time points on 27 ms. With mismatch
       at every corner on the extracted core, CI would pass the 120 minutes
       after which nothing lands.
     - high
     - Time points were measured before cutting (``rusage all``). The
       oscillator's Schmitt trigger, whose internal nodes had no wire
       capacitance, set the stops and many of the points; it got its
       estimated wire loads. The comparator's rail gets a pull-down while
       the header is off, which let the trip deck drop its tight
       tolerances, and both bisections stop at 0.1 mV. The power bench spent
       ten Newton iterations on each time point, and abstol=1e-14 halved them.
       Run E took 51.8 minutes on 8 cores and run H 56.9, after the power
       bench moved to reltol=2e-4 with a 0.5 us maximum step and the
       whole-circuit decks to abstol=1e-14. The whole-circuit decks and the
       power bench are still over their per-run targets, and the power bench
       over the 20-minute limit.
     - the README's run-time table; ``run_time`` in ``signoff/pending``
   * - C2
     - ``trip_fall`` and ``offset_cal`` drew their mismatch samples at tt
       only.
     - high
     - The locked rows and ``trip_rise`` run 10 samples at each corner. The
       nominal-device ``_corners`` rows went, because the samples cover
       them.
     - ``trip_fall``, ``trip_fall_stretch``, ``trip_rise``, ``offset_cal``
   * - C3
     - A goal on ``offset.raw_mv`` could never be read, and a ``tool:`` row
       blamed the sign-off for it.
     - low
     - The raw offset is the locked stretch row ``offset_raw``. The goal,
       the project's own row and the ``tool:`` row went.
     - ``offset_raw``
   * - C4
     - The oscillator's bias starts on its own, and no row showed it.
     - medium
     - The osc deck measures the first clock edge after a 10 us and a 1 ms
       ramp, once VDD is above 0.75 V.
     - ``osc_start``
   * - C5
     - The power-on reset is a divider of hv diodes with an lv/hv threshold
       comparator, not the specified diode-connected hv NMOS against a
       long-channel hv PMOS load and a Schmitt trigger.
     - medium
     - Three attempts at the specified detector, with their figures at the
       three corners in ``doc/failures.md``, missed the release window or
       the power budget, so the first circuit's detector stays and the
       departure is stated in the README.
     - ``por_structure`` in ``signoff/pending``
   * - C6
     - Schematics carried junction areas but no wire loads.
     - medium
     - The oscillator and the power-on reset carry wire capacitance estimated
       from a floorplan, with the length beside each. The core is drawn and
       simulated as its extraction.
     - every bench that holds the oscillator or the power-on reset
   * - C7
     - The trim capacitors were strips of one width, so the step from code
       15 to 16 lost twice a unit's perimeter capacitance.
     - medium
     - Every weight is built from 1.2 um unit capacitors, in the schematic
       and the layout.
     - ``offset_cal`` on the extracted core
   * - C8
     - ``por_fall`` read a 100 ms fall only, and scratch runs re-asserted at
       0.55 V on a 1 ms fall and 0.48 V on a 10 us fall.
     - medium
     - The por deck takes the fall time as a parameter. The monitor's pull-up
       doubled, which brought the 1 ms fall at tt from 0.55 to 0.64 V. The
       10 us falls at slow and fast and the 1 ms fall at slow still miss,
       because only the relative dip sensor sees them, and they are listed.
       The stronger monitor trips above the release comparator at ff from 0
       to 27 C, and there the block chattered on a 100 ms fall. After a
       first release the next release now waits for the monitor as well
       (a latch and a NOR), which asserts once, at 0.947 V at ff and 0 C
       and 0.905 V at ff_wcs, still over 0.9 V and listed.
     - ``por_fall`` on 10 us, 1 ms and 100 ms falls; the por crossings in
       ``doc/crossings.md``; ``crossing_por_fall_ff`` in ``signoff/pending``
   * - C9
     - The trip and offset bisections had no known-answer test.
     - low
     - Both decks run on stand-ins with known thresholds, tight enough to
       catch half a step, a swapped decision or a code that is not carried
       over.
     - ``tests/test_trip_deck.py`` and ``tests/test_offset_deck.py``
   * - C10
     - Power has 5.5 % margin before routing: 18.9 of 20 nW at tt, 14.4 nW
       of it the controller, and the routed netlist adds wire capacitance
       that no bench sees yet.
     - medium
     - The datasheet gives each part of the average power against its
       budget line (controller leakage and switching, oscillator, power-on
       reset, and the core's energy per sample with its leakage), so a
       routed netlist that moves one part shows which. The power bench
       runs the routed netlist.
     - ``power_typ`` on the routed netlist (20.15 nW in run L, missed by
       0.15 nW and listed in
       ``signoff/pending``), the core's idle deck (run S9) and the
       datasheet's power table
   * - C11
     - The reference carries the divider's charge. Node m is reset to vref
       while the plates are still at the rails, and the plates then return
       to vref, so vref moves by tens of millivolts in every frame. The trip
       rows show that decisions fall after it settles, but a reference
       shared with other circuits sees it.
     - low
     - The datasheet states the load on vref: the net charge per sample,
       integrated from the current through the bench's 100 kohm, and the
       peak disturbance, both from the function record at tt
       (``meas/vref.py``).
     - the function deck at tt of run L (``doc/datasheet.md``, section
       "Load on vref") and ``tests/test_vref.py``
   * - T1
     - About one die in fifty ended its trim search on code 0 and stayed in
       reset, because the drawn core's offset put the nominal search at
       code 7.
     - high
     - Reference array at code 20, nominal search at code 16.
     - ``trim_case_low``, ``trim_case_high``, ``trim_case_release``
   * - T2
     - Slow-corner decisions near the trip were reported to move with the
       solver's tolerance.
     - medium
     - Decision decks rerun at reltol 1e-6 at every corner.
     - ``converged_level``, ``converged_code``
