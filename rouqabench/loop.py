"""Closed-loop figures from the waveforms of a loop run.

The phase error e_k is t(fb) - t(ref) at the k-th reference edge, positive when fb lags. Every figure
below is defined so that a loop which stops correcting, or corrects only a little, fails it.
"""

import numpy as np

from .sim import SimError
from .wave import crossings

LOCK_CYCLES = 20
CORRECTION_CYCLES = 4
WINDOW_CYCLES = 10
POWER_CYCLES = 10
# The shares were set on the pump of the previous revision, which gave 27 to 67 % of Icp a picosecond
# near lock at tt. A dead loop, a reversed pump or a charge of a few electrons fails them by far.
CHARGE_SHARE = 0.3
MOVE_SHARE = 0.1
# share of the linear model's closure over the window that the transistor run must reach
MODEL_SHARE = 0.5
LEAST_OFFSET = 5e-12
LEAST_SUPPLY_CURRENT = 1e-6
# fb drift a reference cycle before release, as a share of the period (0.25 ps at 400 MHz)
RELEASE_DRIFT = 1e-4
# how far the transistor run's error may leave the span between its start and its settled error
BAND_MARGIN = 5e-12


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


def _errors(errors, least=1):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < least:
        raise SimError(f"only {errors.size} phase errors, {least} needed")
    if not np.all(np.isfinite(errors)):
        raise SimError("a phase error is not finite")
    return errors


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
    """Largest |e_k| over the last cycles, in ps, static offset included.

    A loop that holds fb at any fixed offset shows that offset here.
    """
    errors = _errors(errors, cycles)
    return float(np.max(np.abs(errors[-cycles:])) * 1e12)


def largest_error_ps(errors):
    """Largest |e_k| over a whole run, in ps."""
    return float(np.max(np.abs(_errors(errors))) * 1e12)


def lock_figure_ps(settling_errors, offset):
    """The lock figure in ps: the settling run's largest |e_k| over its last cycles, or the static
    offset where that is larger."""
    if not np.isfinite(offset):
        raise SimError("the static offset is not finite")
    return max(lock_error_ps(settling_errors), abs(offset) * 1e12)


def residual_ps(errors, offset):
    """How far the last error of a run still lies from the static offset, in ps."""
    if not np.isfinite(offset):
        raise SimError("the static offset is not finite")
    return float((_errors(errors)[-1] - offset) * 1e12)


def settled_error(errors, cycles=LOCK_CYCLES):
    """Mean e_k over the last cycles, in s."""
    return float(_errors(errors, cycles)[-cycles:].mean())


def cycle_charges(time, current, ref_rises):
    """Charge into vctrl in each reference cycle, a cycle being half a period either side of its ref edge.

    The first cycle may begin before the waveform does and is then counted from its start.
    """
    time, (current,) = _checked(time, current)
    ref_rises = np.asarray(ref_rises, dtype=float)
    half = _period(ref_rises) / 2
    if ref_rises[-1] + half > time[-1] or ref_rises[0] + half < time[0]:
        raise SimError("the pump current does not span every reference cycle")
    charges = []
    for edge in ref_rises:
        inside = (time >= edge - half) & (time <= edge + half)
        charges.append(np.trapezoid(current[inside], time[inside]))
    return np.asarray(charges)


def zero_charge_error(errors, charges):
    """The error at which the pump's net charge a cycle vanishes, in s: the loop's static offset.

    A phase step leaves vctrl where it started, so the cycle charge must change sign while the loop
    settles, and it does so where the error passes the static offset. The error is interpolated
    linearly between the two cycles of the last sign change. The pump's gain near lock can be a small
    share of Icp, so the charge is never scaled to an error by Icp.
    """
    errors = _errors(errors, 2)
    charges = _errors(charges, 2)
    if charges.size != errors.size:
        raise SimError(f"{charges.size} cycle charges against {errors.size} phase errors")
    index = last_sign_change(charges)
    share = charges[index] / (charges[index] - charges[index + 1])
    return float(errors[index] + share * (errors[index + 1] - errors[index]))


