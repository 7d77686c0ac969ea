"""Lock decision, quadrature error, duty and edge shift for the divide-by-2 and its buffers."""

import numpy as np

from . import wave
from .sim import SimError


def _edges(edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least or not np.all(np.isfinite(edges)):
        raise SimError(f"need {least} or more finite edge times, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise SimError("edge times must rise strictly")
    return edges


def lock_state(edges, injection_hz, period_tolerance=0.01, drift_tolerance=0.02, least=8):
    """Periods and phase drift of divider output edges against the injection.

    Locked means every output period equals two injection periods within period_tolerance,
    and the output edge phase, taken modulo two injection periods, spreads by less than
    drift_tolerance of the output period over the window. A beat at any offset shows up in
    one test or the other: a large one in the periods, a small one as phase drift.
    """
    if not injection_hz > 0:
        raise SimError("injection frequency must be positive")
    edges = _edges(edges, least)
    target = 2.0 / injection_hz
    periods = np.diff(edges)
    period_error = float(np.max(np.abs(periods / target - 1)))
    phase = np.mod(edges, target) / target
    # unwrap about the first edge, so a phase near 0 and near 1 count as close
    phase = np.mod(phase - phase[0] + 0.5, 1.0) - 0.5
    drift = float(np.max(phase) - np.min(phase))
    return {
        "locked": period_error < period_tolerance and drift < drift_tolerance,
        "period_error": period_error,
        "drift": drift,
        "frequency_hz": (edges.size - 1) / (edges[-1] - edges[0]),
    }


def locked(edges, injection_hz, **limits):
    return lock_state(edges, injection_hz, **limits)["locked"]


def _spacing(first, second, period):
    return wave.delay(first, second, period) / period * 360.0


def quadrature_error(i_edges, q_edges, ib_edges, qb_edges):
    """Worst deviation from 90 degrees of the spacings I to Q, Q to IB, IB to QB and QB to I.

    Q must lag I. Returns the signed worst deviation in degrees and the four spacings.
    """
    sets = [_edges(edges, 3) for edges in (i_edges, q_edges, ib_edges, qb_edges)]
    period = float(np.mean(np.diff(sets[0])))
    for edges in sets[1:]:
        other = float(np.mean(np.diff(edges)))
        if abs(other / period - 1) > 0.01:
            raise SimError("the four outputs do not share one frequency")
    spacings = [_spacing(sets[k], sets[(k + 1) % 4], period) for k in range(4)]
    closure = np.mod(sum(spacings) + 180.0, 360.0) - 180.0
    if abs(closure) > 1.0:
        raise SimError(f"spacings {spacings} do not close around one period")
    deviations = [value - 90.0 for value in spacings]
    worst = max(deviations, key=abs)
    return worst, spacings


def duty_pct(time, value, level, start=None, stop=None):
    return 100.0 * wave.duty(time, value, level, start, stop)


def shift(before, after, period):
    """Mean signed move of each edge of after from the nearest edge of before, in (-period/2, period/2]."""
    before = _edges(before, 2)
    after = _edges(after, 2)
    if not period > 0:
        raise SimError("period must be positive")
    moves = []
    for edge in after:
        nearest = before[np.argmin(np.abs(before - edge))]
        moves.append(edge - nearest)
    moves = np.asarray(moves)
    moves = np.mod(moves + period / 2, period) - period / 2
    return float(np.mean(moves))
