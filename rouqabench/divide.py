"""Edge counts, division ratio and averages for the divider and the calibration path."""

import numpy as np

from .sim import SimError


def edges(values, name="edge"):
    """Edge times as a checked array: finite and strictly increasing."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise SimError(f"{name} times must be a flat list")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise SimError(f"{name} times must be finite and strictly increasing")
    return values


def period_counts(clock, divided, least=2):
    """Clock edges in each period (previous, next] of the divided signal."""
    clock = edges(clock, "clock")
    divided = edges(divided, "divided")
    if divided.size < least + 1:
        raise SimError(f"only {divided.size} divided edges, {least + 1} needed")
    if clock.size == 0 or clock[0] >= divided[0]:
        raise SimError("the clock edges start after the divided edges")
    after = np.searchsorted(clock, divided, side="right")
    return np.diff(after)


def ratio(clock, divided, least=2):
    """Mean division ratio over whole periods of the divided signal."""
    counts = period_counts(clock, divided, least)
    return float(np.mean(counts))


def is_exact(clock, divided, expected, least=2):
    """True when every period of the divided signal holds exactly the expected clock edges."""
    counts = period_counts(clock, divided, least)
    return bool(np.all(counts == expected))


def first_after(values, start, name="edge"):
    """The first edge later than start."""
    values = edges(values, name)
    later = values[values > start]
    if later.size == 0:
        raise SimError(f"no {name} after {start:.4g} s")
    return float(later[0])


def count_between(clock, start, stop):
    """Clock edges in (start, stop]."""
    clock = edges(clock, "clock")
    if not stop > start:
        raise SimError("an empty counting window")
    return int(np.count_nonzero((clock > start) & (clock <= stop)))


def lags(clock, divided):
    """Time from each divided edge back to the latest clock edge before it."""
    clock = edges(clock, "clock")
    divided = edges(divided, "divided")
    if divided.size == 0:
        raise SimError("no divided edges")
    index = np.searchsorted(clock, divided, side="left") - 1
    if np.any(index < 0):
        raise SimError("a divided edge comes before every clock edge")
    return divided - clock[index]


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise SimError("a waveform needs matching time and value arrays of two or more samples")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise SimError("a waveform has non-finite values or time running backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise SimError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(area / (stop - start))
