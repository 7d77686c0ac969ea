#!/usr/bin/env python3
"""VCO testbench: band ends, landing points and power, with the full sweep and the mismatch samples on request."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divbuf, divide, divider, sim, vco, wave

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["vco", "calpath"]
BANDS = range(16)
POINTS = 9
SETTLE = 0.3e-9
RAMP = 20e-12
TARGETS = {"6g4": 6.4e9, "5g6": 5.6e9, "4g8": 4.8e9}
TAP_STEP = 1e-12
TAP_STOP = 4e-9

# Operating-point options, tried in this order. At tt and ss gmin stepping fails on every band after
# about 3000 iterations before source stepping solves the operating point in about 200, so the ends
# and landing decks skip it there. At -40 C source stepping alone fails, so cold runs start with the
# default order. Some ff mismatch samples fail every default method, and a 10 GOhm shunt on each
# node lets Newton converge in about 1000 iterations while moving no node by more than a few mV.
FAST_OP = "option gminsteps=0"
SHUNT_OP = "option rshunt=1e10"


def control_levels(corner):
    return np.linspace(0.15, corner.vdd - 0.15, POINTS)


def timing(band, corner):
    """Start-up time, dwell per control level and time step for one band.

    Both scale with the nominal period of the band (about 8% a code), so every band sees about
    the same number of steps a cycle and at least three cycles a window at ss. That keeps the
    step ratios free of a time-step bias.
    """
    scale = 1.078 ** (band - max(BANDS))
    start = max(1.2e-9, 2.0e-9 * scale)
    dwell = SETTLE + 1.65e-9 * scale
    # At ff the calibration divider aborted on "Timestep too small" with steps of 3.9 ps and
    # above, so the cap there is 3 ps. At tt and -40 C the enable node stalled at 6 ps, so cold
    # runs take the same cap.
    cap = 3e-12 if corner.process == "ff" or corner.temp < 0 else 6e-12
    step = min(max(9e-12 * scale, 2.5e-12), cap)
    return start, dwell, step


class Sample:
    """Cell copies of one mismatch sample, with a seeded delvtrand on every transistor line."""

    def __init__(self, corner, index):
        self.index = index
        self.offset = divbuf.seeded_offsets(index, corner.sigma_vt)
        instances = {"vco_sample": ("vco", "xvco"), "calpath_sample": ("calpath", "xcal")}
        self.cells, self.devices = divbuf.instance_copies(divider.netlist_text(CELLS), instances, self.offset)

    def place(self, lines):
        """The testbench lines with the copies in place of the cells and offsets on its own devices."""
        result = []
        for line in lines:
            words = line.split()
            if words and words[0] in ("xvco", "xcal"):
                words[-1] += "_sample"
                line = " ".join(words)
            elif words and words[0][0] == "N":
                line = f"{line} delvtrand={self.offset('tb/' + words[0]):.6g}"
            result.append(line)
        return result


def testbench(corner, vctrl_source, band_values, sample=None):
    """Deck body around one VCO with its tap loads; band bits come in as parameters b3..b0."""
    lines = [
        "* VCO testbench",
        sim.header(corner),
        sample.cells if sample else sim.netlist(CELLS),
        f".param b3={band_values[0]} b2={band_values[1]} b1={band_values[2]} b0={band_values[3]}",
        "vdd vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "",
        "* enable through a kit-sized inverter",
        "vstart start 0 pulse({vdd} 0 50p 30p 30p 1 2)",
        "Nstn en start 0 0 nmos_rvt l=20n nfin=3",
        "Nstp en start vdrv vdrv pmos_rvt l=20n nfin=3",
        "",
        "* static codes and control through source resistors",
        "vb3 b3s 0 {b3*vdd}",
        "vb2 b2s 0 {b2*vdd}",
        "vb1 b1s 0 {b1*vdd}",
        "vb0 b0s 0 {b0*vdd}",
        "Rb3 b3s band3 10k",
        "Rb2 b2s band2 10k",
        "Rb1 b1s band1 10k",
        "Rb0 b0s band0 10k",
        vctrl_source,
        "Rctrl vcs vctrl 100",
        "",
        "xvco vctrl band3 band2 band1 band0 en vp vn vdd 0 vco",
        "",
        "* tap loads: ILFD injection gates and the calibration path",
        "Ninjp injp vp 0 0 nmos_lvt l=20n nfin=2",
        "Ninjn injn vn 0 0 nmos_lvt l=20n nfin=2",
        "Rinjp kick injp 1k",
        "Rinjn injn 0 1k",
        "Rcalen vdrv calen 10k",
        "Rcalsel vdrv calsel 10k",
        "Ritap itap 0 10k",
        "xcal vp vn itap calsel calen divin vdrv 0 calpath",
        "Ndivn divout divin 0 0 nmos_rvt l=20n nfin=3",
        "Ndivp divout divin vdrv vdrv pmos_rvt l=20n nfin=3",
        "Cdiv divout 0 1f",
        "",
        "* The ring has a balanced operating point, so a step on the drain of one injection load",
        "* kicks it through the overlap capacitance. The load is unchanged after it.",
        "vkick kick 0 pulse(0 {vdd} 60p 20p 20p 100p 1 1)",
    ]
    if sample:
        lines = sample.place(lines)
    return "\n".join(lines) + "\n"


def bits(band):
    return [(band >> shift) & 1 for shift in (3, 2, 1, 0)]


def staircase_deck(corner, bands, levels, op=None, sample=None, waves="v(vp)"):
    """One transient a band, each stepping vctrl through levels at the band's own pace."""
    points = [f"0 {levels[0]:.4f}"]
    for index, level in enumerate(levels[1:], start=1):
        points += [f"{{start+{index}*dwell}} {levels[index - 1]:.4f}",
                   f"{{start+{index}*dwell+{RAMP:g}}} {level:.4f}"]
    source = f".param start=2n dwell=1n\nvctrl vcs 0 pwl({' '.join(points)})"
    body = testbench(corner, source, bits(bands[0]), sample)
    steps = []
    for band in bands:
        start, dwell, step = timing(band, corner)
        stop = start + len(levels) * dwell
        steps += [f"alterparam b{bit}={value}" for bit, value in zip((3, 2, 1, 0), bits(band))]
        # reset drops the options set before it
        steps += [f"alterparam start={start:.4e}", f"alterparam dwell={dwell:.4e}", "reset"]
        steps += [op] if op else []
        steps += [f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"wrdata band{band}.txt {waves}", "destroy all"]
    return body + sim.control(*steps) + ".end\n"


