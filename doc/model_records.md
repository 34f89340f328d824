# Model records

These records run the real-number model (`model/`) with the parameters that the model bench fitted at tt (`model/corners/tt.svh`). They are too long for CI and are rerun with the make targets named below.

## Ramps and dips

`make model-sweep MODEL_CORNER=tt` runs 1000 cases with seed 1, each a power-up at a rate from 10 us to 100 ms for the full swing, a dip to 0.3 to 1.1 V with edges of the same range and a length of 10 us to 20 ms, and a power-down. The invariants are: reset held from 0.7 V until a release, no release below 1.05 V, and reset asserted within 5 ms once VDD stays below 1.025 V.

| run | cases | cases with a broken invariant |
|---|---|---|
| commit of this record, 2026-12-24, parameters from the tt fit of the same day | 1000 | 6 (cases 242, 267, 537, 585, 626, 798) |

All six are dips that reach below 0.7 V but stay above the power-on reset's fall (0.669 V at tt) and come back within one frame. The controller never samples them and the power-on reset does not fire, so rst_n stays high through them. The checker treats every pass below 0.7 V as a new power-up, which the specification asks only of a power-up, so these cases are listed here as misses of the record until the checker or the design settles which rule a short dip to 0.7 V must meet.

## Temperature drift and trim linearity

Not run yet. `make model-drift` runs the trip search after a trim at every temperature from 0 to 70 C in 10 C steps, but the tt fit holds no temperature coefficients yet (COMPARATOR_STEP_PER_C and COMPARATOR_OFFSET_PER_C are zero), so it would print no drift. The trim's linearity on the extracted core is read from the three thresholds of the fit at tt: 9.65 mV at code 16, -0.05 mV at code 8 and 22.45 mV at code 24, so a step of 1.60 mV in the upper half and a bit-4 weight 3.1 mV short of sixteen steps.
