"""Charge-pump current mismatch and settling of preset and start-up."""

import numpy as np

from .sim import SimError


def worst_mismatch(vctrl, i_up, i_dn):
    """Largest |i_up - i_dn| over the sweep, with the control voltage where it occurs."""
    vctrl, i_up, i_dn = (np.asarray(x, dtype=float) for x in (vctrl, i_up, i_dn))
    if vctrl.size == 0 or not (vctrl.shape == i_up.shape == i_dn.shape):
        raise SimError("mismatch needs equal, non-empty sweeps of vctrl, up and down current")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise SimError("a pump current is not finite")
    gap = np.abs(i_up - i_dn)
    index = int(np.argmax(gap))
    return float(gap[index]), float(vctrl[index])


def settle_time(time, value, target, tolerance, start=0.0):
    """Time from start after which value stays within tolerance of target.

    A waveform that ends outside the band has not settled and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise SimError("settling needs matching, finite time and value arrays")
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        raise SimError(f"not settled: ends at {value[-1]:.4g} against {target:.4g} +- {tolerance:.3g}")
    last = np.nonzero(outside)[0]
    settled_at = time[last[-1] + 1] if last.size else time[0]
    return float(max(settled_at - start, 0.0))
