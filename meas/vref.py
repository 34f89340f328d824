"""Load that medsup puts on vref: disturbance and charge per sample behind the bench's source."""
import sys

import numpy as np

from .figures import report
from .raw import read_raw, signal
from .wave import MeasureError

SOURCE_V = 0.6
SOURCE_OHM = 100e3

# a frame's events lie within three clock cycles, frames a millisecond apart
QUIET_V = 1e-3
FRAME_GAP_S = 0.3e-3
LEAD_S = 1e-6
TAIL_S = 20e-6

# the reference settles in microseconds behind 100 kohm, so this is generous
SETTLE_S = 0.5e-3


def sampling_spans(time, vdd, rst_n, floor_v):
    """Index ranges where reset is released and VDD stays above floor_v."""
    running = (rst_n > 0.5 * vdd) & (vdd > floor_v)
    edges = np.diff(running.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0] + 1)
    if running[0]:
        starts.insert(0, 0)
    if running[-1]:
        stops.append(running.size)
    return [(start, stop) for start, stop in zip(starts, stops) if stop - start > 1]


def frames(time, deviation, spans):
    """(start, stop) times around each group of departures from the source level.

    A group that may be cut by a span's edge, such as the frame of the release
    itself or one at the end of the record, is left out, so every frame kept is whole.
    """
    found = []
    for first, last in spans:
        loud = np.nonzero(np.abs(deviation[first:last]) > QUIET_V)[0] + first
        if loud.size == 0:
            continue
        breaks = np.nonzero(np.diff(time[loud]) > FRAME_GAP_S)[0]
        group_starts = np.concatenate(([loud[0]], loud[breaks + 1]))
        group_stops = np.concatenate((loud[breaks], [loud[-1]]))
        for begin, end in zip(group_starts, group_stops):
            # a frame is whole only with a quiet gap on both sides inside the span
            if time[begin] - FRAME_GAP_S > time[first] and time[end] + FRAME_GAP_S < time[last - 1]:
                found.append((time[begin] - LEAD_S, time[end] + TAIL_S))
    return found


def charge_into_source(time, deviation, start, stop):
    """Charge that flows from vref back into the source between two instants, in C."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, deviation), grid) / SOURCE_OHM)


def measure_vref(time, vdd, vref, rst_n, floor_v=1.1):
    """Disturbance and charge over whole frames while released, and the disturbance during start-up.

    Start-up runs from SETTLE_S after VDD first passes floor_v to the first release.
    """
    spans = sampling_spans(time, vdd, rst_n, floor_v)
    if not spans:
        raise MeasureError("reset is never released with VDD above the floor")
    deviation = vref - SOURCE_V
    groups = frames(time, deviation, spans)
    if len(groups) < 2:
        raise MeasureError(f"{len(groups)} whole sample frames found on vref, at least 2 needed")
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in groups:
        inside |= (time >= start) & (time <= stop)
    charges = np.array([charge_into_source(time, deviation, start, stop) for start, stop in groups])
    period = float(np.median(np.diff([start for start, _ in groups])))

    powered = time[np.nonzero(vdd > floor_v)[0][0]] + SETTLE_S
    startup = (time > powered) & (time < time[spans[0][0]])
    if not startup.any():
        raise MeasureError("no start-up between the supply passing the floor and the first release")
    return {
        "high_mv": float(deviation[inside].max()) * 1e3,
        "low_mv": float(deviation[inside].min()) * 1e3,
        "startup_high_mv": float(deviation[startup].max()) * 1e3,
        "startup_low_mv": float(deviation[startup].min()) * 1e3,
        "charge_fc": float(np.median(charges)) * 1e15,
        "charge_least_fc": float(charges.min()) * 1e15,
        "charge_most_fc": float(charges.max()) * 1e15,
        "frames": len(groups),
        "period_ms": period * 1e3,
    }


def measure(waves):
    return measure_vref(signal(waves, "time"), signal(waves, "v(vdd)"),
                        signal(waves, "v(vref)"), signal(waves, "v(rst_n)"))


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m meas.vref RAW", file=sys.stderr)
        return 2
    return report("vref", lambda: (measure(read_raw(sys.argv[1])), []))


if __name__ == "__main__":
    sys.exit(main())
