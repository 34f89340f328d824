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
    figures = {
        "flag_ms": (flagged - falling) * 1e3,
        "reset_ms": (asserted - falling) * 1e3,
    }

    # The second fall comes after the part has released again. Without it the
    # low figure is left out, so its row reads as not measured and fails.
    notes = []
    try:
        figures["low_reset_ms"] = low_drop_latency(time, vdd, rst_n, events, asserted) * 1e3
    except MeasureError as error:
        notes.append(f"low drop: {error}, so low_reset_ms is not given")
    return figures, notes


def low_drop_latency(time, vdd, rst_n, events, after):
    released_again = first_after(np.asarray(events), after)
    if released_again is None:
        raise MeasureError("reset never released again after the dip")
    falling = first_after(crossings(time, vdd, TRIP_V, "fall"), released_again)
    if falling is None:
        raise MeasureError(f"VDD never falls through {TRIP_V} V in the low drop")
    asserted = first_after(relative_crossings(time, rst_n, vdd, 0.5, "fall"), falling)
    if asserted is None:
        raise MeasureError("rst_n never falls after the low drop")
    return asserted - falling


def main():
    return run("dip", measure)


if __name__ == "__main__":
    sys.exit(main())
