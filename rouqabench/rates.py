"""Band choice, VCO landing and the checks of the chain from the VCO to fb at one output rate."""

import re
from pathlib import Path

import numpy as np

from . import divbuf, quadrature, wave
from .sim import SimError

REFERENCE_HZ = 400e6
# rate code of the controller and output frequency
RATES = {"2g4": (0, 2.4e9), "2g8": (1, 2.8e9), "3g2": (2, 3.2e9)}
BANDS = 16
BAND_WINDOW = 64

# checks of the chain
LANDING_TOLERANCE = 0.01
QUADRATURE_TOLERANCE_DEG = 4.0
SETTLE_TOLERANCE_DEG = 1.0


def divide_ratio(rate):
    """Divider ratio M after the divide-by-2; N is twice it."""
    if rate not in (0, 1, 2):
        raise SimError(f"no rate code {rate}")
    return 6 + rate


# preset table of the controller

_PRESET = re.compile(r"\{2'd(\d), 4'd(\d+)\}:\s*return\s+\d+'d(\d+);")


def preset_table(path):
    """PRESET[rate][band] from the generated SystemVerilog table; every one of the 48 entries must be there."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no preset table {path}")
    text = path.read_text()
    body = re.search(r"function automatic .*?preset_code\(.*?endfunction", text, re.S)
    if not body:
        raise SimError(f"{path}: no preset_code function")
    table = {}
    for rate, band, code in _PRESET.findall(body.group(0)):
        key = (int(rate), int(band))
        if key in table:
            raise SimError(f"{path}: preset entry {key} given twice")
        table[key] = int(code)
    missing = [(rate, band) for rate in range(3) for band in range(BANDS) if (rate, band) not in table]
    if missing:
        raise SimError(f"{path}: preset entries missing for {missing[:4]}")
    return table


# band search as the controller runs it

def band_count(frequency, target, window=BAND_WINDOW):
    """fb edges that the band search counts in its window, from the VCO frequency at vmid."""
    if not (np.isfinite(frequency) and frequency > 0 and target > 0):
        raise SimError(f"band count of a frequency of {frequency!r} Hz")
    return int(np.floor(window * frequency / target))


def expected_frequency(known, band, ratio=1.085):
    """VCO frequency at vmid expected in band, from the nearest counted band and a frequency step of ratio
    a code; a higher code is slower."""
    if not known:
        raise SimError("no band counted to guess from")
    nearest = min(known, key=lambda counted: abs(counted - band))
    return float(known[nearest] * ratio ** (nearest - band))


def band_guess(known, target, ratio=1.085):
    """The band expected to be the slowest still at or above target at vmid, from the nearest counted band.

    ratio is the frequency step of one band code; a higher code is slower.
    """
    if not known:
        raise SimError("no band counted to guess from")
    band, frequency = min(known.items(), key=lambda item: abs(np.log(item[1] / target)))
    steps = int(np.floor(np.log(frequency / target) / np.log(ratio)))
    return int(np.clip(band + steps, 0, BANDS - 1))


def bracket(known, target, window=BAND_WINDOW):
    """The pair of bands that the band search ends on, or the bands it still needs counted.

    known maps band codes to VCO frequencies at vmid. The search finds r, the slowest band that still
    counts window or more, and then counts r + 1 (r + 1 is None when r is the last band). With no band
    fast enough r is band 0. Returns ((r, r + 1), []) or (None, bands to count).
    """
    counts = {band: band_count(frequency, target, window) for band, frequency in known.items()}
    fast = [band for band, count in counts.items() if count >= window]
    slow = [band for band, count in counts.items() if count < window]
    if fast and slow and max(fast) > min(slow):
        raise SimError(f"band frequencies at vmid do not fall with the code: {sorted(known.items())}")
    if fast and max(fast) == BANDS - 1:
        return (BANDS - 1, None), []
    if slow and min(slow) == 0:
        return ((0, 1), []) if 1 in counts else (None, [1])
    if fast and slow and min(slow) == max(fast) + 1:
        return (max(fast), min(slow)), []
    if fast and max(fast) + 1 not in counts:
        return None, [max(fast) + 1]
    return None, [min(slow) - 1]


def band_choice(pair, known, target, window=BAND_WINDOW):
    """The band the controller keeps of the pair r, r + 1 and the other one it tries after a time-out.

    The nearer count to window wins. On a tie the band counted last in the binary search wins, which
    is the odd one of the pair. A lone band 15 is kept alone (other None).
    """
    fast, slow = pair
    if slow is None:
        return fast, None
    distance = {band: abs(band_count(known[band], target, window) - window) for band in pair}
    last = fast if fast % 2 else slow
    first = slow if last == fast else fast
    if distance[first] < distance[last]:
        return first, last
    return last, first


def landing(points, target, low, high):
    """vctrl for target on the straight line through two (vctrl, frequency) points of one band.

    Returns None when the line puts target outside the control range low to high.
    """
    (volt_a, freq_a), (volt_b, freq_b) = points
    if not all(np.isfinite(value) for value in (volt_a, freq_a, volt_b, freq_b)) or volt_a == volt_b:
        raise SimError(f"landing needs two finite points at two control levels, got {points}")
    slope = (freq_b - freq_a) / (volt_b - volt_a)
    if not slope > 0:
        raise SimError(f"frequency does not rise with vctrl between {volt_a:.3f} and {volt_b:.3f} V")
    volt = volt_a + (target - freq_a) / slope
    return float(volt) if low <= volt <= high else None


# measured edges of a deck

def edge_list(figures, stem, least, where="deck"):
    """Edge times stem1, stem2 and so on up to the first missing one; fewer than least fails.

    A measure past the end of the run fails in ngspice and leaves its name out of the figures, so
    the list stops there.
    """
    count = 0
    while f"{stem}{count + 1}" in figures:
        count += 1
    if count < least:
        raise SimError(f"{where}: {count} edges {stem}1.., {least} needed")
    return divbuf.edges(figures, stem, count, where)


def counted_cycles(starts, crossings):
    """Cycles of a clock between consecutive edges of a slower one, counted at half a cycle off its phase.

    Each border sits half a clock period from where the slower edges fall on average in the clock's
    cycle, so a count does not flip on an edge that coincides with a clock crossing. A slower clock that
    drifts against the clock moves its borders across crossings, and its counts change.
    """
    starts = np.asarray(starts, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if starts.size < 2 or crossings.size < 3:
        raise SimError("counting needs two or more edges and three or more clock crossings")
    if crossings[0] > starts[0] or crossings[-1] < starts[-1]:
        raise SimError("the clock crossings do not cover the edges they are counted between")
    period = float(np.mean(np.diff(crossings)))
    phases = []
    for edge in starts:
        before = crossings[crossings <= edge][-1]
        phases.append(2 * np.pi * (edge - before) / period)
    mean = float(np.angle(np.mean(np.exp(1j * np.asarray(phases)))))
    shift = (mean / (2 * np.pi)) % 1.0 * period - period / 2
    borders = starts - shift
    if borders[0] < crossings[0] or borders[-1] > crossings[-1]:
        raise SimError("the clock crossings do not cover the counting borders")
    return [int(np.sum((crossings >= first) & (crossings < second))) for first, second in zip(borders[:-1], borders[1:])]


def spacing_deg(i_edges, q_edges, period):
    """Delay of each Q rising edge after the last I rising edge before it, in degrees of the output period."""
    i_edges = np.asarray(i_edges, dtype=float)
    result = []
    for edge in q_edges:
        before = i_edges[i_edges <= edge]
        if before.size:
            result.append((edge - before[-1]) / period * 360.0)
    if not result:
        raise SimError("no Q edge follows an I edge")
    return result


def chain_check(figures, rate, target_hz, where="chain"):
    """Figures and failures of one chain run from the deck's measured edges.

    The window runs from the first fb rising edge after the divider restart (fb1) to the next one
    (fb2). Returns (figures, failures); an empty list of failures means the rate is reached.
    """
    ratio = divide_ratio(rate)
    n = 2 * ratio
    fb = edge_list(figures, "fb", 2, where)[:2]
    vco = edge_list(figures, "vco", n + 2, where)
    outputs = {name: edge_list(figures, f"{name}_rise", ratio + 1, where) for name in ("i", "q")}
    start, stop = fb

    inside = wave.window(vco, start, stop)
    i_inside = wave.window(outputs["i"], start, stop)
    q_inside = wave.window(outputs["q"], start, stop)
    if inside.size < 3 or i_inside.size < 3 or q_inside.size < 2:
        raise SimError(f"{where}: too few VCO or output edges between the fb edges at {start:.4g} and {stop:.4g} s")
    f_vco = (inside.size - 1) / (inside[-1] - inside[0])
    i_period = (i_inside[-1] - i_inside[0]) / (i_inside.size - 1)
    result = {
        "f_vco_ghz": f_vco / 1e9,
        "f_out_ghz": 1 / i_period / 1e9,
        "fb_period_ns": (stop - start) * 1e9,
        "count": counted_cycles(fb, vco)[0],
        "count_i": counted_cycles(fb, outputs["i"])[0],
    }
    quarter = max(2, inside.size // 4)
    early = (quarter - 1) / (inside[quarter - 1] - inside[0])
    late = (quarter - 1) / (inside[-1] - inside[-quarter])
    result["vco_drift_pct"] = 100.0 * (late / early - 1)
    lock = quadrature.lock_state(i_inside, f_vco, least=3)
    result["lock_drift_deg"] = 360.0 * lock["drift"]
    spacings = spacing_deg(outputs["i"], q_inside, i_period)
    result["quad_deg"] = float(np.mean(spacings))
    result["settle_deg"] = float(abs(spacings[-1] - spacings[0]))

    failures = []
    if result["count"] != n:
        failures.append(f"{result['count']} VCO cycles between the fb edges, not {n}")
    if result["count_i"] != ratio:
        failures.append(f"{result['count_i']} clk_i cycles between the fb edges, not {ratio}")
    if not lock["locked"]:
        failures.append(f"clk_i is not locked to half the VCO (period error {lock['period_error'] * 100:.2f} %, "
                        f"phase drift {result['lock_drift_deg']:.1f} deg)")
    if abs(f_vco / (2 * target_hz) - 1) > LANDING_TOLERANCE:
        failures.append(f"the VCO runs at {f_vco / 1e9:.4f} GHz, outside {LANDING_TOLERANCE * 100:g} % of "
                        f"{2 * target_hz / 1e9:.1f} GHz")
    if abs(1 / i_period / target_hz - 1) > LANDING_TOLERANCE:
        failures.append(f"clk_i runs at {1 / i_period / 1e9:.4f} GHz, outside {LANDING_TOLERANCE * 100:g} % of "
                        f"{target_hz / 1e9:.1f} GHz")
    if abs((stop - start) * REFERENCE_HZ - 1) > LANDING_TOLERANCE:
        failures.append(f"fb period {(stop - start) * 1e9:.4f} ns, outside {LANDING_TOLERANCE * 100:g} % of 2.5 ns")
    if abs(result["quad_deg"] - 90.0) > QUADRATURE_TOLERANCE_DEG:
        failures.append(f"clk_q follows clk_i by {result['quad_deg']:.2f} deg, not 90 +- {QUADRATURE_TOLERANCE_DEG:g}")
    if result["settle_deg"] > SETTLE_TOLERANCE_DEG:
        failures.append(f"the I to Q spacing moves by {result['settle_deg']:.2f} deg over the window, more than "
                        f"{SETTLE_TOLERANCE_DEG:g}")
    return result, failures
