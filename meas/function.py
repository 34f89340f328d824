"""Whole-circuit invariants over a power-up, brown-out and recovery record.

Each broken invariant counts as one fault. Levels follow VDD: a logic output
is high above half of VDD, and reset counts as held below 30 % of VDD.
"""
import sys

import numpy as np

from .figures import run
from .raw import signal
from .wave import at, crossings, relative_crossings

FLOOR_V = 0.3
HOLD_FROM_V = 0.7
TRIP_MIN_V = 1.05
RISING_TRIP_V = 1.075
GOOD_V = 1.12
SUPPLY_MIN_V = 1.08
POR_FLOOR_V = 0.9
RELEASE_S = 15e-3
LATENCY_S = 5e-3
REF_SHARE = 0.4


def _events(time, vdd, logic, edge):
    moments = relative_crossings(time, logic, vdd, 0.5, edge)
    return np.array([m for m in moments if at(time, vdd, m) > FLOOR_V])


def _edge_start(time, vdd, rst_n, release):
    """Where the release edge begins: the last sample before it with reset held."""
    held = np.nonzero((time < release) & (rst_n <= 0.3 * vdd))[0]
    return time[held[-1]] if held.size else time[0]


def _window(time, start, stop):
    return (time >= start) & (time <= stop)


def check(time, vdd, vref, rst_n, bod):
    faults = []
    releases = _events(time, vdd, rst_n, "rise")
    asserts = _events(time, vdd, rst_n, "fall")
    end = time[-1]

    def released_at(moment):
        return at(time, rst_n, moment) > 0.5 * at(time, vdd, moment)

    def next_release(start):
        later = releases[releases >= start]
        return later[0] if later.size else None

    # never released below the lowest trip, nor without a reference
    for moment in releases:
        level = at(time, vdd, moment)
        if level < TRIP_MIN_V:
            faults.append(f"released at {level:.3f} V ({moment * 1e3:.2f} ms)")
        if at(time, vref, moment) < REF_SHARE * level:
            faults.append(f"released without a reference at {moment * 1e3:.2f} ms")

    # held from 0.7 V on every power-up
    for start in crossings(time, vdd, HOLD_FROM_V, "rise"):
        if released_at(start):
            continue
        stop = next_release(start)
        stop = end if stop is None else _edge_start(time, vdd, rst_n, stop)
        window = _window(time, start, stop) & (vdd >= HOLD_FROM_V)
        loose = window & (rst_n > 0.3 * vdd)
        if loose.any():
            faults.append(f"reset not held at {vdd[loose].max():.3f} V ({start * 1e3:.2f} ms on)")

    # released within 15 ms once VDD is good and stays good
    for start in crossings(time, vdd, GOOD_V, "rise"):
        if released_at(start):
            continue
        stop = min(start + RELEASE_S, end)
        stays_good = vdd[_window(time, start, stop)].min() >= GOOD_V
        done = next_release(start)
        if done is not None and done <= start + RELEASE_S:
            continue
        if stays_good:
            faults.append(f"no release within 15 ms of {start * 1e3:.2f} ms")

    # a brown-out is flagged and reset asserted within 5 ms
    for start in crossings(time, vdd, RISING_TRIP_V, "fall"):
        if not released_at(start):
            continue
        stop = start + LATENCY_S
        if stop > end:
            faults.append(f"record ends inside the brown-out window at {start * 1e3:.2f} ms")
            continue
        window = _window(time, start, stop)
        if vdd[window].max() > RISING_TRIP_V + 1e-3:
            continue
        if not ((asserts >= start) & (asserts <= stop)).any():
            faults.append(f"reset not asserted within 5 ms of {start * 1e3:.2f} ms")
        flags = _events(time, vdd, bod, "rise")
        if vdd[window].min() > POR_FLOOR_V and not ((flags >= start) & (flags <= stop)).any():
            faults.append(f"brown-out not flagged within 5 ms of {start * 1e3:.2f} ms")

    # no reset while VDD stays in its monitored range
    for moment in asserts:
        earlier = _window(time, moment - LATENCY_S, moment)
        if vdd[earlier].min() >= SUPPLY_MIN_V:
            faults.append(f"reset asserted with VDD above {SUPPLY_MIN_V} V at {moment * 1e3:.2f} ms")

    # bod is low once the part runs again
    for moment in releases:
        settled = min(moment + 0.2e-3, end)
        if at(time, bod, settled) > 0.5 * at(time, vdd, settled):
            faults.append(f"bod still high after release at {moment * 1e3:.2f} ms")

    return faults


def measure(waves):
    time = signal(waves, "time")
    faults = check(time, signal(waves, "v(vdd)"), signal(waves, "v(vref)"),
                   signal(waves, "v(rst_n)"), signal(waves, "v(bod)"))
    releases = len(_events(time, signal(waves, "v(vdd)"), signal(waves, "v(rst_n)"), "rise"))
    return {"faults": len(faults), "releases": releases}, [f"fault {text}" for text in faults]


def main():
    return run("function", measure)


if __name__ == "__main__":
    sys.exit(main())