def last_sign_change(charges):
    """Index of the cycle after which the cycle charge last changes sign."""
    charges = _errors(charges, 2)
    turns = np.nonzero(charges[:-1] * charges[1:] < 0)[0]
    if turns.size == 0:
        raise SimError("the cycle charge never changes sign, so the run does not bracket its static offset")
    return int(turns[-1])


def start_error_ps(errors):
    return float(abs(_errors(errors)[0]) * 1e12)


def vco_cycles(at, vco_rises):
    """VCO cycles elapsed at each time, interpolated between the rising edges around it."""
    at = np.asarray(at, dtype=float)
    vco_rises = np.asarray(vco_rises, dtype=float)
    index = np.searchsorted(vco_rises, at, side="right") - 1
    if vco_rises.size < 2 or np.any(index < 0) or np.any(index >= vco_rises.size - 1):
        raise SimError("the VCO waveform does not span the counted fb edges")
    return index + (at - vco_rises[index]) / (vco_rises[index + 1] - vco_rises[index])


def fb_per_ref_error(ref_rises, fb_rises, stop):
    """Largest |fb edges in a reference cycle - 1|, a cycle being half a period either side of its ref edge.

    Only cycles that end before stop count. An fb edge a few ps either side of its ref edge then
    falls in one cycle.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    period = _period(ref_rises)
    if fb_rises.size == 0:
        raise SimError("no fb rising edge")
    whole = ref_rises[ref_rises + period / 2 <= stop]
    if whole.size == 0:
        raise SimError("no whole reference cycle before the end of the run")
    low = np.searchsorted(fb_rises, whole - period / 2, side="left")
    high = np.searchsorted(fb_rises, whole + period / 2, side="left")
    return int(np.max(np.abs(high - low - 1)))


def count_error(ref_rises, fb_rises, vco_rises, n, stop):
    """Worst count fault: VCO cycles between consecutive fb edges against n, and fb edges per ref cycle.

    The VCO phase is interpolated at each fb edge and each difference rounded, so a VCO edge within
    a picosecond of an fb edge cannot flip a count. A fractional excess that adds up to a whole cycle
    over the run counts as 1. The magnitude is returned, so a missing edge counts as much as an extra one.
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_rises = fb_rises[fb_rises <= stop]
    if fb_rises.size < 2:
        raise SimError(f"only {fb_rises.size} fb edges, two or more needed for the count")
    phase = vco_cycles(fb_rises, vco_rises)
    rounded = np.rint(np.diff(phase)).astype(int)
    slipped = int(abs(int(np.rint(phase[-1] - phase[0])) - int(rounded.sum())) > 0)
    per_fb = int(np.max(np.abs(rounded - n)))
    return max(per_fb, slipped, fb_per_ref_error(ref_rises, fb_rises, stop))


def pump_charge(time, current, ref_rises, cycles=CORRECTION_CYCLES):
    """Charge into vctrl over the first cycles, each cycle half a period either side of its ref edge."""
    time, (current,) = _checked(time, current)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < cycles + 1:
        raise SimError(f"only {ref_rises.size} reference edges, {cycles + 1} needed for the pump charge")
    half = _period(ref_rises) / 2
    start, stop = ref_rises[0] - half, ref_rises[cycles] - half
    if time[0] > start + half or time[-1] < stop:
        raise SimError("the pump current does not span the first reference cycles")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside], time[inside]))