def tuning_deck(corner, bands):
    return staircase_deck(corner, bands, control_levels(corner))


def windows(corner, band, count):
    """Measurement window of each control level: after the start-up, the ramp and the settling."""
    start, dwell, _ = timing(band, corner)
    result = []
    for index in range(count):
        begin = start + index * dwell
        result.append((begin + SETTLE + (RAMP if index else 0), begin + dwell))
    return result


def staircase_frequencies(wave_data, corner, band, count):
    """Frequency of vp in the settled part of each of count control levels."""
    time, value = wave_data["time"], wave_data["v(vp)"]
    start, dwell, _ = timing(band, corner)
    if time[-1] < start + count * dwell - dwell / 2:
        raise sim.SimError(f"band {band}: the run stopped at {time[-1] * 1e9:.2f} ns")
    level = corner.vdd / 2 + 0.05
    return [wave.frequency(time, value, level, begin, end, least=2) for begin, end in windows(corner, band, count)]


def window_frequencies(wave_data, corner, band):
    """Frequency of vp in the settled part of each vctrl level, after the start-up time."""
    return staircase_frequencies(wave_data, corner, band, POINTS)


def window_supply(wave_data, corner, band, count):
    """Mean supply current of each level over whole vp periods inside its window."""
    time, value, current = wave_data["time"], wave_data["v(vp)"], wave_data["i(vdd)"]
    rises = wave.crossings(time, value, corner.vdd / 2 + 0.05, "rise")
    result = []
    for begin, end in windows(corner, band, count):
        inside = wave.window(rises, begin, end)
        if inside.size < 2:
            raise sim.SimError(f"band {band}: fewer than two vp periods in a supply window")
        result.append(divide.mean_over(time, current, inside[0], inside[-1]))
    return result


