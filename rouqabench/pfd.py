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
