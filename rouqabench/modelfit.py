"""Model parameters from block characterisation: tables, band search, landing spans and loop-gain cases."""

import re

import numpy as np

from . import loopmodel
from .sim import SimError

BANDS = 16
PUMP_CODES = 16
GRID_MOST = 24
REFERENCE_HZ = 400e6
# rate code: divide ratio N and msel
RATES = {0: (12, 0), 1: (14, 1), 2: (16, 2)}
# The filter was sized at Icp 24 uA (code 3), R 8.9 kOhm and Kvco 3.12 GHz/V at 6.4 GHz (N 16), tt.
NOMINAL_GAIN = 24e-6 * 8.9e3 * 3.12e9 / 16
TEMPERATURE_SPAN = 150.0


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimError(f"{what}: missing or non-finite values")
    return values


def rising(values, what):
    values = _finite(values, what)
    if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
        raise SimError(f"{what}: values must rise strictly")
    return values


def code_table(measured, codes=range(PUMP_CODES)):
    """Rows for every code, interpolated linearly in code between the measured ones.

    measured maps a code to its row on the common grid; the lowest and highest code wanted must be
    among them, because the table is never extrapolated.
    """
    if not measured:
        raise SimError("no measured code")
    known = sorted(int(code) for code in measured)
    rows = np.array([_finite(measured[code], f"code {code}") for code in known])
    if rows.ndim != 2:
        raise SimError("measured rows differ in length")
    codes = list(codes)
    if codes[0] < known[0] or codes[-1] > known[-1]:
        raise SimError(f"codes {codes[0]}..{codes[-1]} reach past the measured {known[0]}..{known[-1]}")
    return np.array([[np.interp(code, known, rows[:, column]) for column in range(rows.shape[1])]
                     for code in codes])


def vco_rows(levels, tuned, mids, mid_index):
    """Frequency of every band on the grid of levels.

    tuned maps a band to its measured row; every other band takes its own frequency at mid control
    (mids) times the shape of the nearest tuned band.
    """
    levels = rising(levels, "control levels")
    if not tuned:
        raise SimError("no tuned band")
    shapes = {}
    for band, row in tuned.items():
        row = rising(row, f"band {band} tuning")
        if row.size != levels.size:
            raise SimError(f"band {band}: {row.size} frequencies on {levels.size} levels")
        shapes[band] = row
    rows = []
    for band in range(BANDS):
        if band in shapes:
            rows.append(shapes[band])
            continue
        if band not in mids:
            raise SimError(f"band {band} has neither a tuning row nor a mid-control frequency")
        middle = _finite([mids[band]], f"band {band} at mid control")[0]
        if middle <= 0:
            raise SimError(f"band {band}: non-positive frequency")
        nearest = min(shapes, key=lambda other: (abs(other - band), other))
        rows.append(middle * shapes[nearest] / shapes[nearest][mid_index])
    return np.array(rows)


def extend_to_rails(levels, rows, vdd):
    """The grid and rows carried out to 0 V and vdd along the end slopes.

    The VCO model asserts on a control voltage outside its grid, and vctrl can leave the control range
    before the preset takes hold, so the table covers both rails.
    """
    levels = rising(levels, "control levels")
    rows = np.asarray(rows, dtype=float)
    if not (0 < levels[0] and levels[-1] < vdd):
        raise SimError("the control levels must lie inside the rails")
    grid = np.concatenate([[0.0], levels, [vdd]])
    low = rows[:, 0] - levels[0] * (rows[:, 1] - rows[:, 0]) / (levels[1] - levels[0])
    high = rows[:, -1] + (vdd - levels[-1]) * (rows[:, -1] - rows[:, -2]) / (levels[-1] - levels[-2])
    extended = np.column_stack([low, rows, high])
    if np.any(extended <= 0) or not np.all(np.isfinite(extended)):
        raise SimError("a band's frequency falls to zero before the rail")
    return grid, extended


def interpolated_mids(measured):
    """Mid-control frequencies of every band, log-linear in code between the measured bands.

    Band 0 and band 15 must be measured, so no band is extrapolated.
    """
    if 0 not in measured or BANDS - 1 not in measured:
        raise SimError("bands 0 and 15 must be measured")
    codes = sorted(measured)
    values = _finite([measured[code] for code in codes], "measured mid-control frequencies")
    if np.any(values <= 0) or np.any(np.diff(values) >= 0):
        raise SimError("measured mid-control frequencies must be positive and fall with code")
    return np.exp(np.interp(np.arange(BANDS), codes, np.log(values)))


