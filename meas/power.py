"""Average supply power over four frames after release, by block."""
import sys

import numpy as np

from .figures import run
from .raw import signal
from .ramp import release_events
from .wave import MeasureError, relative_crossings

FRAMES = 4
BLOCKS = ("osc", "ctrl", "por", "core")


def average(time, value, start, stop):
    """Time average of a sampled waveform between two instants, by trapezoids."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def measure(waves):
    time = signal(waves, "time")
    vdd = signal(waves, "v(vdd)")
    events = release_events(time, vdd, signal(waves, "v(rst_n)"))
    if not events:
        raise MeasureError("reset never released")

    # a frame starts where the header turns on
    starts = relative_crossings(time, signal(waves, "v(hdr_n)"), vdd, 0.5, "fall")
    starts = starts[starts > events[0]]
    if starts.size < FRAMES + 1:
        raise MeasureError(f"only {starts.size} frame starts after release, {FRAMES + 1} needed")
    begin, end = starts[0], starts[FRAMES]

    figures = {}
    for block in BLOCKS:
        power = vdd * signal(waves, f"i(vi_{block})")
        figures[f"{block}_nw"] = average(time, power, begin, end) * 1e9
    figures["avg_nw"] = sum(figures[f"{block}_nw"] for block in BLOCKS)
    frame = (end - begin) / FRAMES
    figures["frame_ms"] = frame * 1e3
    figures["sample_pj"] = figures["core_nw"] * 1e-9 * frame * 1e12
    return figures, []


def main():
    return run("power", measure)


if __name__ == "__main__":
    sys.exit(main())
