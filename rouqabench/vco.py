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


class Ends:
    """Frequencies in Hz at the two ends of the control range, one pair per band code.

    It answers row() and pairs() as a Table does, so overlaps_pct takes either.
    """

    def __init__(self, volts, bands, bottoms, tops):
        self.volts = np.asarray(volts, dtype=float)
        self.bands = [int(band) for band in bands]
        self.bottoms = np.asarray(bottoms, dtype=float)
        self.tops = np.asarray(tops, dtype=float)
        if self.volts.shape != (2,) or not self.volts[1] > self.volts[0]:
            raise SimError("band ends need a lower and a higher control voltage")
        if len(self.bands) < 2 or sorted(self.bands) != list(range(min(self.bands), max(self.bands) + 1)):
            raise SimError("band ends need two or more consecutive band codes")
        if self.bottoms.shape != (len(self.bands),) or self.tops.shape != (len(self.bands),):
            raise SimError("band ends need one bottom and one top frequency a band")
        both = np.concatenate([self.bottoms, self.tops])
        if not np.all(np.isfinite(both)) or np.any(both <= 0):
            raise SimError("band ends hold a missing or non-positive frequency")
        if np.any(self.tops <= self.bottoms):
            raise SimError("a band's frequency does not rise with vctrl")

    def row(self, band):
        index = self.bands.index(band)
        return np.array([self.bottoms[index], self.tops[index]])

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


def hold_margin(table, mid):
    """Smallest fine range, largest band step at mid control, the range less the step, and their ratio.

    Returns (fine_min, step_max, fine less step, step over fine), the first three in percent. The band
    must still reach a neighbour's frequency after the drift, so the range less the step is what is
    left for drift in both directions.
    """
    fine = min(fine_ranges_pct(table).values())
    step = max(steps_pct(table, mid).values())
    if not fine > 0:
        raise SimError("a band's frequency does not rise with vctrl")
    if not step > 0:
        raise SimError("a higher band code does not give a lower frequency at mid control")
    return fine, step, fine - step, step / fine


def drift_pct(cold, hot):
    """Frequency change from the cold to the hot run at fixed vctrl, in percent of the cold one (signed)."""
    values = np.array([cold, hot], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SimError("drift needs a positive cold and hot frequency")
    return 100.0 * (values[1] - values[0]) / values[0]


def hold_room_pct(fine_less_step, drift):
    """Fine range left after one band step and the drift both ways, in percent (negative when short)."""
    values = np.array([fine_less_step, drift], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SimError("hold room needs a finite fine range and drift")
    return float(values[0] - 2.0 * abs(values[1]))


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


def landing_guess(ends, target, mid):
    """Band and control voltage of target from the band ends, taking each band as linear in vctrl.

    The band whose guess lies nearest mid wins, as in landing(). Raises when no band reaches target.
    """
    best = None
    for band in ends.bands:
        bottom, top = ends.row(band)
        if not bottom <= target <= top:
            continue
        volt = float(np.interp(target, [bottom, top], ends.volts))
        if best is None or abs(volt - mid) < abs(best[1] - mid):
            best = (band, volt)
    if best is None:
        raise SimError(f"no band reaches {target / 1e9:.3f} GHz")
    return best


def drift_free_landing(low, high, freqs, target):
    """Control voltage of target and the slope there from three equal windows read at low, high and low again.

    A frequency that drifts linearly in time moves the two low readings apart by twice its step a
    window, so their mean is the low frequency at the time of the high reading. The landing is then
    interpolated on a straight line between the two levels. Returns (vctrl, slope, drift a window),
    in V, Hz/V and Hz.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (3,) or not np.all(np.isfinite(freqs)) or not high > low:
        raise SimError("a landing needs three finite frequencies and a high level above the low one")
    bottom = (freqs[0] + freqs[2]) / 2
    drift = (freqs[2] - freqs[0]) / 2
    slope = (freqs[1] - bottom) / (high - low)
    if not slope > 0:
        raise SimError("frequency does not rise with vctrl around the landing point")
    if not bottom <= target <= freqs[1]:
        raise SimError(f"{target / 1e9:.4f} GHz lies outside {bottom / 1e9:.4f} to {freqs[1] / 1e9:.4f} GHz")
    return float(low + (target - bottom) / slope), float(slope), float(drift)


def tap_timing(rises_p, falls_p, rises_n, falls_n):
    """High times of vp and vn, and where vn's crossings sit against half a period after vp's.

    Returns a dict in the unit of the edges: period (from vp), high_p, high_n, and offset_rise,
    offset_fall and offset. Each vp rise is paired with the vn rise nearest half a period later, and
    each vp fall with the vn fall nearest half a period later. offset is the mean of the two
    pairings, so it moves with a delay of vn and not with a duty difference between the two, which
    shows up as high_p - high_n.
    """
    rises_p, falls_p, rises_n, falls_n = (np.asarray(edges, dtype=float) for edges in
                                          (rises_p, falls_p, rises_n, falls_n))
    if min(rises_p.size, falls_p.size, rises_n.size, falls_n.size) < 2:
        raise SimError("too few edges to measure the tap")
    period = float(np.mean(np.diff(rises_p)))
    if not period > 0:
        raise SimError("vp rises are not in time order")

    def high(rises, falls, name):
        times = []
        for first, second in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > first) & (falls < second)]
            if inside.size != 1:
                raise SimError(f"a period of {name} without exactly one falling edge")
            times.append(inside[0] - first)
        return float(np.mean(times))

    def shift(mine, theirs):
        result = []
        for edge in mine:
            wanted = edge + period / 2
            nearest = theirs[np.argmin(np.abs(theirs - wanted))]
            if abs(nearest - wanted) > period / 4:
                raise SimError("a vp edge has no vn edge within a quarter period of half a period later")
            result.append(nearest - wanted)
        return float(np.mean(result))

    offset_rise = shift(rises_p, rises_n)
    offset_fall = shift(falls_p, falls_n)
    return {"period": period, "high_p": high(rises_p, falls_p, "vp"), "high_n": high(rises_n, falls_n, "vn"),
            "offset_rise": offset_rise, "offset_fall": offset_fall, "offset": (offset_rise + offset_fall) / 2}
