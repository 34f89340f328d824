# Model records

The real-number model (`model/`) runs the controller RTL with the divider, comparator, power-on reset and oscillator written as their equations. Its parameters at each corner come from the model bench (`benches/model.py`), which fits them from block simulations and compares the model's falling trip with the transistors'. The records below are too long for CI and run the model alone, with the make targets named in each section.

## Parameters

| corner | file | made by |
|---|---|---|
| tt | `model/corners/tt.svh` | `make model-temperature MODEL_RUN=/tmp/model_new`, from `signoff sim signoff/medsup.toml model --corner tt,slow,fast --samples 0 -j 3 --out /tmp/model_new` (the commit that put the reference side of the trim at code 20, 2026-12-24) and the core and oscillator fits rerun at 0 and 70 C |
| fast | `model/corners/fast.svh` | the same run, its fast folder's model_params.svh |
| slow | `model/corners/slow.svh` | the same run, its slow folder's model_params.svh |

The core figures come from the extracted core, the power-on reset and oscillator figures from their schematics.

## Ramps and dips

`make model-sweep MODEL_CORNER=tt` runs 1000 cases with seed 1. Each case is a power-up at a rate from 10 us to 100 ms for the full swing, a dip to 0.3 to 1.1 V with edges in the same range and a length of 10 us to 20 ms, and a power-down. The checker in `model/model_sweep.sv` flags a release below 1.05 V, a release missing 15 ms after VDD is back, a reset left high 5 ms after VDD fell below 1.025 V, and a reset that is not held from 0.7 V on a ramp until the release.

| run | checker | cases | broken |
|---|---|---|---|
| commit 7c48f09, tt parameters of 2026-12-24 | a ramp starts at every pass below 0.7 V | 1000 | 6 cases (242, 267, 537, 585, 626, 798) |
| commit c6c9dca and the commit of the temperature record, tt, 2026-12-24 | a ramp starts below 0.6 V | 1000 | 0 |
| commit c6c9dca, fast, 2026-12-24 | a ramp starts below 0.6 V | 1000 | 0 |
| the commit with the reference side of the trim at code 20, tt and fast, 2026-12-24 | a ramp starts below 0.6 V | 1000 each | 0 |

The six cases of the first run were dips that reached below 0.7 V, stayed above the power-on reset's fall (0.669 V at tt) and came back within one frame. The controller never sampled them and the power-on reset did not fire, so rst_n stayed high, and the first checker read the recovery as a new power-up. We changed the checker, not the model. The specification asks for the hold "from 0.7 V on any ramp until release", and its ramp rows are ramps from 0 V. A dip is judged by the latency after a falling crossing, which the checker keeps. The power-on reset may fall anywhere from 0.6 to 0.9 V (row `por_fall`), so a dip that stays above 0.6 V can leave it released by design, and a dip shorter than a frame of eight cycles is not sampled. The checker therefore starts a new ramp only below 0.6 V. With the power-on reset's fall moved to 0.45 V by a defparam in a scratch build, the same checker reports 10,242 held-reset breaks in the first 300 cases, so the rule still catches a power-on reset that falls too low. The six cases stay in the sweep, with the same seed.

A full run takes 17 CPU seconds.

## Trim linearity

`make model-linearity MODEL_CORNER=CORNER` forces each of the 32 codes on the comparator after the controller's own trim and searches the falling trip in 0.1 mV steps over 0.95 to 1.15 V. `python3 -m meas.model_records linearity build/model/linearity_CORNER.log` gives the steps in volts of VDD.

| corner | mean step | smallest step | largest step | worst DNL | worst INL | span |
|---|---|---|---|---|---|---|
| tt | 2.71 mV | -5.6 mV (code 15 to 16) | 3.0 mV | -3.06 codes at 16 | 1.55 codes at 15 | 84.1 mV |
| fast | 3.13 mV | -3.8 mV (code 15 to 16) | 3.4 mV | -2.22 codes at 16 | -1.12 codes at 16 | 96.9 mV |

The commit with the reference side of the trim at code 20, 2026-12-24. Away from the carry every step is equal, because the model has one step for all codes. The carry from 15 to 16 steps back, because the fit puts the whole gap between the lower and the upper half into bit 4's weight. The fit reads three codes of the extracted core only: at tt code 8 reads -9.75 mV, code 16 -1.55 mV and code 24 11.25 mV, so eight upper-half steps make 12.8 mV and the lower half 8.2 mV. A scratch sweep of all 32 codes on transistors, with the reference side still at code 16 (tt, nominal devices, 2026-12-24), read flat stretches at codes 8 to 15 and 24 to 31 and steps of 3 to 6 mV elsewhere, with several codes reading below the one before. Its bisections end at the power-of-two pattern of the comparator's decision memory (about 1.3 mV, see the `offset_cal` row of `signoff/pending`), so single steps are not resolved, and the model keeps its one step.

## Temperature drift

`make model-drift MODEL_CORNER=tt` trims at every temperature from 0 to 70 C in 10 C steps and searches the falling trip at every temperature, with the tt parameters and their temperature terms. `python3 -m meas.model_records drift build/model/drift_tt.log` gives the drift from 0 to 70 C for each trim temperature.

The temperature terms come from `make model-temperature MODEL_RUN=/tmp/model_new` (2026-12-24, about 6 CPU minutes), which reran the core and oscillator fits at 0 and 70 C on the extracted core of the tt run:

| fit | 0 C | 27 C | 70 C |
|---|---|---|---|
| offset at code 16 | -1.55 mV | -1.55 mV | -3.15 mV |
| trim step | 1.400 mV | 1.600 mV | 1.950 mV |
| bit 4 error | -3.10 mV | -4.60 mV | -6.30 mV |
| oscillator | 7236 Hz | 7780 Hz | 9284 Hz |

The model takes straight lines between 0 and 70 C (offset -0.023 mV/C, step +0.49 %/C, oscillator +0.38 %/C) and keeps the bit 4 error of 27 C.

| trim at | code | trip at 0 C | trip at 70 C | drift |
|---|---|---|---|---|
| 0 C | 16 | 1.0532 V | 1.0502 V | -3.0 mV |
| 70 C | 17 | 1.0558 V | 1.0538 V | -2.0 mV |

Trims from 0 to 30 C take code 16 and drift by -3.0 mV, trims from 40 to 70 C take code 17 and drift by -2.0 mV (the commit with the reference side of the trim at code 20, 2026-12-24, under one CPU second for the 64 runs). The trip falls as the temperature rises, because the step grows and the offset at code 16 falls. The trim drift bench on transistors read up to 6.6 mV over 5 samples at tt with the reference side at code 16, with the same sign (run E, README section "Trip error budget").

## Planted circuit fault

`tests/faults/por_hv_tap.patch` wires the hv side of the power-on reset's threshold difference to tap t4 instead of t3. On a patched copy of the tree (`make all`, then `signoff sim signoff/medsup.toml por --corner tt -j 1`, 2026-12-24, 7.3 CPU minutes for six runs) the release reads 0.674 V (10 us ramp), 0.608 V (1 ms) and 0.598 V (100 ms) against the 0.75 V minimum of `por_release`, so the row fails. The second power-up (`por_repeat`) fails as well at 0.705 V. The model bench on the same copy fits a release of 0.608 V against 0.898 V unpatched, and a fall of 0.656 V. Its fit then stops with "power-on reset fall 0.656 V is not below its release 0.608 V", so the bench fails too. Unpatched, `por_release` reads 0.889 to 0.927 V at tt in run H, and the block has changed only in its comments since.
