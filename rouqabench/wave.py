"""Edge times, periods, duty and skew from sampled waveforms."""

import numpy as np

from .sim import SimError


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge ('rise' or 'fall')."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise SimError("a waveform needs matching time and value arrays of two or more samples")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise SimError("a waveform has non-finite values or time running backwards")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(edges, start=None, stop=None):
    edges = np.asarray(edges)
    keep = np.ones(edges.shape, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def frequency(time, value, level, start=None, stop=None, least=3):
    """Mean frequency from rising edges inside [start, stop]."""
    edges = window(crossings(time, value, level, "rise"), start, stop)
    if edges.size < least:
        raise SimError(f"only {edges.size} rising edges in the window, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=None, stop=None, least=3):
    """Mean high time over mean period, from whole periods that start on a rising edge."""
    rises = window(crossings(time, value, level, "rise"), start, stop)
    falls = window(crossings(time, value, level, "fall"), start, stop)
    if rises.size < least:
        raise SimError(f"only {rises.size} rising edges in the window, {least} needed")
    return high_fraction(rises, falls)


def high_fraction(rises, falls):
    """Mean high time over mean period, from whole periods between consecutive rising edges."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise SimError("a period without exactly one falling edge")
        highs.append(inside[0] - first)
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def delay(reference, other, period):
    """Mean delay of each edge of other after the nearest preceding edge of reference, folded into [0, period)."""
    reference = np.asarray(reference)
    other = np.asarray(other)
    if reference.size < 2 or other.size < 2:
        raise SimError("too few edges to compare")
    shifts = []
    for edge in other:
        before = reference[reference <= edge]
        if before.size:
            shifts.append(edge - before[-1])
    if not shifts:
        raise SimError("no edge of the second signal follows one of the first")
    shifts = np.mod(np.asarray(shifts), period)
    # unwrap around the mean, so values near 0 and near one period average properly
    centre = shifts[0]
    shifts = centre + np.mod(shifts - centre + period / 2, period) - period / 2
    return float(np.mod(np.mean(shifts), period))