def bands_to_measure(mids, measured, targets):
    """Bands next to each target's kept band that are not measured yet.

    The search compares the bands that bracket a target, and the landing span reaches the
    neighbours' midpoints, so the kept band and both neighbours must be measured.
    """
    wanted = set()
    for target in targets:
        band = band_search(mids, target)[0]
        wanted |= {other for other in (band - 1, band, band + 1) if 0 <= other < BANDS}
    return sorted(wanted - set(measured))


def scaled_mids(mids, measured):
    """Mid-control frequencies of every band under other passives, from the bands measured under them.

    measured maps a band to its frequency at vmid under the other passives. The ratio to the corner's
    frequency is interpolated in code, log-linear, between measured bands and held beyond them.
    """
    mids = _finite(mids, "mid-control frequencies")
    if mids.shape != (BANDS,) or not measured:
        raise SimError("16 mid-control frequencies and one or more measured bands are needed")
    codes = sorted(measured)
    ratios = [_finite([measured[band]], f"band {band}")[0] / mids[band] for band in codes]
    if min(ratios) <= 0:
        raise SimError("measured frequencies must be positive")
    return mids * np.exp(np.interp(np.arange(BANDS), codes, np.log(ratios)))


def band_search(mids, target):
    """The band the controller keeps: the binary search's result r and r + 1, whichever is nearer.

    mids are the frequencies at vmid of bands 0 to 15, falling with code. Returns (band, r).
    """
    mids = _finite(mids, "mid-control frequencies")
    if mids.shape != (BANDS,) or np.any(np.diff(mids) >= 0):
        raise SimError("mid-control frequencies must fall strictly from band 0 to band 15")
    above = np.nonzero(mids >= target)[0]
    if above.size == 0:
        return 0, 0
    result = int(above[-1])
    if result == BANDS - 1:
        return result, result
    nearer = result if abs(mids[result] - target) <= abs(mids[result + 1] - target) else result + 1
    return nearer, result


def selection_span(mids, band, drift):
    """Frequencies at vmid for which the search keeps band, widened by the drift after calibration.

    The search keeps the band whose mid-control frequency is nearest the target, so a band serves
    targets from the midpoint with the slower neighbour to the midpoint with the faster one. drift
    is the largest relative frequency change over temperature at fixed vctrl.
    """
    mids = _finite(mids, "mid-control frequencies")
    if not 0 <= band < BANDS:
        raise SimError(f"band {band} outside 0..15")
    low = (mids[band] + mids[band + 1]) / 2 if band < BANDS - 1 else mids[band] / (mids[band - 1] / mids[band]) ** 0.5
    high = (mids[band] + mids[band - 1]) / 2 if band > 0 else mids[band] * (mids[band] / mids[band + 1]) ** 0.5
    drift = abs(float(drift))
    return low * (1 - drift), high * (1 + drift)


def landing(levels, row, target):
    """Control voltage where the band's row reaches target, or None outside the row."""
    levels = rising(levels, "control levels")
    row = rising(row, "tuning row")
    if not row[0] <= target <= row[-1]:
        return None
    return float(np.interp(target, row, levels))


def local_kvco(levels, row):
    """df/dV at each level, second-order differences at the ends."""
    levels = rising(levels, "control levels")
    row = rising(row, "tuning row")
    return np.gradient(row, levels, edge_order=2)


def span_volts(levels, row, low_hz, high_hz, control):
    """Control voltages where the row lies between low_hz and high_hz, clipped to the control range."""
    levels = rising(levels, "control levels")
    row = rising(row, "tuning row")
    if not high_hz > low_hz:
        raise SimError("an empty frequency span")
    if high_hz < row[0] or low_hz > row[-1]:
        raise SimError(f"the band runs {row[0] / 1e9:.3f} to {row[-1] / 1e9:.3f} GHz, outside "
                       f"{low_hz / 1e9:.3f} to {high_hz / 1e9:.3f} GHz")
    bottom = max(float(np.interp(low_hz, row, levels, left=levels[0], right=levels[-1])), control[0])
    top = min(float(np.interp(high_hz, row, levels, left=levels[0], right=levels[-1])), control[1])
    if top < bottom:
        raise SimError(f"the band reaches none of {low_hz / 1e9:.3f} to {high_hz / 1e9:.3f} GHz inside the control range")
    return bottom, top


