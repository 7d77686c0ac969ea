"""Pulse widths of the PFD outputs."""

import numpy as np

from .sim import SimError
from .wave import crossings


def pulses(time, value, level, start=None, stop=None):
    """Widths of the high pulses that both begin and end inside [start, stop]."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    low = time[0] if start is None else start
    high = time[-1] if stop is None else stop
    widths = []
    for rise in rises[(rises >= low) & (rises <= high)]:
        after = falls[falls > rise]
        if after.size and after[0] <= high:
            widths.append(after[0] - rise)
    return np.asarray(widths)


def mean_width(time, value, level, start=None, stop=None, least=1):
    """Mean high-pulse width in the window; a missing pulse is an error, not zero."""
    widths = pulses(time, value, level, start, stop)
    if widths.size < least:
        raise SimError(f"only {widths.size} whole pulses in the window, {least} needed")
    return float(np.mean(widths))


def net_width(time, up, dn, level, start=None, stop=None, least=1):
    """Mean up width minus mean dn width, positive while ref leads fb."""
    return (mean_width(time, up, level, start, stop, least)
            - mean_width(time, dn, level, start, stop, least))


def first_pulse(time, value, level, after):
    """Width of the first high pulse still high at or after the time after, from its rise to its fall.

    A pulse already high at the start of the record counts from there, so an output left set by an
    earlier edge reads as one long pulse.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    falls = crossings(time, value, level, "fall")
    falls = falls[falls >= after]
    if falls.size == 0:
        raise SimError(f"no pulse ends after {after * 1e9:.3f} ns")
    rises = crossings(time, value, level, "rise")
    rises = rises[rises < falls[0]]
    begin = rises[-1] if rises.size else time[0]
    if not rises.size and not value[0] >= level:
        raise SimError("a pulse ends that never began")
    return float(falls[0] - begin)


def clear_figures(time, up, dn, clear, level, since):
    """Outputs during clear and the first up and dn pulses after it falls.

    Returns the highest up or dn level while clear is high from the time since on, the time clear
    falls, and the widths of the first pulses after it. A clear that is not high after since, or
    never falls, is an error.
    """
    time = np.asarray(time, dtype=float)
    up, dn, clear = (np.asarray(value, dtype=float) for value in (up, dn, clear))
    for value in (up, dn, clear):
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise SimError("clear case: a waveform is missing samples or holds non-finite values")
    held = (clear >= level) & (time >= since)
    if not held.any():
        raise SimError(f"clear is not asserted after {since * 1e9:.3f} ns")
    falls = crossings(time, clear, level, "fall")
    if falls.size == 0:
        raise SimError("clear never falls")
    released = float(falls[-1])
    return {
        "held_v": float(max(up[held].max(), dn[held].max())),
        "released": released,
        "up": first_pulse(time, up, level, released),
        "dn": first_pulse(time, dn, level, released),
    }


def overlap_width(time, up, dn, level, start=None, stop=None, least=3):
    """Reset overlap of up and dn: the median over cycles of the shorter of the two pulses.

    Every cycle must hold one whole up and one whole dn pulse in the window.
    """
    ups = pulses(time, up, level, start, stop)
    dns = pulses(time, dn, level, start, stop)
    if ups.size != dns.size:
        raise SimError(f"{ups.size} up pulses against {dns.size} dn pulses in the window")
    if ups.size < least:
        raise SimError(f"only {ups.size} pulse pairs in the window, {least} needed")
    return float(np.median(np.minimum(ups, dns)))