def correction(time, current, ref_rises, errors, settled, icp, predicted=None, drift=0.0, cycles=CORRECTION_CYCLES,
               window=WINDOW_CYCLES):
    """Whether the pump corrects the error and the error follows, as correction_sign (1 or 0).

    With d_k = e_k - settled, an ideal pump of current icp delivers icp * (d_0 + ... + d_(cycles-1))
    over the first cycles; the pump's own mismatch is what holds the loop at settled, so it drops
    out. The charge must reach CHARGE_SHARE of that, same sign included.

    Without predicted, d must also have closed by MOVE_SHARE of d_0 at the last cycle of the window.
    With predicted, the linear model's d at that cycle from the same d_0, the closure counts only
    what the VCO did not do by itself: drift, the change of e a cycle measured before release, is
    taken out, and what is left must reach MODEL_SHARE of the model's closure.
    """
    errors = _errors(errors, window)
    if not (np.isfinite(settled) and np.isfinite(icp) and icp > 0):
        raise SimError("settled error and pump current must be finite, and the current positive")
    offset = errors - settled
    if abs(offset[0]) < LEAST_OFFSET:
        raise SimError(f"the run starts {offset[0] * 1e12:.3g} ps from its settled error, "
                       f"under the {LEAST_OFFSET * 1e12:g} ps needed to judge a correction")
    charge = pump_charge(time, current, ref_rises, cycles)
    ideal = icp * float(offset[:cycles].sum())
    if ideal * offset[0] <= 0:
        raise SimError("the error crosses its settled value within the charge window")
    charge_share = charge / ideal
    move_share = float((offset[0] - offset[window - 1]) / offset[0])
    result = {"charge_share": charge_share, "move_share": move_share, "charge_fc": charge * 1e15}
    if predicted is None:
        result["correction_sign"] = int(charge_share >= CHARGE_SHARE and move_share >= MOVE_SHARE)
        return result

    if not (np.isfinite(predicted) and np.isfinite(drift)):
        raise SimError("the model's end error and the drift must be finite")
    expected = offset[0] - predicted
    if expected * offset[0] <= 0 or abs(expected) < 0.05 * abs(offset[0]):
        raise SimError(f"the model closes {expected * 1e12:.3g} ps of a {offset[0] * 1e12:.3g} ps start, "
                       "too little to judge the run against")
    closed = offset[0] - (offset[window - 1] - drift * (window - 1))
    result["model_share"] = float(closed / expected)
    result["correction_sign"] = int(charge_share >= CHARGE_SHARE and result["model_share"] >= MODEL_SHARE)
    return result


