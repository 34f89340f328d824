# Design failures

Each entry is a failure met while building medsup, with its cause and the fix that went in.

## Comparator and core

**Trim landed at code 0 with a 47 mV offset.** With node m tied to vref and every plate on vref, the StrongARM read a systematic offset of +47 mV at code 16, outside the trim range, so the search ran to code 0. The plates couple node m to the vref net, so the common-mode kick of the input pair moves vref and m together while the kick on m alone shows up as a differential input. The fix holds the plates at the rails during TRIM, as they are at a trip decision, which leaves about +6 mV at code 16 and the same input loading in trim and trip.

**Trim step of 6 mV.** With only the switch junctions and the trim array on the integration nodes, one code step moved the offset by about 6 mV near code 16, which leaves up to 3 mV of residual. An 84 fF cap_cmim on each integration node brings the step to about 2.2 mV and the range to -32 to +36 mV.

**Transient stopped at the header turn-on.** ngspice gave "timestep too small" just after a control edge when a bench source drove a kit buffer input above that buffer's own supply (1.2 V into a buffer at 1.04 V). The bench bridges now scale their output level with VDD.

## Benches

**Trim bench read stale controller outputs.** The d_cosim instance keeps its state across `reset`, so a second transient in one session started with outputs left over from the first. The offset and trip benches now run one transient and move between trim, raw offset and trip by `stop`, `alter` and `resume`.

**Operating point failed at full supply.** With the controller's bridges in the circuit, the operating point at full supply sometimes did not converge. The offset and trip benches power up from 0 V with `uic`.

**Bisection never ran.** Vectors made with `let` after the first run belong to that run's plot and are gone in the next one, and `step` is a command name. Every loop vector is now made before the first run, and the loop counter is `tries`.