def simulate(deck, corner, folder, name):
    """Run deck(option) with the operating-point options in turn until one run succeeds."""
    options = ([FAST_OP] if corner.temp >= 0 else []) + [None, SHUNT_OP]
    for option in options:
        try:
            return sim.run(deck(option), folder, name)
        except sim.SimError as error:
            if option == options[-1]:
                raise
            print(f"# {folder.relative_to(ROOT / 'build')}: {error}; repeated with the next "
                  f"operating-point option", flush=True)


def run_tuning(corner, folder):
    count = sim.workers(len(BANDS))
    groups = [list(BANDS)[index::count] for index in range(count)]

    def one(group):
        place = folder / f"tuning{group[0]}"
        sim.run(tuning_deck(corner, group), place, "tuning")
        return {band: window_frequencies(sim.read_wrdata(place / f"band{band}.txt"), corner, band)
                for band in group}

    rows = {}
    for part in sim.pool_map(one, groups):
        rows.update(part)
    return vco.Table(control_levels(corner), list(BANDS), [rows[band] for band in BANDS])


def end_levels(corner):
    levels = control_levels(corner)
    return [levels[0], levels[-1]]


def run_ends(corner, folder, bands=BANDS, sample=None, parallel=True):
    """Both ends of the control range for each band, read as the first level of the sweep and one dwell later.

    The bottom reads exactly the sweep's first window. The top is read one dwell after the step, while
    the sweep reads it seven dwells later, when the bank has settled further.
    """
    bands = list(bands)
    count = sim.workers(len(bands)) if parallel else 1
    groups = [bands[index::count] for index in range(count)]

    def one(group):
        place = folder / f"ends{group[0]}"
        simulate(lambda op: staircase_deck(corner, group, end_levels(corner), op, sample), corner, place, "ends")
        return {band: staircase_frequencies(sim.read_wrdata(place / f"band{band}.txt"), corner, band, 2)
                for band in group}

    found = {}
    for part in (sim.pool_map(one, groups) if parallel else map(one, groups)):
        found.update(part)
    return {band: found[band] for band in bands}


def landing_levels(corner, centre):
    """Two control levels two sweep steps apart around centre, kept inside the control range."""
    levels = control_levels(corner)
    spacing = levels[1] - levels[0]
    low = min(max(centre - spacing, levels[0]), levels[-1] - 2 * spacing)
    return low, low + 2 * spacing


def run_landing(corner, folder, target, band, centre, sample=None, tries=4, ratio=1.085):
    """Band, vctrl, local Kvco and supply current where target lands.

    Each deck reads the low level, the high level and the low level again, so the bank's drift
    drops out of the slope (drift_free_landing). The levels move, or the band moves at the end of
    the range, until they bracket the target with the landing in the middle half of the pair.
    ratio is the frequency step of one band code.
    """
    top, bottom = control_levels(corner)[-1], control_levels(corner)[0]
    for attempt in range(tries):
        low, high = landing_levels(corner, centre)
        place = folder / f"land{target / 1e9:.1f}_{attempt}"
        simulate(lambda op: staircase_deck(corner, [band], [low, high, low], op, sample, "v(vp) i(vdd)"),
                 corner, place, "land")
        data = sim.read_wrdata(place / f"band{band}.txt")
        freqs = staircase_frequencies(data, corner, band, 3)
        floor = (freqs[0] + freqs[2]) / 2
        if not freqs[1] > floor:
            raise sim.SimError(f"band {band}: frequency does not rise with vctrl from {low:.3f} to {high:.3f} V")
        if floor <= target <= freqs[1]:
            volt, slope, drift = vco.drift_free_landing(low, high, freqs, target)
            centred = abs(volt - (low + high) / 2) <= (high - low) / 8 or landing_levels(corner, volt) == (low, high)
            if centred or attempt == tries - 1:
                supply = window_supply(data, corner, band, 3)
                current = np.interp(volt, [low, high], [(supply[0] + supply[2]) / 2, supply[1]])
                return {"band": band, "vctrl": volt, "kvco": slope, "supply": float(current), "drift": drift,
                        "decks": attempt + 1}
            centre = volt
            continue
        slope = (freqs[1] - floor) / (high - low)
        steps = 0
        if target > freqs[1] and high >= top - 1e-9:
            steps = -max(1, int(np.ceil(np.log(target / freqs[1]) / np.log(ratio))))
        elif target < floor and low <= bottom + 1e-9:
            steps = max(1, int(np.ceil(np.log(floor / target) / np.log(ratio))))
        band += steps
        if band not in BANDS:
            raise sim.SimError(f"no band reaches {target / 1e9:.3f} GHz")
        scale = ratio ** -steps
        centre = (low + high) / 2 + (target - (floor + freqs[1]) / 2 * scale) / (slope * scale)
    raise sim.SimError(f"{target / 1e9:.3f} GHz not bracketed after {tries} landing decks")


