"""Linear model of the charge-pump loop: open-loop gain, jitter transfer, bandwidth and peaking."""

import numpy as np

from .sim import SimError

REFERENCE_PERIOD = 2.5e-9
GRID = np.logspace(5, 9, 1601)
COARSE = np.logspace(5, 9, 401)


def open_loop(frequency, r, c1, c2, icp, kvco, n, delay=REFERENCE_PERIOD / 2):
    """G(j2πf) with Kvco in Hz/V; delay is the PFD's sampling delay (half a reference period)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    cs = c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))
    return icp * impedance * kvco / (n * s) * np.exp(-s * delay)


def jitter_transfer(frequency, *args, **kwargs):
    gain = open_loop(frequency, *args, **kwargs)
    return gain / (1 + gain)


def response(r, c1, c2, icp, kvco, n, delay=REFERENCE_PERIOD / 2):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB of the jitter transfer."""
    values = (r, c1, c2, icp, kvco, n)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise SimError(f"loop parameters must be positive and finite, not {values}")
    level = lambda f: 20 * np.log10(np.abs(jitter_transfer(f, *values, delay=delay)))
    grid = level(GRID)
    above = np.nonzero(grid >= -3)[0]
    if above.size == 0 or above[-1] == GRID.size - 1 or grid[0] < -0.5:
        raise SimError("the -3 dB point of the jitter transfer is outside 0.1 to 1000 MHz")

    # refine the last -3 dB crossing and the peak
    low, high = GRID[above[-1]], GRID[above[-1] + 1]
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if level(middle) >= -3 else (low, middle)
    peak_index = int(np.argmax(grid))
    span = GRID[max(peak_index - 1, 0)], GRID[min(peak_index + 1, GRID.size - 1)]
    fine = np.logspace(np.log10(span[0]), np.log10(span[1]), 401)
    peaking = max(float(level(fine).max()), 0.0)
    return float(low), peaking


def phase_step(r, c1, c2, icp, kvco, n, start, cycles, period=REFERENCE_PERIOD):
    """Phase error t(fb) - t(ref) at each of the first cycles reference edges after a phase step, in s.

    The loop starts at rest with fb start seconds from its settled error, the filter charged evenly
    and the VCO on frequency. At each reference edge the pump puts icp times the error onto vctrl as
    one charge packet, and between edges the filter and the VCO run as the linear model has them.
    Kvco is in Hz/V, and the VCO runs at n / period.
    """
    values = (r, c1, c2, icp, kvco, n, period)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise SimError(f"loop parameters must be positive and finite, not {values}")
    if not np.isfinite(start) or int(cycles) != cycles or cycles < 1:
        raise SimError(f"a phase step needs a finite start and a whole number of cycles, not {start}, {cycles}")

    # vctrl splits into the charge-weighted mean of both capacitors and the difference across R
    total = c1 + c2
    rate = total / (r * c1 * c2)
    decay = np.exp(-rate * period)
    shift = kvco * period / n
    mean = difference = 0.0
    error = float(start)
    errors = []
    for _ in range(int(cycles)):
        errors.append(error)
        charge = icp * error
        mean += charge / total
        difference += charge / c2
        area = mean * period + c1 / total * difference * (1 - decay) / rate
        error -= shift * area
        difference *= decay
    return np.asarray(errors)


def spread_cases(gains=(0.7, 1.0, 1.35), r_scales=(0.8, 1.0, 1.2), c_scales=(0.8, 1.0, 1.2), icp_tracks_r=True):
    """Loop gain, R scale, C scale and Icp scale of each case.

    The pump reference is a fraction of vdd across the same resistor type as R, so Icp
    moves as 1/R unless icp_tracks_r is False.
    """
    for gain in gains:
        for r_scale in r_scales:
            for c_scale in c_scales:
                icp_scale = gain / r_scale if icp_tracks_r else gain
                yield gain, r_scale, c_scale, icp_scale


def spread(r, c1, c2, icp, kvco, n, icp_tracks_r=True, delay=REFERENCE_PERIOD / 2):
    """Lowest and highest bandwidth (Hz) and largest peaking (dB) over the spread cases."""
    results = []
    for _, r_scale, c_scale, icp_scale in spread_cases(icp_tracks_r=icp_tracks_r):
        results.append(response(r * r_scale, c1 * c_scale, c2 * c_scale, icp * icp_scale, kvco, n, delay))
    results = np.array(results)
    return float(results[:, 0].min()), float(results[:, 0].max()), float(results[:, 1].max())