def over_span(levels, values, bottom, top):
    """Lowest and highest of values, interpolated on levels, over [bottom, top]."""
    levels = rising(levels, "control levels")
    values = _finite(values, "values on the grid")
    inside = [float(np.interp(volt, levels, values)) for volt in
              [bottom, top] + [level for level in levels if bottom < level < top]]
    return min(inside), max(inside)


def vco_tc(cold_hz, hot_hz, nominal_hz, span=TEMPERATURE_SPAN):
    """Relative frequency change a kelvin at fixed vctrl from a cold and a hot run."""
    values = _finite([cold_hz, hot_hz, nominal_hz], "temperature frequencies")
    if np.any(values <= 0):
        raise SimError("temperature frequencies must be positive")
    return float((hot_hz - cold_hz) / nominal_hz / span)


def walk_edge(locked, start, guess, direction, lowest=0, highest=63, limit=8):
    """Last locked code from a locked start toward direction, searched from a guess.

    A locked guess walks outward in doubling steps until a code fails, an unlocked one walks inward
    until a code locks, and the last step is halved. start is taken as locked and is tested only when
    the edge ends on it. Returns (edge, at_end), at_end when the end of the code range still locks.
    More than limit lock tests, or an unlocked start, raise.
    """
    if direction not in (-1, 1):
        raise SimError("direction must be -1 or +1")
    end = lowest if direction < 0 else highest
    known = {}

    def test(code):
        if code not in known:
            if len(known) >= limit:
                raise SimError(f"no lock edge within {limit} lock tests from code {start}")
            known[code] = bool(locked(code))
        return known[code]

    def beyond(code, other):
        return (code - other) * direction > 0

    guess = int(min(max(guess, lowest), highest))
    if not beyond(guess, start):
        guess = start + direction
    if beyond(guess, end):
        return start, False
    good, bad, step = start, None, 1
    if test(guess):
        good = guess
        while bad is None:
            if good == end:
                return end, True
            probe = good + direction * step
            probe = end if beyond(probe, end) else probe
            if test(probe):
                good, step = probe, step * 2
            else:
                bad = probe
    else:
        bad = guess
        while True:
            probe = bad - direction * step
            if not beyond(probe, good):
                break
            if test(probe):
                good = probe
                break
            bad, step = probe, step * 2
    while abs(bad - good) > 1:
        middle = (good + bad) // 2
        if test(middle):
            good = middle
        else:
            bad = middle
    if good == start and not test(start):
        raise SimError(f"start code {start} is not locked")
    return good, False


def lock_fractions(codes, free_hz, low_edge, high_edge, out_hz, high_at_end=False):
    """Lock range (low, high) of f_free·(1 − low) ≤ f_out ≤ f_free·(1 + high) from the lock edges.

    The low code edge is where the ring is slowest and still locks, so it gives high; the high code
    edge gives low. Each boundary is taken half a code outside the last locked code, except a high
    edge at the end of the code range, which only bounds low.
    """
    codes = rising(codes, "ILFD codes")
    free_hz = rising(free_hz, "ILFD free-running frequencies")
    if codes.size != free_hz.size:
        raise SimError("one free-running frequency a code")
    if not low_edge < high_edge:
        raise SimError(f"low lock edge {low_edge} is not below the high edge {high_edge}")
    slowest = np.interp(low_edge - 0.5, codes, free_hz)
    fastest = np.interp(high_edge if high_at_end else high_edge + 0.5, codes, free_hz)
    high = out_hz / slowest - 1
    low = 1 - out_hz / fastest
    if not (high > 0 and low > 0):
        raise SimError(f"lock edges {low_edge} and {high_edge} do not bracket {out_hz / 1e9:.3f} GHz on the free-running curve")
    return float(low), float(high)


def slip_width(widths, slips, vdd):
    """Pulse width at which the slip flag sets: midway between the widest clear and the narrowest set pulse.

    widths rise with the cycle; slips are the flag's levels after each pulse. A flag that sets and
    clears again, never sets or is set from the start fails.
    """
    widths = rising(widths, "pulse widths")
    slips = _finite(slips, "slip levels")
    if widths.size != slips.size:
        raise SimError("one slip level a pulse width")
    set_ = slips > vdd / 2
    if not set_.any() or set_.all():
        raise SimError("the slip flag must be clear for the narrowest pulse and set for the widest")
    first = int(np.argmax(set_))
    if not set_[first:].all():
        raise SimError("the slip flag clears again for a wider pulse")
    return float((widths[first - 1] + widths[first]) / 2)