def nearest_mid(corner, folder, target, landed, ratio, sample=None):
    """The landing in the neighbouring band when that one is expected nearer mid control.

    ratio is the frequency ratio of one band code, so the neighbour lands about
    (ratio - 1) * target / Kvco away.
    """
    mid = corner.vdd / 2
    shift = (ratio - 1) * target / landed["kvco"]
    other = landed["band"] - 1 if landed["vctrl"] > mid else landed["band"] + 1
    guess = landed["vctrl"] - shift if landed["vctrl"] > mid else landed["vctrl"] + shift
    levels = control_levels(corner)
    if other not in BANDS or not levels[0] <= guess <= levels[-1] or abs(guess - mid) >= abs(landed["vctrl"] - mid):
        return landed
    try:
        moved = run_landing(corner, folder / "neighbour", target, other, guess, sample)
    except sim.SimError as error:
        print(f"# {folder.name}: band {other} kept out of the landing ({error})", flush=True)
        return landed
    return moved if abs(moved["vctrl"] - mid) < abs(landed["vctrl"] - mid) else landed


def fixed_deck(corner, band, level, stop, waves, step, sample=None, op=None):
    body = testbench(corner, f"vctrl vcs 0 {level:.4f}", bits(band), sample)
    steps = ([op] if op else []) + [f"tran {step:g} {stop:.4e} 0 {step:g}",
             f"meas tran supply avg i(vdd) from={stop - 2e-9:.4e} to={stop:.4e}",
             f"wrdata tap.txt {waves}"]
    return body + sim.control(*steps) + ".end\n"


def run_fixed(corner, band, level, folder, name, step, stop=4e-9, sample=None, retry=False):
    """A run at fixed band and vctrl; retry goes through the operating-point options as simulate does."""
    deck = lambda op: fixed_deck(corner, band, level, stop, "v(vp) v(vn)", step, sample, op)
    done = simulate(deck, corner, folder / name, name) if retry else sim.run(deck(None), folder / name, name)
    data = done.wave("tap")
    begin = stop - 2e-9
    return done, data, wave.frequency(data["time"], data["v(vp)"], corner.vdd / 2, begin, stop)


def tap_figures(data, frequency, stop, span=2e-9):
    """High times of vp and vn and the offset of vn from the complement of vp, each at its own mid-swing."""
    time = data["time"]
    begin = stop - span
    keep = time >= begin
    edges = {}
    for name in ("v(vp)", "v(vn)"):
        value = data[name]
        level = (value[keep].max() + value[keep].min()) / 2
        edges[name] = [wave.window(wave.crossings(time, value, level, kind), begin, stop) for kind in ("rise", "fall")]
    period = 1 / frequency
    inner = [wave.window(found, begin + period, stop - period) for found in edges["v(vp)"]]
    return vco.tap_timing(inner[0], inner[1], *edges["v(vn)"])


