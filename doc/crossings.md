# Crossings

The sign-off holds medsup at three locked corners, where process, supply, temperature and passives move together. The specification's ranges allow more combinations than those, so each block's shortest bench runs once at the crossings below, and the whole circuit (function deck) at all eight combinations of slow or fast process, 0 or 70 C and 1.08 or 1.32 V. These runs are too long for CI. They run with `make crossings`, through `signoff sim crossings/crossings.toml` at one corner each, with nominal devices, and `scripts/crossings.py` writes this record from signoff's own tables. The cells and benches are those of the sign-off, so the offset and function decks simulate the drawn core from its extraction.

Every limit is the one that the sign-off applies to the same row. A stopped run (timestep too small) is recorded with the time and the node that ngspice named. A case with no run folder in build/crossings keeps its rows from the previous record, with the start time and netlist of the run that made them.

## Corners

| corner | process | supply | temperature | resistors, capacitors, bipolars | oscillator trim |
|---|---|---|---|---|---|
| ss_cold_1v08 | ss | 1.08 V | 0 C | wcs, wcs, wcs | 1 |
| ss_cold_1v32 | ss | 1.32 V | 0 C | wcs, wcs, wcs | 1 |
| ss_hot_1v08 | ss | 1.08 V | 70 C | wcs, wcs, wcs | 1 |
| ss_hot_1v32 | ss | 1.32 V | 70 C | wcs, wcs, wcs | 1 |
| ff_cold_1v08 | ff | 1.08 V | 0 C | bcs, bcs, bcs | 2 |
| ff_cold_1v32 | ff | 1.32 V | 0 C | bcs, bcs, bcs | 2 |
| ff_hot_1v08 | ff | 1.08 V | 70 C | bcs, bcs, bcs | 2 |
| ff_hot_1v32 | ff | 1.32 V | 70 C | bcs, bcs, bcs | 2 |
| ff_wcs | ff | 1.2 V | 27 C | wcs, wcs, wcs | 2 |
| ss_bcs | ss | 1.2 V | 27 C | bcs, bcs, bcs | 1 |
| tt_wcs | tt | 1.2 V | 27 C | wcs, wcs, wcs | 0 |
| tt_bcs | tt | 1.2 V | 27 C | bcs, bcs, bcs | 0 |

## por deck

