"""Band coverage, overlap, steps and local gain from a VCO tuning table."""

import numpy as np

from .sim import SimError


class Table:
    """Frequencies in Hz, one row per band code and one column per control voltage."""

    def __init__(self, volts, bands, freqs):
        self.volts = np.asarray(volts, dtype=float)
        self.bands = [int(band) for band in bands]
        self.freqs = np.asarray(freqs, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 3:
            raise SimError("a tuning table needs three or more control voltages")
        if not np.all(np.diff(self.volts) > 0):
            raise SimError("control voltages must rise along a row")
        if len(self.bands) < 2 or sorted(self.bands) != list(range(min(self.bands), max(self.bands) + 1)):
            raise SimError("a tuning table needs two or more consecutive band codes")
        if self.freqs.shape != (len(self.bands), self.volts.size):
            raise SimError(f"tuning table is {self.freqs.shape}, expected {(len(self.bands), self.volts.size)}")
        if not np.all(np.isfinite(self.freqs)) or np.any(self.freqs <= 0):
            raise SimError("tuning table holds a missing or non-positive frequency")

    def row(self, band):
        return self.freqs[self.bands.index(band)]

    def pairs(self):
        order = sorted(self.bands)
        return list(zip(order[:-1], order[1:]))


def overlaps_pct(table):
    """Overlap of each adjacent pair (code, code+1) as a percent of the faster band's bottom.

    A higher code is the slower band, so its top must reach past the bottom of the one below it.
    A gap comes out negative.
    """
    result = {}
    for fast, slow in table.pairs():
        bottom = table.row(fast).min()
        top = table.row(slow).max()
        result[(fast, slow)] = 100.0 * (top - bottom) / bottom
    return result


def steps_pct(table, volt):
    """Frequency ratio of each adjacent pair at one control voltage, as a percent above 1."""
    result = {}
    for fast, slow in table.pairs():
        ratio = np.interp(volt, table.volts, table.row(fast)) / np.interp(volt, table.volts, table.row(slow))
        result[(fast, slow)] = 100.0 * (ratio - 1.0)
    return result


def fine_ranges_pct(table):
    return {band: 100.0 * (table.row(band).max() / table.row(band).min() - 1.0) for band in table.bands}


def local_kvco(table, band):
    """Slope df/dV at every control voltage (second-order differences, also at the ends)."""
    return np.gradient(table.row(band), table.volts, edge_order=2)


def kvco_ratios(table, band, mid):
    """Local slope over the slope at mid, at every control voltage of the row."""
    slope = local_kvco(table, band)
    centre = np.interp(mid, table.volts, slope)
    if centre <= 0:
        raise SimError(f"band {band}: frequency does not rise with vctrl at {mid:g} V")
    return slope / centre


def worst(values, reference=1.0):
    """The value farthest from reference, on a ratio scale so 0.7 and 1/0.7 weigh alike."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise SimError("ratios must be finite and positive")
    distance = np.abs(np.log(values / reference))
    return float(values[int(np.argmax(distance))])


def landing(table, target, mid):
    """Band and control voltage that give target closest to mid, and the slope there.

    Returns (band, vctrl, slope in Hz/V). Raises when no band reaches the target.
    """
    best = None
    for band in table.bands:
        row = table.row(band)
        if not np.all(np.diff(row) > 0):
            raise SimError(f"band {band}: tuning is not monotonic")
        if not row[0] <= target <= row[-1]:
            continue
        volt = float(np.interp(target, row, table.volts))
        if best is None or abs(volt - mid) < abs(best[1] - mid):
            best = (band, volt)
    if best is None:
        raise SimError(f"no band reaches {target / 1e9:.3f} GHz")
    band, volt = best
    slope = float(np.interp(volt, table.volts, local_kvco(table, band)))
    return band, volt, slope


def skew(rises_p, falls_p, rises_n, falls_n, period):
    """Worst skew between the complementary edges of vp and vn, signed, in the unit of the edges.

    Each vp rise is paired with the vn fall nearest to it, and each vp fall with the nearest vn
    rise. The mean of each pairing is taken and the one of larger size is returned.
    """
    means = []
    for mine, theirs in ((rises_p, falls_n), (falls_p, rises_n)):
        mine = np.asarray(mine, dtype=float)
        theirs = np.asarray(theirs, dtype=float)
        if mine.size < 2 or theirs.size < 2:
            raise SimError("too few edges to measure skew")
        shifts = []
        for edge in mine:
            nearest = theirs[np.argmin(np.abs(theirs - edge))]
            shift = nearest - edge
            if abs(shift) > period / 4:
                raise SimError("an edge of vp has no complementary vn edge within a quarter period")
            shifts.append(shift)
        means.append(float(np.mean(shifts)))
    return max(means, key=abs)
