"""Power-up figures: release latency and level, and the hold below release."""
import sys

import numpy as np

from .figures import run
from .raw import signal
from .wave import MeasureError, crossings, first_after, relative_crossings, at

GOOD_V = 1.12
FLOOR_V = 0.3


def release_events(time, vdd, rst_n):
    """rst_n rises through half of VDD, with VDD above the logic floor."""
    moments = relative_crossings(time, rst_n, vdd, 0.5, "rise")
    return [moment for moment in moments if at(time, vdd, moment) > FLOOR_V]


def release_time(time, vdd, rst_n):
    """The last release, after which reset stays released to the end of the record."""
    events = release_events(time, vdd, rst_n)
    if not events or rst_n[-1] < 0.5 * vdd[-1]:
        return None
    return events[-1]


def hold_from(time, vdd, rst_n, until):
    """Highest VDD before `until` at which rst_n stood above 30 % of VDD.

    VDD below the logic floor is not examined, so the floor is returned when
    reset was held wherever it was examined.
    """
    # the release edge itself starts where rst_n last stood below 30 % of VDD
    held = np.nonzero((time < until) & (rst_n <= 0.3 * vdd))[0]
    edge_start = time[held[-1]] if held.size else time[0]
    window = (time < edge_start) & (vdd >= FLOOR_V)
    loose = window & (rst_n > 0.3 * vdd)
    return float(vdd[loose].max()) if loose.any() else FLOOR_V


def measure(waves):
    time = signal(waves, "time")
    vdd = signal(waves, "v(vdd)")
    rst_n = signal(waves, "v(rst_n)")

    good = first_after(crossings(time, vdd, GOOD_V, "rise"), 0.0)
    if good is None:
        raise MeasureError(f"VDD never crosses {GOOD_V} V")
    released = release_time(time, vdd, rst_n)
    if released is None:
        raise MeasureError(f"reset never released in {time[-1] * 1e3:.2f} ms")

    figures = {
        "release_ms": (released - good) * 1e3,
        "release_v": min(at(time, vdd, moment) for moment in release_events(time, vdd, rst_n)),
        "hold_from_v": hold_from(time, vdd, rst_n, released),
    }
    return figures, []


def main():
    return run("ramp", measure)


if __name__ == "__main__":
    sys.exit(main())