| corner | row | limit | figures (setting) | status | started |
|---|---|---|---|---|---|
| ss_cold_1v32 | por_release | at least 0.75, at most 1 V | 0.8685 V (tramp=10u), 0.8817 V (tramp=1m), 0.8704 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_cold_1v32 | por_fall | at least 0.6, at most 0.9 V | 0.7385 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_cold_1v32 | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_cold_1v32 | por_repeat | at least 0.75, at most 1 V | 0.8752 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_cold_1v32 | por_release | at least 0.75, at most 1 V | 0.9206 V (tramp=10u), 0.9005 V (tramp=1m), 0.8777 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_cold_1v32 | por_fall | at least 0.6, at most 0.9 V | 0.9468 V (tramp=1m) | missed on the schematic | 2026-12-23 20:42 UTC |
| ff_cold_1v32 | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_cold_1v32 | por_repeat | at least 0.75, at most 1 V | 0.8472 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_hot_1v08 | por_release | at least 0.75, at most 1 V | 0.897 V (tramp=10u), 0.8833 V (tramp=1m), 0.868 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_hot_1v08 | por_fall | at least 0.6, at most 0.9 V | 0.8616 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_hot_1v08 | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_hot_1v08 | por_repeat | at least 0.75, at most 1 V | 0.8645 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_wcs | por_release | at least 0.75, at most 1 V | 0.8957 V (tramp=10u), 0.8807 V (tramp=1m), 0.8626 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_wcs | por_fall | at least 0.6, at most 0.9 V | 0.9046 V (tramp=1m) | missed on the schematic | 2026-12-23 20:42 UTC |
| ff_wcs | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ff_wcs | por_repeat | at least 0.75, at most 1 V | 0.8657 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_bcs | por_release | at least 0.75, at most 1 V | 0.9586 V (tramp=10u), 0.8955 V (tramp=1m), 0.8863 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_bcs | por_fall | at least 0.6, at most 0.9 V | 0.7831 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_bcs | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| ss_bcs | por_repeat | at least 0.75, at most 1 V | 0.9272 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_wcs | por_release | at least 0.75, at most 1 V | 0.9193 V (tramp=10u), 0.8905 V (tramp=1m), 0.8826 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_wcs | por_fall | at least 0.6, at most 0.9 V | 0.8423 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_wcs | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_wcs | por_repeat | at least 0.75, at most 1 V | 0.906 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_bcs | por_release | at least 0.75, at most 1 V | 0.9369 V (tramp=10u), 0.9072 V (tramp=1m), 0.8944 V (tramp=100m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_bcs | por_fall | at least 0.6, at most 0.9 V | 0.8406 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_bcs | por_dip_caught | at least 1 | 1 (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |
| tt_bcs | por_repeat | at least 0.75, at most 1 V | 0.9039 V (tramp=1m) | met on the schematic | 2026-12-23 20:42 UTC |

## osc deck

| corner | row | limit | figures (setting) | status | started |
|---|---|---|---|---|---|
| ss_cold_1v32 | osc_start | at most 3.5 ms | 0.6999 ms (tramp=10u), 1.068 ms (tramp=1m) | met on the schematic | 2026-12-23 00:21 UTC |
| ss_cold_1v32 | osc_freq | at least 2.5, at most 32 kHz | 5.384 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:21 UTC |
| ss_cold_1v32 | osc_freq_low | at least 2.5 kHz | 6.133 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:21 UTC |
| ss_cold_1v32 | osc_slew | at most 20 ns | 9.513 ns (tramp=10u) | met on the schematic | 2026-12-23 00:21 UTC |
| ff_hot_1v08 | osc_start | at most 3.5 ms | 0.06904 ms (tramp=10u), 0.7388 ms (tramp=1m) | met on the schematic | 2026-12-23 00:24 UTC |
| ff_hot_1v08 | osc_freq | at least 2.5, at most 32 kHz | 8.403 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:24 UTC |
| ff_hot_1v08 | osc_freq_low | at least 2.5 kHz | 17.26 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:24 UTC |
| ff_hot_1v08 | osc_slew | at most 20 ns | 12.08 ns (tramp=10u) | met on the schematic | 2026-12-23 00:24 UTC |
| ff_wcs | osc_start | at most 3.5 ms | 0.04897 ms (tramp=10u), 0.6402 ms (tramp=1m) | met on the schematic | 2026-12-23 00:29 UTC |
| ff_wcs | osc_freq | at least 2.5, at most 32 kHz | 7.811 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:29 UTC |
| ff_wcs | osc_freq_low | at least 2.5 kHz | 17.98 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:29 UTC |
| ff_wcs | osc_slew | at most 20 ns | 8.619 ns (tramp=10u) | met on the schematic | 2026-12-23 00:29 UTC |
| ss_bcs | osc_start | at most 3.5 ms | 0.5376 ms (tramp=10u), 0.9867 ms (tramp=1m) | met on the schematic | 2026-12-23 00:34 UTC |
| ss_bcs | osc_freq | at least 2.5, at most 32 kHz | 8.353 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:34 UTC |
| ss_bcs | osc_freq_low | at least 2.5 kHz | 10.63 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:34 UTC |
| ss_bcs | osc_slew | at most 20 ns | 11.06 ns (tramp=10u) | met on the schematic | 2026-12-23 00:34 UTC |
| tt_wcs | osc_start | at most 3.5 ms | 0.3627 ms (tramp=10u), 0.7449 ms (tramp=1m) | met on the schematic | 2026-12-23 00:38 UTC |
| tt_wcs | osc_freq | at least 2.5, at most 32 kHz | 7.703 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:38 UTC |
| tt_wcs | osc_freq_low | at least 2.5 kHz | 14.28 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:38 UTC |
| tt_wcs | osc_slew | at most 20 ns | 9.469 ns (tramp=10u) | met on the schematic | 2026-12-23 00:38 UTC |
| tt_bcs | osc_start | at most 3.5 ms | 0.3624 ms (tramp=10u), 0.7448 ms (tramp=1m) | met on the schematic | 2026-12-23 00:55 UTC |
| tt_bcs | osc_freq | at least 2.5, at most 32 kHz | 7.748 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:55 UTC |
| tt_bcs | osc_freq_low | at least 2.5 kHz | 14.38 kHz (tramp=10u) | met on the schematic | 2026-12-23 00:55 UTC |
| tt_bcs | osc_slew | at most 20 ns | 9.468 ns (tramp=10u) | met on the schematic | 2026-12-23 00:55 UTC |

## offset deck

| corner | row | limit | figures (setting) | status | started |
|---|---|---|---|---|---|
| ss_cold_1v32 | offset_cal | at most 3 mV | 0.35 mV | met on the schematic | 2026-12-23 00:55 UTC |
| ss_cold_1v32 | offset_raw | no limit | 6.55 mV | measured on the schematic (stretch) | 2026-12-23 00:55 UTC |
| ff_hot_1v08 | offset_cal | at most 3 mV | 0.05 mV | met on the schematic | 2026-12-23 00:55 UTC |
| ff_hot_1v08 | offset_raw | no limit | 12.75 mV | measured on the schematic (stretch) | 2026-12-23 00:55 UTC |
| ff_wcs | offset_cal | at most 3 mV | 0.05 mV | met on the schematic | 2026-12-23 00:56 UTC |
| ff_wcs | offset_raw | no limit | 9.65 mV | measured on the schematic (stretch) | 2026-12-23 00:56 UTC |
| ss_bcs | offset_cal | at most 3 mV | 0.05 mV | met on the schematic | 2026-12-23 00:57 UTC |
| ss_bcs | offset_raw | no limit | 9.65 mV | measured on the schematic (stretch) | 2026-12-23 00:57 UTC |
| tt_wcs | offset_cal | at most 3 mV | 0.05 mV | met on the schematic | 2026-12-23 00:58 UTC |
| tt_wcs | offset_raw | no limit | 7.95 mV | measured on the schematic (stretch) | 2026-12-23 00:58 UTC |
| tt_bcs | offset_cal | at most 3 mV | 0.05 mV | met on the schematic | 2026-12-23 00:59 UTC |
| tt_bcs | offset_raw | no limit | 11.25 mV | measured on the schematic (stretch) | 2026-12-23 00:59 UTC |

## function deck

| corner | row | limit | figures (setting) | status | started |
|---|---|---|---|---|---|
| ss_cold_1v08 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ss_cold_1v32 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ss_hot_1v08 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ss_hot_1v32 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ff_cold_1v08 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ff_cold_1v32 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ff_hot_1v08 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |
| ff_hot_1v32 | function | at most 0 | 0 | met on the schematic | 2026-12-23 20:53 UTC |

## Missed rows and failed cases

| case | row | status | figures |
|---|---|---|---|
| por.ff_cold_1v32 | por_fall | missed on the schematic | 0.9468 V (tramp=1m) |
| por.ff_cold_1v32 |  | signoff sim exited with 1 |  |
| por.ff_wcs | por_fall | missed on the schematic | 0.9046 V (tramp=1m) |
| por.ff_wcs |  | signoff sim exited with 1 |  |

## Runs that stopped

No run stopped.

## Not run

Every case has run.

## Runs

Each case is one command, run from the project's root. Times are UTC. The netlist column holds the first 8 hex digits of the SHA-1 of the cells that the case simulated (cells.spice of its runs), so cases that ran different circuits can be told apart. signoff labels a figure schematic while any cell of its bench has no layout (the kit's stdcells have none); the extracted column names the cells that ran from their layout.

| case | started | finished | exit | commit | netlist | extracted | command |
|---|---|---|---|---|---|---|---|
| osc.ss_cold_1v32 | 2026-12-23 00:21 UTC | 2026-12-23 00:24 UTC | 0 | unknown | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner ss_cold_1v32 --samples 0 -j 1 --out build/crossings/osc.ss_cold_1v32` |
| osc.ff_hot_1v08 | 2026-12-23 00:24 UTC | 2026-12-23 00:29 UTC | 0 | unknown | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner ff_hot_1v08 --samples 0 -j 1 --out build/crossings/osc.ff_hot_1v08` |
| osc.ff_wcs | 2026-12-23 00:29 UTC | 2026-12-23 00:34 UTC | 0 | unknown | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner ff_wcs --samples 0 -j 1 --out build/crossings/osc.ff_wcs` |
| osc.ss_bcs | 2026-12-23 00:34 UTC | 2026-12-23 00:38 UTC | 0 | unknown | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner ss_bcs --samples 0 -j 1 --out build/crossings/osc.ss_bcs` |
| osc.tt_wcs | 2026-12-23 00:38 UTC | 2026-12-23 00:43 UTC | 0 | unknown | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner tt_wcs --samples 0 -j 1 --out build/crossings/osc.tt_wcs` |
| osc.tt_bcs | 2026-12-23 00:55 UTC | 2026-12-23 00:59 UTC | 0 | a9a4f9d and changes | 1a4f09f9 |  | `signoff sim crossings/crossings.toml osc --corner tt_bcs --samples 0 -j 1 --out build/crossings/osc.tt_bcs` |
| offset.ss_cold_1v32 | 2026-12-23 00:55 UTC | 2026-12-23 00:55 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner ss_cold_1v32 --samples 0 -j 1 --out build/crossings/offset.ss_cold_1v32` |
| offset.ff_hot_1v08 | 2026-12-23 00:55 UTC | 2026-12-23 00:56 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner ff_hot_1v08 --samples 0 -j 1 --out build/crossings/offset.ff_hot_1v08` |
| offset.ff_wcs | 2026-12-23 00:56 UTC | 2026-12-23 00:57 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner ff_wcs --samples 0 -j 1 --out build/crossings/offset.ff_wcs` |
| offset.ss_bcs | 2026-12-23 00:57 UTC | 2026-12-23 00:58 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner ss_bcs --samples 0 -j 1 --out build/crossings/offset.ss_bcs` |
| offset.tt_wcs | 2026-12-23 00:58 UTC | 2026-12-23 00:59 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner tt_wcs --samples 0 -j 1 --out build/crossings/offset.tt_wcs` |
| offset.tt_bcs | 2026-12-23 00:59 UTC | 2026-12-23 00:59 UTC | 0 | a9a4f9d and changes | 89b33e56 | core | `signoff sim crossings/crossings.toml offset --corner tt_bcs --samples 0 -j 1 --out build/crossings/offset.tt_bcs` |
| por.ss_cold_1v32 | 2026-12-23 20:42 UTC | 2026-12-23 20:48 UTC | 0 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner ss_cold_1v32 --samples 0 -j 1 --out build/crossings/por.ss_cold_1v32` |
| por.ff_cold_1v32 | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 1 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner ff_cold_1v32 --samples 0 -j 1 --out build/crossings/por.ff_cold_1v32` |
| por.ff_hot_1v08 | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 0 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner ff_hot_1v08 --samples 0 -j 1 --out build/crossings/por.ff_hot_1v08` |
| por.ff_wcs | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 1 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner ff_wcs --samples 0 -j 1 --out build/crossings/por.ff_wcs` |
| por.ss_bcs | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 0 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner ss_bcs --samples 0 -j 1 --out build/crossings/por.ss_bcs` |
| por.tt_wcs | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 0 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner tt_wcs --samples 0 -j 1 --out build/crossings/por.tt_wcs` |
| por.tt_bcs | 2026-12-23 20:42 UTC | 2026-12-23 20:47 UTC | 0 | c6a6585 and changes | 30834059 |  | `signoff sim crossings/crossings.toml por --corner tt_bcs --samples 0 -j 1 --out build/crossings/por.tt_bcs` |
| function.ss_cold_1v08 | 2026-12-23 20:53 UTC | 2026-12-23 21:33 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ss_cold_1v08 --samples 0 -j 1 --out build/crossings/function.ss_cold_1v08` |
| function.ss_cold_1v32 | 2026-12-23 20:53 UTC | 2026-12-23 21:33 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ss_cold_1v32 --samples 0 -j 1 --out build/crossings/function.ss_cold_1v32` |
| function.ss_hot_1v08 | 2026-12-23 20:53 UTC | 2026-12-23 21:54 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ss_hot_1v08 --samples 0 -j 1 --out build/crossings/function.ss_hot_1v08` |
| function.ss_hot_1v32 | 2026-12-23 20:53 UTC | 2026-12-23 21:53 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ss_hot_1v32 --samples 0 -j 1 --out build/crossings/function.ss_hot_1v32` |
| function.ff_cold_1v08 | 2026-12-23 20:53 UTC | 2026-12-23 21:42 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ff_cold_1v08 --samples 0 -j 1 --out build/crossings/function.ff_cold_1v08` |
| function.ff_cold_1v32 | 2026-12-23 20:53 UTC | 2026-12-23 21:39 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ff_cold_1v32 --samples 0 -j 1 --out build/crossings/function.ff_cold_1v32` |
| function.ff_hot_1v08 | 2026-12-23 20:53 UTC | 2026-12-23 21:29 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ff_hot_1v08 --samples 0 -j 1 --out build/crossings/function.ff_hot_1v08` |
| function.ff_hot_1v32 | 2026-12-23 20:53 UTC | 2026-12-23 21:28 UTC | 0 | c6a6585 and changes | be48b512 | core | `signoff sim crossings/crossings.toml function --corner ff_hot_1v32 --samples 0 -j 1 --out build/crossings/function.ff_hot_1v32` |

Files changed from the commit when por.ss_cold_1v32, por.ff_cold_1v32, por.ff_hot_1v08, por.ff_wcs, por.ss_bcs, por.tt_wcs, por.tt_bcs, function.ss_cold_1v08, function.ss_cold_1v32, function.ss_hot_1v08, function.ss_hot_1v32, function.ff_cold_1v08, function.ff_cold_1v32, function.ff_hot_1v08, function.ff_hot_1v32 ran: crossings/crossings.toml, spice/por.spice.

## Notes

These notes are kept by hand, and `scripts/crossings.py` keeps everything from this heading on when it rewrites the tables above.

**Power-on reset at ff with wcs passives.** The case was stopped from outside at 00:45 (SIGTERM, together with the first osc.tt_bcs case, which was run again), before its 100 ms ramp run ended, so signoff judged nothing. Its two finished runs printed these figures in their logs (build/crossings/por.ff_wcs/spec/por/):

| ramp | release_v | fall_v | dip_caught | repeat_v |
|---|---|---|---|---|
| 10 us | 0.894 V | 0.902 V | 1 | 0.864 V |
| 1 ms | 0.881 V | 0.902 V | 1 | 0.864 V |

The fall of 0.902 V misses the 0.9 V limit of `por_fall` by 2 mV. Each of these runs also took about 17 minutes and 124,800 time points, against about 11,000 points and 1 to 2 minutes for the same deck at the other crossings, so something in the block moves slowly or chatters at this corner. At 27 C the fall rises with process speed on the same netlist (83b3921b): 0.777 V at ss_bcs, 0.837 and 0.839 V at tt, 0.902 V at ff_wcs. The hot ff crossing gave 0.788 V, but on the earlier netlist (67ee0ee0). No block case runs ff at 0 C, and that corner should be checked next, because a colder fast part is the likelier place for a higher fall.

**Power-on reset with the latched release.** The ff_wcs miss came from chatter: the monitor asserted above the release comparator's trip and the comparator released again (doc/failures.md, section "Power-on reset"). A scratch run at ff, 0 C and 1.32 V, a crossing that no por case held, chattered 250 to 298 times from 0.944 to 0.950 V on the committed block, so that crossing joined the por cases. With the release that waits for the monitor, all seven por cases ran on 2026-12-23 from 20:42 to 20:48 UTC, seven at once beside two whole-circuit runs, each in about five minutes. por.ff_wcs now reads 0.905 V and por.ff_cold_1v32 0.947 V on the 100 ms fall, each from a single assertion, and both miss the 0.9 V limit (listed as crossing_por_fall_ff). The other five cases meet every row. After these cases and the whole-circuit cases below ran, the block got a 0.3 fF wire estimate on s1, the node between the NOR's two series PMOS; `signoff sim` of the por deck at tt, slow and fast then moved no figure by more than 1 mV (2026-12-23 23:08 UTC), and the crossings were not run again.

**Whole circuit with the latched release.** The eight function cases ran again on 2026-12-23 from 20:53 UTC, all at once beside the por cases, two other whole-circuit runs and scratch por runs, on the block of commit fe00dbb (uncommitted when they started, hence "c6a6585 and changes"). Each reached its end with no fault, the fast-process cases after 35 to 49 minutes and the slow ones after 40 to 61.

**Offset after trim reads 0.05 mV.** In the first pass (00:47 to 00:48) `offset_cal` was not measured at five of the six crossings, because signoff took cal_mv = 0.05 for a figure that lacks its unit prefix. The bench's search steps by 0.1 mV and prints the midpoint of its last step, so 0.05 mV is an offset below one step. The offset bench in crossings/crossings.toml now says `as_printed = ["cal_mv"]`, and the second pass (00:55 to 00:59) met the row everywhere. The offset benches of signoff/medsup.toml and signoff/core.toml say the same since.

**Circuit in the tree.** The power-on reset changed between the first two por cases and the rest (netlists 67ee0ee0 and 83b3921b). The device lines of 83b3921b are those of spice/por.spice as committed in 02ba147, so the miss at ff_wcs holds for the committed block. The first eleven cases ran before the script recorded the commit. They ran on 3b868e5 with uncommitted changes to the oscillator, the power-on reset and their decks, which were committed as 02ba147 while the cases ran. Commits 3b868e5, 02ba147 and a9a4f9d, named here and in the table of runs, belong to a session whose commits did not land. Their content landed with the rest of that session's work in d1d0e2b.

**Whole circuit.** The four slow-process function cases ran to their end with no fault. The cold ones took 39 and 42 minutes on one core with 180,000 to 185,000 time points (the machine carried about 10 runs on 8 cores at the time), and the hot ones 35 minutes with 366,000 to 385,000 points. The four fast-process cases ran on 2026-12-23 from 06:47 to 07:18 UTC, four at once beside about three other runs, and also ended with no fault, the hot ones after 23 minutes and the cold ones after 31 minutes. They ran after the slow ones had been recorded, so the script now keeps a case's rows from the previous record when its run folder is gone.

**Rerun.** por.ff_wcs ran again to its end from 07:21 to 08:09 UTC on 2026-12-23, 48 minutes on one core beside about eight other runs. signoff judged `por_fall` missed at 0.902 V and met the other rows, with the same figures as the stopped run's logs.
