#!/usr/bin/env python3
"""VCO testbench: band tuning, local gain, landing points, drift, tap skew and power."""

import argparse
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import sim, vco, wave

ROOT = Path(__file__).resolve().parents[2]
BANDS = range(16)
POINTS = 9
SETTLE = 0.3e-9
RAMP = 20e-12
TARGETS = {"6g4": 6.4e9, "5g6": 5.6e9, "4g8": 4.8e9}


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
    # above, so the cap there is 3 ps.
    cap = 3e-12 if corner.process == "ff" else 6e-12
    step = min(max(9e-12 * scale, 2.5e-12), cap)
    return start, dwell, step


def testbench(corner, vctrl_source, band_values):
    """Deck body around one VCO with its tap loads; band bits come in as parameters b3..b0."""
    lines = [
        "* VCO testbench",
        sim.header(corner),
        sim.netlist(["vco", "calpath"]),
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
    return "\n".join(lines) + "\n"


def bits(band):
    return [(band >> shift) & 1 for shift in (3, 2, 1, 0)]


def tuning_deck(corner, bands):
    # vctrl steps are written in the parameters start and dwell, so each band sets its own pace
    levels = control_levels(corner)
    points = [f"0 {levels[0]:.4f}"]
    for index, level in enumerate(levels[1:], start=1):
        points += [f"{{start+{index}*dwell}} {levels[index - 1]:.4f}",
                   f"{{start+{index}*dwell+{RAMP:g}}} {level:.4f}"]
    source = f".param start=2n dwell=1n\nvctrl vcs 0 pwl({' '.join(points)})"
    body = testbench(corner, source, bits(bands[0]))
    steps = []
    for band in bands:
        start, dwell, step = timing(band, corner)
        stop = start + POINTS * dwell
        steps += [f"alterparam b{bit}={value}" for bit, value in zip((3, 2, 1, 0), bits(band))]
        steps += [f"alterparam start={start:.4e}", f"alterparam dwell={dwell:.4e}", "reset",
                  f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", f"wrdata band{band}.txt v(vp)", "destroy all"]
    return body + sim.control(*steps) + ".end\n"


def window_frequencies(wave_data, corner, band):
    """Frequency of vp in the settled part of each vctrl level, after the start-up time."""
    time, value = wave_data["time"], wave_data["v(vp)"]
    level = corner.vdd / 2 + 0.05
    start, dwell, _ = timing(band, corner)
    if time[-1] < start + POINTS * dwell - dwell / 2:
        raise sim.SimError(f"band {band}: the run stopped at {time[-1] * 1e9:.2f} ns")
    result = []
    for index in range(POINTS):
        begin = start + index * dwell
        result.append(wave.frequency(time, value, level, begin + SETTLE + (RAMP if index else 0),
                                     begin + dwell, least=2))
    return result


def run_tuning(corner, folder):
    groups = [[band for band in BANDS if band % 2 == 0], [band for band in BANDS if band % 2]]

    def one(group):
        deck = tuning_deck(corner, group)
        place = folder / f"tuning{group[0]}"
        sim.run(deck, place, "tuning")
        return {band: window_frequencies(sim.read_wrdata(place / f"band{band}.txt"), corner, band)
                for band in group}

    rows = {}
    with ThreadPoolExecutor(2) as pool:
        for part in pool.map(one, groups):
            rows.update(part)
    return vco.Table(control_levels(corner), list(BANDS), [rows[band] for band in BANDS])


def fixed_deck(corner, band, level, stop, waves, step):
    body = testbench(corner, f"vctrl vcs 0 {level:.4f}", bits(band))
    steps = [f"tran {step:g} {stop:.4e} 0 {step:g}",
             f"meas tran supply avg i(vdd) from={stop - 2e-9:.4e} to={stop:.4e}",
             f"wrdata tap.txt {waves}"]
    return body + sim.control(*steps) + ".end\n"


def run_fixed(corner, band, level, folder, name, step, stop=4e-9):
    done = sim.run(fixed_deck(corner, band, level, stop, "v(vp) v(vn)", step), folder / name, name)
    data = done.wave("tap")
    begin = stop - 2e-9
    return done, data, wave.frequency(data["time"], data["v(vp)"], corner.vdd / 2, begin, stop)


def tap_skew(data, corner, frequency, stop):
    time = data["time"]
    keep = time >= stop - 2e-9
    edges = {}
    for name in ("v(vp)", "v(vn)"):
        value = data[name]
        level = (value[keep].max() + value[keep].min()) / 2
        edges[name] = (wave.crossings(time, value, level, "rise"), wave.crossings(time, value, level, "fall"))
    period = 1 / frequency
    inner = lambda edges_: wave.window(edges_, stop - 2e-9 + period, stop - period)
    return vco.skew(inner(edges["v(vp)"][0]), inner(edges["v(vp)"][1]),
                    edges["v(vn)"][0], edges["v(vn)"][1], period)


def write_csv(table, folder):
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz"])
        for band in table.bands:
            for volt, freq in zip(table.volts, table.row(band)):
                writer.writerow([band, f"{volt:.4f}", f"{freq / 1e9:.5f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--build", default="build/vco", help="run folder under build/")
    args = parser.parse_args()
    corner = sim.corner(args.corner)
    folder = sim.build_folder(args.build) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    mid = corner.vdd / 2

    # tuning table
    table = run_tuning(corner, folder)
    write_csv(table, folder)
    figures["f_min_ghz"] = table.row(max(table.bands)).min() / 1e9
    figures["f_max_ghz"] = table.row(min(table.bands)).max() / 1e9
    figures["band_overlap_pct"] = min(vco.overlaps_pct(table).values())
    figures["step_max_pct"] = max(vco.steps_pct(table, mid).values())
    figures["fine_range_min_pct"] = min(vco.fine_ranges_pct(table).values())
    figures["step_to_fine_ratio"] = figures["step_max_pct"] / figures["fine_range_min_pct"]

    # local gain
    ratios = []
    for band in table.bands:
        slope = vco.local_kvco(table, band)
        for index in range(0, POINTS, 2):
            figures[f"kvco_b{band}_v{round(table.volts[index] * 1000)}_ghz_per_v"] = slope[index] / 1e9
        ratios += list(vco.kvco_ratios(table, band, mid))
    figures["kvco_ratio_min"] = min(ratios)
    figures["kvco_ratio_max"] = max(ratios)
    figures["kvco_ratio_worst"] = vco.worst(ratios)

    # landing points
    landings = {}
    for label, target in TARGETS.items():
        band, volt, slope = vco.landing(table, target, mid)
        landings[label] = (band, volt)
        figures[f"band_{label}"] = band
        figures[f"vctrl_{label}_v"] = volt
        figures[f"kvco_{label}_ghz_per_v"] = slope / 1e9
        figures[f"kvco_{label}_frac_per_v"] = slope / target

    # power, skew and drift in the 6.4 GHz band
    band, volt = landings["6g4"]
    # the skew run takes a fine step for its edges, the drift runs only count cycles
    jobs = [(corner, volt, "tap", 1e-12),
            (sim.corner(args.corner, {"temp": -40}), mid, "cold", 3e-12),
            (sim.corner(args.corner, {"temp": 110}), mid, "hot", 3e-12)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: run_fixed(job[0], band, job[1], folder, job[2], job[3]), jobs))
    done, data, frequency = results[0]
    figures["f_tap_ghz"] = frequency / 1e9
    figures["power_mw"] = -done["supply"] * corner.vdd * 1e3
    figures["vp_vn_skew_ps"] = tap_skew(data, corner, frequency, 4e-9) * 1e12
    cold, hot = results[1][2], results[2][2]
    figures["f_cold_ghz"] = cold / 1e9
    figures["f_hot_ghz"] = hot / 1e9
    figures["drift_pct"] = 100 * (hot - cold) / cold

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