def write_csv(table, folder):
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        for band in table.bands:
            for volt, freq in zip(table.volts, table.row(band)):
                writer.writerow([band, f"{volt:.4f}", f"{freq / 1e9:.5f}"])


def sweep(corner, folder):
    """Every band over the whole control range: tuning curves, gain ratios, landing points and drift."""
    figures = {}
    mid = corner.vdd / 2
    table = run_tuning(corner, folder)
    write_csv(table, folder)
    figures["f_min_ghz"] = table.row(max(table.bands)).min() / 1e9
    figures["f_max_ghz"] = table.row(min(table.bands)).max() / 1e9
    figures["band_overlap_pct"] = min(vco.overlaps_pct(table).values())
    figures.update(hold_figures(table, mid))

    ratios = []
    for band in table.bands:
        slope = vco.local_kvco(table, band)
        for index in range(0, POINTS, 2):
            figures[f"kvco_b{band}_v{round(table.volts[index] * 1000)}_ghz_per_v"] = slope[index] / 1e9
        ratios += list(vco.kvco_ratios(table, band, mid))
    figures["kvco_ratio_min"] = min(ratios)
    figures["kvco_ratio_max"] = max(ratios)
    figures["kvco_ratio_worst"] = vco.worst(ratios)

    for label, target in TARGETS.items():
        band, volt, slope = vco.landing(table, target, mid)
        figures[f"band_{label}"] = band
        figures[f"vctrl_{label}_v"] = volt
        figures[f"kvco_{label}_ghz_per_v"] = slope / 1e9
        figures[f"kvco_{label}_frac_per_v"] = slope / target
    figures.update(drift(corner, folder, int(figures["band_6g4"])))
    return figures


def bench(corner, folder):
    """The sign-off figures: band ends and overlap, landing points with their local gain and power, and the hold range."""
    figures = {}
    mid = corner.vdd / 2
    began = sim.cpu_seconds()

    # band ends
    found = run_ends(corner, folder)
    figures["cpu_ends_s"] = sim.cpu_seconds() - began
    ends = vco.Ends(end_levels(corner), list(BANDS), [found[band][0] for band in BANDS],
                    [found[band][1] for band in BANDS])
    figures["f_min_ghz"] = ends.row(max(ends.bands)).min() / 1e9
    figures["f_max_ghz"] = ends.row(min(ends.bands)).max() / 1e9
    figures["band_overlap_pct"] = min(vco.overlaps_pct(ends).values())
    for band in ends.bands:
        bottom, top = ends.row(band)
        figures[f"f_b{band}_low_ghz"] = bottom / 1e9
        figures[f"f_b{band}_high_ghz"] = top / 1e9

    # landing points and their local gain
    def land(item):
        label, target = item
        band, volt = vco.landing_guess(ends, target, mid)
        return label, run_landing(corner, folder / f"land_{label}", target, band, volt)

    landings = dict(sim.pool_map(land, TARGETS.items()))
    figures["cpu_landing_s"] = sim.cpu_seconds() - began - figures["cpu_ends_s"]
    for label, target in TARGETS.items():
        found = landings[label]
        figures[f"band_{label}"] = found["band"]
        figures[f"vctrl_{label}_v"] = found["vctrl"]
        figures[f"kvco_{label}_ghz_per_v"] = found["kvco"] / 1e9
        figures[f"kvco_{label}_frac_per_v"] = found["kvco"] / target
    figures["power_mw"] = -landings["6g4"]["supply"] * corner.vdd * 1e3

    # hold range: fine range and step from the band ends, drift in the 6.4 GHz band
    figures.update(hold_figures(ends, mid))
    figures.update(drift(corner, folder, int(figures["band_6g4"])))
    figures["hold_room_pct"] = vco.hold_room_pct(figures["fine_less_step_pct"], figures["drift_pct"])
    return figures


def hold_figures(table, mid):
    """Fine range and band step from a tuning table or from band ends read at the two control extremes.

    From the ends, the step at mid control comes from a straight line through each band's ends.
    """
    fine, step, less, ratio = vco.hold_margin(table, mid)
    return {"step_max_pct": step, "fine_range_min_pct": fine, "fine_less_step_pct": less,
            "step_to_fine_ratio": ratio}