def release_drift(vco_rises, release, span, n, period):
    """Change of t(fb) - t(ref) a reference cycle that the VCO gives by itself, in s, from its rising
    edges over the span before release.

    n VCO cycles make one fb cycle, so a VCO that runs fast by a share x moves fb earlier by about
    x times the period each cycle (a negative drift).
    """
    rises = np.asarray(vco_rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise SimError("VCO edge times must be finite and rise strictly")
    if not (span > 0 and n > 0 and period > 0):
        raise SimError("span, n and period must be positive")
    rises = rises[(rises >= release - span) & (rises <= release)]
    if rises.size < 8:
        raise SimError(f"only {rises.size} VCO edges in the {span * 1e9:g} ns before release, 8 needed")
    if rises[-1] - rises[0] < span / 2:
        raise SimError("the VCO edges cover under half the span before release")
    vco_period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(n * vco_period - period)


def check_release_drift(drift, period, limit=RELEASE_DRIFT):
    """Fails when fb drifts by more than limit of the period a cycle before release."""
    if not (np.isfinite(drift) and period > 0):
        raise SimError("the drift before release is not finite")
    if abs(drift) > limit * period:
        raise SimError(f"fb drifts {drift * 1e12:+.3f} ps a cycle before release ({drift / period * 100:+.4f} %), "
                       f"over the {limit * period * 1e12:.3g} ps ({limit * 100:g} %) allowed")


def check_transistor_run(count, errors, settled, margin=BAND_MARGIN):
    """Fails on a lost count, or when an error leaves the span from the start to the settled error by
    more than margin."""
    errors = _errors(errors, 2)
    if not np.isfinite(settled):
        raise SimError("the settled error is not finite")
    if count != 0:
        raise SimError(f"the transistor run lost its count (count error {count})")
    low, high = min(errors[0], settled) - margin, max(errors[0], settled) + margin
    outside = np.nonzero((errors < low) | (errors > high))[0]
    if outside.size:
        index = outside[0]
        raise SimError(f"the transistor run's error reaches {errors[index] * 1e12:.2f} ps at cycle {index}, "
                       f"outside {low * 1e12:.2f} to {high * 1e12:.2f} ps (start and settled error, "
                       f"{margin * 1e12:g} ps margin)")


def power_mw(time, current, supply, ref_rises, cycles=POWER_CYCLES):
    """Mean supply power over the last cycles, in mW.

    current is the current that the supply delivers (positive). A mean under LEAST_SUPPLY_CURRENT
    means the supply current is missing, zero or of the wrong sign, and fails.
    """
    time, (current,) = _checked(time, current)
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < cycles + 1:
        raise SimError(f"only {ref_rises.size} reference edges, {cycles + 1} needed for the power")
    if not supply > 0:
        raise SimError("the supply voltage must be positive")
    start, stop = ref_rises[-cycles - 1], ref_rises[-1]
    if time[0] > start or time[-1] < stop:
        raise SimError("the supply current does not span the power window")
    inside = (time >= start) & (time <= stop)
    mean = float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    if not mean >= LEAST_SUPPLY_CURRENT:
        raise SimError(f"mean supply current of {mean * 1e6:.4g} uA: missing, zero or of the wrong sign")
    return float(supply) * mean * 1e3


def settling_ns(ref_rises, errors, tolerance=2e-12, cycles=LOCK_CYCLES, final=None):
    """Time from the first reference edge until e_k stays within tolerance of final, in ns.

    final is the mean of the last cycles unless given, for example as the static offset.
    """
    ref_rises = np.asarray(ref_rises, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_rises.size != errors.size or errors.size < cycles:
        raise SimError("settling needs one error per reference edge and enough cycles")
    if final is None:
        final = errors[-cycles:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size and outside[-1] >= errors.size - cycles:
        raise SimError(f"the phase has not settled within {tolerance * 1e12:g} ps by the end of the run")
    settled = outside[-1] + 1 if outside.size else 0
    return float((ref_rises[settled] - ref_rises[0]) * 1e9)


def frequency_trend(rises, span):
    """Fractional frequency change per second, from a line through the periods of the last span of rising edges."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise SimError("edge times must be finite and rise strictly")
    if rises.size == 0 or not span > 0:
        raise SimError("no edges, or a span that is not positive")
    rises = rises[rises >= rises[-1] - span]
    if rises.size < 8:
        raise SimError(f"only {rises.size} edges in the last {span * 1e9:g} ns, 8 needed for a trend")
    periods = np.diff(rises)
    slope = np.polyfit(rises[1:] - rises[-1], periods, 1)[0]
    return float(-slope / periods.mean())


def aitken(means, least=0.0):
    """Where three equally spaced means of a settling quantity go: the last one plus its geometric remainder.

    A mean whose steps are least or less, or turn back, is taken as it is, and the remainder is
    capped at nine steps.
    """
    means = np.asarray(means, dtype=float)
    if means.shape != (3,) or not np.all(np.isfinite(means)):
        raise SimError("three finite means are needed")
    step, previous = means[2] - means[1], means[1] - means[0]
    if min(abs(step), abs(previous)) <= least or previous * step <= 0:
        return float(means[2])
    ratio = min(step / previous, 0.9)
    return float(means[2] + step * ratio / (1 - ratio))


def figures(time, ref, fb, vco, pump, supply_current, vdd, n, level=None, icp=None):
    """The closed-loop figures of one run that holds the whole loop.

    pump is the current into vctrl and supply_current the current that the supply delivers; vco is
    one VCO output, counted on its rising edges. Without icp the pump current is taken as the largest
    pump current in the first reference cycle, which a start of 100 ps or more holds at its full value.
    The correction is judged against the run's own zero-charge error.
    """
    time, (ref, fb, vco, pump, supply_current) = _checked(time, ref, fb, vco, pump, supply_current)
    level = vdd / 2 if level is None else level
    ref_rises = crossings(time, ref, level, "rise")
    fb_rises = crossings(time, fb, level, "rise")
    vco_rises = crossings(time, vco, level, "rise")
    paired, errors = phase_errors(ref_rises, fb_rises, stop=time[-1])
    if icp is None:
        half = _period(paired) / 2
        first = (time >= paired[0] - half) & (time <= paired[0] + half)
        icp = float(np.max(np.abs(pump[first])))
    settled = zero_charge_error(errors, cycle_charges(time, pump, paired))
    result = {
        "lock_error_ps": max(lock_error_ps(errors), abs(settled) * 1e12),
        "start_error_ps": start_error_ps(errors),
        "count_error": count_error(paired, fb_rises, vco_rises, n, time[-1]),
        "power_mw": power_mw(time, supply_current, vdd, paired),
        "settled_error_ps": settled * 1e12,
    }
    result.update(correction(time, pump, paired, errors, settled, icp))
    return result

