"""Threshold crossings and levels on sampled waveforms."""
import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(time, value, level, edge):
    """Interpolated times where value crosses level; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    time = np.asarray(time, dtype=float)
    delta = np.asarray(value, dtype=float) - level
    before, after = delta[:-1], delta[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def relative_crossings(time, value, supply, share, edge):
    """Crossings of value through a share of the supply, for logic that follows VDD."""
    return crossings(time, np.asarray(value) - share * np.asarray(supply), 0.0, edge)


def first_after(times, start):
    later = times[times >= start]
    return later[0] if later.size else None


def at(time, value, when):
    return float(np.interp(when, time, value))