def drift(corner, folder, band):
    """Frequency at mid control in one band at -40 and 110 C, counted cycles only."""
    jobs = [(sim.corner(corner.name, {"temp": -40}), "cold"), (sim.corner(corner.name, {"temp": 110}), "hot")]
    cold, hot = sim.pool_map(lambda job: run_fixed(job[0], band, corner.vdd / 2, folder, job[1], 3e-12)[2], jobs)
    return {"f_cold_ghz": cold / 1e9, "f_hot_ghz": hot / 1e9, "drift_pct": vco.drift_pct(cold, hot)}


def mismatch_sample(corner, folder, index):
    """One sample's band ends, its 6.4 GHz landing with the local gain there, and its tap at that point."""
    sample = Sample(corner, index) if index is not None else None
    name = "nominal" if index is None else f"sample{index}"
    place = folder / name
    result = {"name": name}
    try:
        found = run_ends(corner, place, (0, 15), sample, parallel=False)
        result["f_low"] = found[15][0]
        result["f_high"] = found[0][1]
        result["reach_4g8"] = result["f_low"] <= 4.8e9 <= result["f_high"]
        result["reach_6g4"] = result["f_low"] <= 6.4e9 <= result["f_high"]
        if result["reach_6g4"]:
            # guess the band from a bank of equal ratios between bands 0 and 15
            codes = np.arange(16)
            bottoms = found[0][0] * (found[15][0] / found[0][0]) ** (codes / 15)
            tops = found[0][1] * (found[15][1] / found[0][1]) ** (codes / 15)
            ends = vco.Ends(end_levels(corner), codes, bottoms, tops)
            band, volt = vco.landing_guess(ends, 6.4e9, corner.vdd / 2)
            landed = run_landing(corner, place, 6.4e9, band, volt, sample)
            landed = nearest_mid(corner, place, 6.4e9, landed, (found[0][0] / found[15][0]) ** (1 / 15), sample)
            result.update(band=landed["band"], vctrl=landed["vctrl"], kvco=landed["kvco"])
        else:
            # a sample that tops out is read at the top of its bank
            result.update(band=0, vctrl=end_levels(corner)[1])
        _, data, frequency = run_fixed(corner, result["band"], result["vctrl"], place, "tap", TAP_STEP, TAP_STOP,
                                       sample, retry=True)
        result["f_tap"] = frequency
        result.update(tap_figures(data, frequency, TAP_STOP))
    except sim.SimError as error:
        result["error"] = str(error)
    print(f"# {name}: " + ", ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                                    for key, value in result.items() if key != "name"), flush=True)
    return result


COLUMNS = [("Sample", "name", None), ("f low (GHz)", "f_low", "{:.3f}", 1e-9),
           ("f high (GHz)", "f_high", "{:.3f}", 1e-9), ("4.8 GHz", "reach_4g8", None),
           ("6.4 GHz", "reach_6g4", None), ("Band", "band", "{:.0f}", 1), ("vctrl (V)", "vctrl", "{:.4f}", 1),
           ("Kvco (GHz/V)", "kvco", "{:.3f}", 1e-9), ("Kvco over nominal", "kvco_ratio", "{:.3f}", 1),
           ("f tap (GHz)", "f_tap", "{:.4f}", 1e-9),
           ("vp high (ps)", "high_p", "{:.2f}", 1e12), ("vn high (ps)", "high_n", "{:.2f}", 1e12),
           ("vp duty (%)", "duty_p", "{:.2f}", 100), ("vn duty (%)", "duty_n", "{:.2f}", 100),
           ("vn offset (ps)", "offset", "{:+.2f}", 1e12)]


def cell(result, key, form=None, scale=1):
    value = result.get(key)
    if value is None:
        return "failed" if "error" in result else "–"
    if isinstance(value, (bool, np.bool_)):
        return "inside" if value else "outside"
    if form is None:
        return str(value)
    return form.format(value * scale)


def sample_table(results):
    lines = ["| " + " | ".join(column[0] for column in COLUMNS) + " |",
             "| " + " | ".join("---" for _ in COLUMNS) + " |"]
    for result in results:
        lines.append("| " + " | ".join(cell(result, *column[1:]) for column in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def mismatch(corner, folder, count):
    """The seeded samples and the sample-free cell, each landed at 6.4 GHz by band and vctrl."""
    indices = [None] + list(range(count))
    results = sim.pool_map(lambda index: mismatch_sample(corner, folder, index), indices)
    for result in results:
        if "high_p" in result:
            result["duty_p"] = result["high_p"] / result["period"]
            result["duty_n"] = result["high_n"] / result["period"]
        if "kvco" in result and "kvco" in results[0]:
            result["kvco_ratio"] = result["kvco"] / results[0]["kvco"]

    table = sample_table(results)
    (folder / "samples.md").write_text(table)
    print(table)

    nominal, samples = results[0], results[1:]
    failed = [result for result in results if "error" in result]
    figures = {"samples": len(samples), "sigma_vt_mv": corner.sigma_vt * 1e3,
               "samples_failed": len(failed),
               "samples_reaching_4g8": sum(bool(result.get("reach_4g8")) for result in samples),
               "samples_reaching_6g4": sum(bool(result.get("reach_6g4")) for result in samples)}
    good = [result for result in samples if "error" not in result]
    if good:
        figures["f_high_min_ghz"] = min(result["f_high"] for result in good) / 1e9
        figures["f_low_max_ghz"] = max(result["f_low"] for result in good) / 1e9
    landed = [result for result in good if result.get("reach_6g4") and "high_p" in result]
    if landed and "high_p" in nominal:
        for key, label in (("kvco", "kvco_ghz_per_v"), ("f_tap", "f_tap_ghz")):
            values = np.array([result[key] for result in landed]) / 1e9
            figures[f"{label}_min"], figures[f"{label}_max"] = values.min(), values.max()
        if "kvco" in nominal:
            ratios = [result["kvco_ratio"] for result in landed]
            figures["kvco_ratio_min"], figures["kvco_ratio_max"] = min(ratios), max(ratios)
        for key, label in (("high_p", "vp_high"), ("high_n", "vn_high"), ("offset", "vn_offset")):
            errors = np.array([result[key] - nominal[key] for result in landed]) * 1e12
            figures[f"{label}_sigma_ps"] = float(np.std(errors, ddof=1)) if errors.size > 1 else float("nan")
            figures[f"{label}_worst_ps"] = float(errors[np.argmax(np.abs(errors))])
        difference = np.array([(result["high_p"] - result["high_n"]) - (nominal["high_p"] - nominal["high_n"])
                               for result in landed]) * 1e12
        figures["high_difference_sigma_ps"] = float(np.std(difference, ddof=1)) if difference.size > 1 else float("nan")
    for result in failed:
        print(f"error: {result['name']}: {result['error']}", file=sys.stderr)
    return figures, bool(failed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--build", default="build/vco", help="run folder under build/")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--sweep", action="store_true", help="every band over the whole control range")
    what.add_argument("--mismatch", action="store_true", help="the seeded mismatch samples, each landed at 6.4 GHz")
    parser.add_argument("--samples", type=int, help="fewer mismatch samples than the corner's, for a quick look")
    args = parser.parse_args()
    corner = sim.corner(args.corner)
    folder = sim.build_folder(args.build) / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    failed = False
    if args.sweep:
        figures = sweep(corner, folder)
    elif args.mismatch:
        count = int(corner.mismatch_samples) if args.samples is None else args.samples
        figures, failed = mismatch(corner, folder, count)
    else:
        figures = bench(corner, folder)
    figures["cpu_s"] = sim.cpu_seconds()
    text = "".join(f"{key} = {value:.6g}\n" for key, value in figures.items())
    (folder / "figures.txt").write_text(text)
    print(text, end="")
    if failed:
        raise sim.SimError("a mismatch sample gave no figures")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