def response(r, c1, c2, icp, kvco, n):
    bandwidth, peaking = loopmodel.response(r, c1, c2, icp, kvco, n)
    return {"bw_mhz": bandwidth / 1e6, "peaking_db": peaking, "gain": icp * r * kvco / n / NOMINAL_GAIN}


def extremes(cases):
    """Lowest bandwidth, highest bandwidth, largest peaking, lowest and highest loop gain over cases."""
    cases = list(cases)
    if not cases:
        raise SimError("no loop case")
    for case in cases:
        _finite([case["bw_mhz"], case["peaking_db"], case["gain"]], "loop case")
    return {"bw_min_mhz": min(case["bw_mhz"] for case in cases),
            "bw_max_mhz": max(case["bw_mhz"] for case in cases),
            "peaking_db": max(case["peaking_db"] for case in cases),
            "loop_gain_min": min(case["gain"] for case in cases),
            "loop_gain_max": max(case["gain"] for case in cases)}


def pump_ratios(samples, nominal):
    """Lowest and highest sample current over the sample-free one, up and down sides together.

    samples and nominal map 'up' and 'dn' to currents (samples as sequences).
    """
    ratios = []
    for side in ("up", "dn"):
        reference = _finite([nominal[side]], f"nominal {side} current")[0]
        if reference <= 0:
            raise SimError(f"nominal {side} current must be positive")
        values = _finite(samples[side], f"{side} samples")
        if values.size < 2:
            raise SimError("two or more samples a side")
        ratios += list(values / reference)
    return float(min(ratios)), float(max(ratios))


def kvco_spread(text, corner):
    """Lowest and highest local Kvco over the sample-free cell at a corner, from the recorded mismatch run.

    One line a corner: name, lowest ratio, highest ratio; '#' starts a comment.
    """
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 3:
            raise SimError(f"Kvco spread line {number}: {raw.strip()!r} is not 'corner lowest highest'")
        try:
            low, high = float(line[1]), float(line[2])
        except ValueError:
            raise SimError(f"Kvco spread line {number}: {raw.strip()!r} has no numbers") from None
        if line[0] in found:
            raise SimError(f"Kvco spread line {number}: corner {line[0]} repeated")
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low <= 1 <= high):
            raise SimError(f"Kvco spread line {number}: {low} and {high} must bracket 1")
        found[line[0]] = (low, high)
    if corner not in found:
        raise SimError(f"no Kvco spread for corner {corner!r}")
    return found[corner]


def filter_values(text):
    """R, C1 and C2 of the loopfilter cell at rscale = cscale = 1."""
    block = re.search(r"^\.subckt\s+loopfilter\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise SimError("no subckt loopfilter in the netlist")
    units = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15, "n": 1e-9, "meg": 1e6}
    found = {}
    for name, value, unit, scale in re.findall(
            r"^([RC]\w*)\s+\S+\s+\S+\s+\{\s*([\d.]+)\s*(meg|k|p|f|n)?\s*\*\s*(rscale|cscale)\s*\}", block.group(0),
            re.M | re.I):
        found[name.upper()] = float(value) * units[(unit or "").lower()]
    if sorted(found) != ["C1", "C2", "R1"]:
        raise SimError(f"loopfilter must hold R1, C1 and C2 scaled by rscale and cscale, found {sorted(found)}")
    return found["R1"], found["C1"], found["C2"]


def icp_table(text):
    """The 16 pump codes of the band table (icp_code in the generated table package), band 0 first."""
    block = re.search(r"function\b[^;]*\bicp_code\s*\(.*?endfunction", text, re.S)
    if not block:
        raise SimError("no function icp_code in the table file")
    body = re.sub(r"//[^\n]*", "", block.group(0))
    entries = re.findall(r"^\s*([^:\n]+?)\s*:\s*return\s+([^;]+);", body, re.M)
    codes = {}
    for label, value in entries:
        if label.strip() == "default":
            continue
        band, code = _number(label), _number(value)
        if band in codes:
            raise SimError(f"icp_code gives band {band} twice")
        codes[band] = code
    if sorted(codes) != list(range(BANDS)) or not all(0 <= code < PUMP_CODES for code in codes.values()):
        raise SimError(f"icp_code needs one code of 0 to 15 for each band 0 to 15, found {codes}")
    return [codes[band] for band in range(BANDS)]


