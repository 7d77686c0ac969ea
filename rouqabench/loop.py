"""Closed-loop figures from the waveforms of a loop run."""

import numpy as np

from .sim import SimError
from .wave import crossings

LOCK_CYCLES = 20
CORRECTION_CYCLES = 4
POWER_CYCLES = 10


def _checked(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SimError("a waveform needs a time array of two or more samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise SimError("time is not finite or runs backwards")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise SimError(f"a waveform of {value.size} samples against {time.size} time points")
        if not np.all(np.isfinite(value)):
            raise SimError("a waveform holds non-finite samples")
        arrays.append(value)
    return time, arrays


def _period(ref_rises):
    if ref_rises.size < 2:
        raise SimError(f"only {ref_rises.size} reference edges")
    return float(np.median(np.diff(ref_rises)))


def phase_errors(ref_rises, fb_rises, stop=None):
    """e_k = fb rising minus ref rising, pairing each ref edge with the nearest fb edge.

    Ref edges later than stop minus half a period are dropped, because their fb edge may
    fall after the end of the run.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    period = _period(ref_rises)
    if fb_rises.size == 0:
        raise SimError("no fb rising edge")
    if stop is not None:
        ref_rises = ref_rises[ref_rises + period / 2 <= stop]
    after = np.clip(np.searchsorted(fb_rises, ref_rises), 1, max(fb_rises.size - 1, 1))
    before = after - 1
    later = fb_rises[np.minimum(after, fb_rises.size - 1)]
    earlier = fb_rises[before]
    nearest = np.where(np.abs(later - ref_rises) < np.abs(earlier - ref_rises), later, earlier)
    return ref_rises, nearest - ref_rises


def lock_error_ps(errors, cycles=LOCK_CYCLES):
    """Largest deviation of e_k from its mean over the last cycles, in ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise SimError(f"only {errors.size} reference cycles, {cycles} needed for the lock error")
    last = errors[-cycles:]
    return float(np.max(np.abs(last - last.mean())) * 1e12)


def start_error_ps(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise SimError("no reference cycle")
    return float(abs(errors[0]) * 1e12)


def vco_cycles(at, vco_rises):
    """VCO cycles elapsed at each time, interpolated between the rising edges around it."""
    at = np.asarray(at, dtype=float)
    vco_rises = np.asarray(vco_rises, dtype=float)
    index = np.searchsorted(vco_rises, at, side="right") - 1
    if vco_rises.size < 2 or np.any(index < 0) or np.any(index >= vco_rises.size - 1):
        raise SimError("the VCO waveform does not span the counted reference cycles")
    return index + (at - vco_rises[index]) / (vco_rises[index + 1] - vco_rises[index])


def count_error(ref_rises, vco_rises, n, cycles=LOCK_CYCLES):
    """Largest |VCO cycles in a reference cycle - n| over the last cycles.

    Cycles are counted by interpolating the VCO phase at each reference edge and rounding, so a
    VCO edge that sits within a picosecond of a reference edge cannot flip a count between n - 1
    and n + 1. A fractional excess that adds up to a whole cycle over the window counts as 1. The magnitude
    is returned, so a missing VCO edge counts against a limit of zero as much as an extra one.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < cycles + 1:
        raise SimError(f"only {max(ref_rises.size - 1, 0)} whole reference cycles, {cycles} needed for the count")
    phase = vco_cycles(ref_rises[-cycles - 1:], vco_rises)
    rounded = np.rint(np.diff(phase)).astype(int)
    slipped = abs(int(np.rint(phase[-1] - phase[0])) - int(rounded.sum())) > 0
    return int(max(np.max(np.abs(rounded - n)), int(slipped)))


def pump_charge(time, current, ref_rises, cycles=CORRECTION_CYCLES):
    """Charge into vctrl from the start of the run to midway through the cycle after the first cycles."""
    time, (current,) = _checked(time, current)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < cycles + 1:
        raise SimError(f"only {ref_rises.size} reference edges, {cycles + 1} needed for the pump charge")
    stop = ref_rises[cycles] - _period(ref_rises) / 2
    inside = time <= stop
    return float(np.trapezoid(current[inside], time[inside]))


def correction_sign(charge, first_error):
    """1 if the pump's net charge opposes the first phase error, else 0.

    With fb lagging (error > 0) the VCO must speed up, which takes positive charge into vctrl.
    """
    if not (np.isfinite(charge) and np.isfinite(first_error)):
        raise SimError("non-finite charge or phase error")
    if first_error == 0:
        raise SimError("the run starts without a phase error, so no correction can be judged")
    return int(charge * first_error > 0)


def power_mw(time, current, supply, ref_rises, cycles=POWER_CYCLES):
    """Mean supply power over the last cycles, in mW.

    current is the current that the supply delivers (positive); a negative mean means the
    sign was given the wrong way round and fails.
    """
    time, (current,) = _checked(time, current)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < cycles + 1:
        raise SimError(f"only {ref_rises.size} reference edges, {cycles + 1} needed for the power")
    start, stop = ref_rises[-cycles - 1], ref_rises[-1]
    if time[0] > start or time[-1] < stop:
        raise SimError("the supply current does not span the power window")
    inside = (time >= start) & (time <= stop)
    power = float(supply) * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not np.isfinite(power) or power < -1e-9:
        raise SimError(f"supply power of {power * 1e3:.4g} mW: the supply current has the wrong sign")
    return power * 1e3


def settling_ns(ref_rises, errors, tolerance=2e-12, cycles=LOCK_CYCLES):
    """Time from the first reference edge until e_k stays within tolerance of its final mean, in ns."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_rises.size != errors.size or errors.size < cycles:
        raise SimError("settling needs one error per reference edge and enough cycles")
    final = errors[-cycles:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size and outside[-1] >= errors.size - cycles:
        raise SimError(f"the phase has not settled within {tolerance * 1e12:g} ps by the end of the run")
    settled = outside[-1] + 1 if outside.size else 0
    return float((ref_rises[settled] - ref_rises[0]) * 1e9)


def figures(time, ref, fb, vco, pump, supply_current, vdd, n, level=None):
    """The closed-loop figures of one run.

    pump is the current into vctrl (through the sense source) and supply_current the current
    that the supply delivers; vco is one VCO output, counted on its rising edges.
    """
    time, (ref, fb, vco, pump, supply_current) = _checked(time, ref, fb, vco, pump, supply_current)
    level = vdd / 2 if level is None else level
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")
    vco_rises = crossings(time, vco, level, "rise")
    paired, errors = phase_errors(ref_rises, fb_rises, stop=time[-1])

    charge = pump_charge(time, pump, paired)
    return {
        "lock_error_ps": lock_error_ps(errors),
        "start_error_ps": start_error_ps(errors),
        "count_error": count_error(paired, vco_rises, n),
        "correction_sign": correction_sign(charge, errors[0]),
        "power_mw": power_mw(time, supply_current, vdd, paired),
        "correction_charge_fc": charge * 1e15,
        "settled_error_ps": float(errors[-LOCK_CYCLES:].mean() * 1e12),
    }