def _coarse(r, c1, c2, icp, kvco, n, delay, chunk=4000):
    """Bandwidth and peaking of many candidates at once, on a coarse grid, for the search."""
    bandwidth = np.empty(len(r))
    peaking = np.empty(len(r))
    step = COARSE[1] / COARSE[0]
    for first in range(0, len(r), chunk):
        part = slice(first, first + chunk)
        values = [np.asarray(x, dtype=float)[part, None] for x in (r, c1, c2, icp)]
        level = 20 * np.log10(np.abs(jitter_transfer(COARSE, *values, kvco, n, delay=delay)))
        last = COARSE.size - 1 - np.argmax((level >= -3)[:, ::-1], axis=-1)
        last = np.minimum(last, COARSE.size - 2)
        at = np.take_along_axis(level, last[:, None], -1)[:, 0]
        below = np.take_along_axis(level, last[:, None] + 1, -1)[:, 0]
        bandwidth[part] = COARSE[last] * step ** ((at + 3) / (at - below))
        peaking[part] = level.max(axis=-1)
    return bandwidth, peaking


def search(kvco, n, target=9.6e6, peaking_nominal=0.8, bw_range=(5e6, 15e6), peaking_spread=1.5,
           icp_codes=range(3, 11), r_max=10e3, icp_tracks_r=True, delay=REFERENCE_PERIOD / 2, closeness=0.03,
           least_margin=1.1):
    """R, C1, C2 and pump code for a measured Kvco.

    A candidate must land within closeness of the target bandwidth with nominal peaking below
    peaking_nominal, and keep least_margin on every limit over the spread. Of those, the one
    with the least capacitance wins, because C1 sets the area of the macro. R stays below r_max
    for its noise, and the pump codes leave the band table room on both sides.
    """
    resistors = np.round(np.geomspace(2e3, r_max, 41), -2)
    capacitors = np.arange(8, 65, 2) * 1e-12
    ratios = np.array([20, 25, 30, 35, 40, 50, 60])
    codes = np.asarray(list(icp_codes))
    grid = np.meshgrid(resistors, capacitors, ratios, codes, indexing="ij")
    r, c1, ratio, code = (x.ravel() for x in grid)
    c2 = c1 / ratio
    icp = 15e-6 + 3e-6 * code

    bandwidth, peaking = _coarse(r, c1, c2, icp, kvco, n, delay)
    keep = np.nonzero((np.abs(bandwidth / target - 1) <= closeness) & (peaking <= peaking_nominal))[0]
    cases = np.array(list(spread_cases(icp_tracks_r=icp_tracks_r)))
    low = np.full(keep.size, np.inf)
    high = np.zeros(keep.size)
    worst = np.zeros(keep.size)
    for _, r_scale, c_scale, icp_scale in cases:
        case_bw, case_peak = _coarse(r[keep] * r_scale, c1[keep] * c_scale, c2[keep] * c_scale,
                                     icp[keep] * icp_scale, kvco, n, delay)
        low, high, worst = np.minimum(low, case_bw), np.maximum(high, case_bw), np.maximum(worst, case_peak)
    margin = np.minimum(np.minimum(low / bw_range[0], bw_range[1] / high), peaking_spread / worst)
    passing = keep[margin >= least_margin]
    if passing.size == 0:
        raise SimError(f"no filter meets the bandwidth and peaking limits for Kvco {kvco / 1e9:.2f} GHz/V")
    order = np.lexsort((np.abs(bandwidth[passing] / target - 1), c1[passing] + c2[passing]))
    index = passing[order[0]]

    bw, peak = response(r[index], c1[index], c2[index], icp[index], kvco, n, delay)
    low, high, worst = spread(r[index], c1[index], c2[index], icp[index], kvco, n, icp_tracks_r, delay)
    return {"r": float(r[index]), "c1": float(c1[index]), "c2": float(c2[index]), "icp": float(icp[index]),
            "icp_code": int(code[index]), "bw": bw, "peaking": peak, "bw_min": low, "bw_max": high,
            "peaking_max": worst}


# least start error against which a trajectory difference is judged
LEAST_START = 5e-12


def trajectory_error_pct(measured, modelled):
    """Largest cycle-by-cycle difference of two phase-error trajectories, in % of the measured start.

    Both are t(fb) - t(ref) at the same reference edges from the same start, so they must be of equal
    length. A start under LEAST_START cannot scale the difference and fails.
    """
    arrays = []
    for name, values in (("measured", measured), ("modelled", modelled)):
        if values is None:
            raise SimError(f"the {name} trajectory is missing")
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise SimError(f"the {name} trajectory holds {values.size} phase errors, two or more needed")
        if not np.all(np.isfinite(values)):
            raise SimError(f"the {name} trajectory holds a phase error that is not finite")
        arrays.append(values)
    measured, modelled = arrays
    if measured.size != modelled.size:
        raise SimError(f"{measured.size} measured phase errors against {modelled.size} modelled")
    if abs(measured[0]) < LEAST_START:
        raise SimError(f"a start error of {measured[0] * 1e12:.3g} ps is under the {LEAST_START * 1e12:g} ps needed")
    return float(np.max(np.abs(modelled - measured)) / abs(measured[0]) * 100)