def _number(word):
    """A SystemVerilog integer literal: 12, 4'd12, 4'hc or 4'b1100."""
    found = re.fullmatch(r"\s*(?:(\d+)?'([dDhHbB]))?([0-9a-fA-F_]+)\s*", word)
    if not found:
        raise SimError(f"unreadable number {word!r}")
    base = {"d": 10, "h": 16, "b": 2}[(found.group(2) or "d").lower()]
    try:
        return int(found.group(3).replace("_", ""), base)
    except ValueError:
        raise SimError(f"unreadable number {word!r}") from None


def params_text(values):
    """The params file of the real-number model, one key a line.

    values holds corner, vdd, temp, r, c1, c2, vmid, vctrl_start, vc1_start, pump_v, pump_up,
    pump_dn (16 rows), vco_v, vco_f (16 rows), vco_tc, ilfd_code, ilfd_free, ilfd_lock (low, high),
    pfd_reset and pfd_slip.
    """
    lines = [f"corner {values['corner']}"]
    for key in ("vdd", "temp", "r", "c1", "c2", "vmid", "vctrl_start", "vc1_start"):
        lines.append(f"{key} {_finite([values[key]], key)[0]:.6g}")
    for grid, tables in (("pump_v", ("pump_up", "pump_dn")), ("vco_v", ("vco_f",))):
        points = rising(values[grid], grid)
        if points.size > GRID_MOST:
            raise SimError(f"{grid} holds {points.size} points, at most {GRID_MOST}")
        lines.append(f"{grid} " + " ".join(f"{point:.6g}" for point in points))
        for key in tables:
            rows = np.asarray(values[key], dtype=float)
            if rows.shape != (16, points.size) or not np.all(np.isfinite(rows)) or np.any(rows < 0):
                raise SimError(f"{key} must be 16 rows of {points.size} non-negative values")
            lines += [f"{key} {index} " + " ".join(f"{value:.6g}" for value in row) for index, row in enumerate(rows)]
    lines.append(f"vco_tc {_finite([values['vco_tc']], 'vco_tc')[0]:.6g}")
    codes = rising(values["ilfd_code"], "ilfd_code")
    free = rising(values["ilfd_free"], "ilfd_free")
    if codes.size != free.size or codes.size > GRID_MOST:
        raise SimError("ilfd_code and ilfd_free must match in length, at most 24")
    lines.append("ilfd_code " + " ".join(f"{int(code)}" for code in codes))
    lines.append("ilfd_free " + " ".join(f"{value:.6g}" for value in free))
    low, high = _finite(values["ilfd_lock"], "ilfd_lock")
    lines.append(f"ilfd_lock {low:.6g} {high:.6g}")
    for key in ("pfd_reset", "pfd_slip"):
        value = _finite([values[key]], key)[0]
        if value <= 0:
            raise SimError(f"{key} must be positive")
        lines.append(f"{key} {value:.6g}")
    return "\n".join(lines) + "\n"


def offset_bank(text, factor):
    """A params text with every band's frequency multiplied by factor."""
    lines, rows = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "vco_f":
            values = _finite([float(word) for word in words[2:]], "vco_f row") * factor
            line = " ".join(words[:2] + [f"{value:.6g}" for value in values])
            rows += 1
        lines.append(line)
    if rows != BANDS:
        raise SimError(f"the params text holds {rows} vco_f rows, not 16")
    return "\n".join(lines) + "\n"


def instance_line(text, instance, cell, wiring):
    """An instance of cell wired by port name, in the port order of its .subckt line in text.

    A port that wiring does not name fails, so a cell that gains a port is never wired by position.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimError(f"no subckt {cell} in the netlist")
    ports = match.group(1).split()
    unknown = [port for port in ports if port.lower() not in wiring]
    if unknown:
        raise SimError(f"{cell} ports {unknown} have no net in the testbench")
    return f"{instance} " + " ".join(wiring[port.lower()] for port in ports) + f" {cell}\n"
