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
START = 2.0e-9
DWELL = 1.6e-9
SETTLE = 0.3e-9
TARGETS = {"6g4": 6.4e9, "5g6": 5.6e9, "4g8": 4.8e9}


def control_levels(corner):
    return np.linspace(0.15, corner.vdd - 0.15, POINTS)


def testbench(corner, vctrl_source, band_values):
    """Deck body around one VCO with its tap loads; band bits come in as parameters b3..b0."""
    lines = [
        "* VCO testbench",
        sim.header(corner),
        sim.netlist(["vco"]),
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
        "Rctrl vcs vctrl 1k",
        "",
        "xvco vctrl band3 band2 band1 band0 en vp vn vdd 0 vco",
        "",
        "* tap loads: ILFD injection gates and calibration receivers",
        "Ninjp injp vp 0 0 nmos_lvt l=20n nfin=4",
        "Ninjn injn vn 0 0 nmos_lvt l=20n nfin=4",
        "Rinjp kick injp 1k",
        "Rinjn injn 0 1k",
        "Nrxnp rxp vp 0 0 nmos_lvt l=20n nfin=2",
        "Nrxpp rxp vp vdd vdd pmos_lvt l=20n nfin=2",
        "Nrxnn rxn vn 0 0 nmos_lvt l=20n nfin=2",
        "Nrxpn rxn vn vdd vdd pmos_lvt l=20n nfin=2",
        "Crxp rxp 0 1f",
        "Crxn rxn 0 1f",
        "",
        "* The ring has a balanced operating point, so a step on the drain of one injection load",
        "* kicks it through the overlap capacitance. The load is unchanged after it.",
        "vkick kick 0 pulse(0 {vdd} 60p 20p 20p 100p 1 1)",
    ]
    return "\n".join(lines) + "\n"


def bits(band):
    return [(band >> shift) & 1 for shift in (3, 2, 1, 0)]


def tuning_deck(corner, bands):
    levels = control_levels(corner)
    points = [f"0 {levels[0]:.4f}"]
    time = START + DWELL
    for level in levels[1:]:
        points += [f"{time:.4e} {points[-1].split()[1]}", f"{time + 20e-12:.4e} {level:.4f}"]
        time += DWELL
    stop = time
    source = f"vctrl vcs 0 pwl({' '.join(points)})"
    body = testbench(corner, source, bits(bands[0]))
    steps = []
    for band in bands:
        steps += [f"alterparam b{bit}={value}" for bit, value in zip((3, 2, 1, 0), bits(band))]
        steps += ["reset", f"tran 3p {stop:.4e} 0 3p", f"wrdata band{band}.txt v(vp)", "destroy all"]
    return body + sim.control(*steps) + ".end\n"


def window_frequencies(wave_data, corner):
    """Frequency of vp in the settled part of each vctrl step, after the start-up time."""
    time, value = wave_data["time"], wave_data["v(vp)"]
    level = corner.vdd / 2 + 0.05
    result = []
    for index in range(POINTS):
        begin = START + index * DWELL + SETTLE
        result.append(wave.frequency(time, value, level, begin, begin - SETTLE + DWELL, least=2))
    return result


def run_tuning(corner, folder):
    groups = [list(BANDS)[:8], list(BANDS)[8:]]

    def one(group):
        deck = tuning_deck(corner, group)
        place = folder / f"tuning{group[0]}"
        sim.run(deck, place, "tuning")
        return {band: window_frequencies(sim.read_wrdata(place / f"band{band}.txt"), corner) for band in group}

    rows = {}
    with ThreadPoolExecutor(2) as pool:
        for part in pool.map(one, groups):
            rows.update(part)
    return vco.Table(control_levels(corner), list(BANDS), [rows[band] for band in BANDS])


def fixed_deck(corner, band, level, stop, waves):
    body = testbench(corner, f"vctrl vcs 0 {level:.4f}", bits(band))
    steps = [f"tran 1p {stop:.4e} 0 1p",
             f"meas tran supply avg i(vdd) from={stop - 2e-9:.4e} to={stop:.4e}",
             f"wrdata tap.txt {waves}"]
    return body + sim.control(*steps) + ".end\n"


def run_fixed(corner, band, level, folder, name, stop=4e-9):
    done = sim.run(fixed_deck(corner, band, level, stop, "v(vp) v(vn)"), folder / name, name)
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
    args = parser.parse_args()
    corner = sim.corner(args.corner)
    folder = ROOT / "build" / "vco" / corner.name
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
    jobs = [(corner, volt, "tap"),
            (sim.corner(args.corner, {"temp": -40}), mid, "cold"),
            (sim.corner(args.corner, {"temp": 110}), mid, "hot")]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: run_fixed(job[0], band, job[1], folder, job[2]), jobs))
    done, data, frequency = results[0]
    figures["f_tap_ghz"] = frequency / 1e9
    figures["power_mw"] = -done["supply"] * corner.vdd * 1e3
    figures["vp_vn_skew_ps"] = tap_skew(data, corner, frequency, 4e-9) * 1e12
    cold, hot = results[1][2], results[2][2]
    figures["f_cold_ghz"] = cold / 1e9
    figures["f_hot_ghz"] = hot / 1e9
    figures["drift_pct"] = 100 * (hot - cold) / cold

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
