"""Brown-out figures: flag and reset latency after VDD falls through the rising trip.

The record holds two falls: a 1 V/ms dip to 0.95 V, and after the part has
released again, a fast drop to just above the power-on reset's fall.
"""
import sys

import numpy as np

from .figures import run
from .raw import signal
from .ramp import release_events
from .wave import MeasureError, crossings, first_after, relative_crossings

# the dip is timed from the rising trip, which bounds the latency from the measured trip
TRIP_V = 1.075


def measure(waves):
    time = signal(waves, "time")
    vdd = signal(waves, "v(vdd)")
    rst_n = signal(waves, "v(rst_n)")
    bod = signal(waves, "v(bod)")

    events = release_events(time, vdd, rst_n)
    if not events:
        raise MeasureError("reset never released before the dip")
    released = events[0]
    falling = first_after(crossings(time, vdd, TRIP_V, "fall"), released)
    if falling is None:
        raise MeasureError(f"VDD never falls through {TRIP_V} V after release")

    flagged = first_after(relative_crossings(time, bod, vdd, 0.5, "rise"), falling)
    asserted = first_after(relative_crossings(time, rst_n, vdd, 0.5, "fall"), falling)
    if flagged is None:
        raise MeasureError("bod never rises after the dip")
    if asserted is None:
        raise MeasureError("rst_n never falls after the dip")
    # second fall, after the part has released again
    released_again = first_after(np.asarray(events), asserted)
    if released_again is None:
        raise MeasureError("reset never released again after the dip")
    low_falling = first_after(crossings(time, vdd, TRIP_V, "fall"), released_again)
    if low_falling is None:
        raise MeasureError(f"VDD never falls through {TRIP_V} V in the low drop")
    low_asserted = first_after(relative_crossings(time, rst_n, vdd, 0.5, "fall"), low_falling)
    if low_asserted is None:
        raise MeasureError("rst_n never falls after the low drop")

    figures = {
        "flag_ms": (flagged - falling) * 1e3,
        "reset_ms": (asserted - falling) * 1e3,
        "low_reset_ms": (low_asserted - low_falling) * 1e3,
    }
    return figures, []


def main():
    return run("dip", measure)


if __name__ == "__main__":
    sys.exit(main())
