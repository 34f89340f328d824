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

RESULTS_TABLE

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
