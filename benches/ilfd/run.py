#!/usr/bin/env python3
"""Injection-locked divider under the VCO tap drive: lock edges, lock range, power and mismatch sensitivity."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divider, quadrature, sim, wave

FREE_CODES = (2, 4, 6, 8, 11, 16, 24, 32, 63)
MARGIN_CODES = 3
SIGMA_VT = 0.015
# devices whose offset is also run with the opposite sign
BOTH_SIGNS = 2
# first guesses of the window edges, as free-running over output frequency
LOW_RATIO = 0.75
HIGH_RATIO = 1.12


def tag(rate):
    return f"{rate / 1e9:g}".replace(".", "p")


def window(where, build, rate, free, ratios):
    """Lock edges in code at one rate, searched from the edges the free-running curve predicts.

    The start code is the middle of the predicted window; when it does not lock, codes 2 and 4 either
    side are tried in turn.
    """
    low_ratio, high_ratio = ratios
    out_hz = rate / 2
    low_guess = divider.code_at(FREE_CODES, free, low_ratio * out_hz)
    high_guess = divider.code_at(FREE_CODES, free, high_ratio * out_hz)
    first = int(round((low_guess + high_guess) / 2))
    for offset in (0, -2, 2, -4, 4):
        code = min(max(first + offset, 0), divider.CODES - 1)
        if divider.is_locked(where, build / f"start{tag(rate)}_{code}", code, rate):
            break
    else:
        raise sim.SimError(f"no locked start code near {first} at {rate / 1e9:g} GHz")
    with ThreadPoolExecutor(sim.workers(2)) as pool:
        low = pool.submit(divider.find_edge, where, build / f"low{tag(rate)}", rate, code, round(low_guess), -1)
        high = pool.submit(divider.find_edge, where, build / f"high{tag(rate)}", rate, code, round(high_guess), +1)
        return low.result(), high.result()


def sensitivity(where, build, code, rate, devices, base, sign=1.0):
    """Differential and buffer-view spacing shifts in degrees for 15 mV on each device in turn.

    base is the offset-free run at the same code and rate.
    """
    text = divider.netlist_text(["ilfd"])

    def one(device):
        folder = build / f"{device}{'' if sign > 0 else '_neg'}"
        cells = divider.offset_device(text, "ilfd", device, sign * SIGMA_VT)
        run = divider.run_divider(where, folder, code, rate, cells_text=cells)
        return divider.spacings(run, rate), divider.buffer_spacings(run, rate)

    with ThreadPoolExecutor(sim.workers(2)) as pool:
        results = list(pool.map(one, devices))
    reference = divider.spacings(base, rate), divider.buffer_spacings(base, rate)
    moved = {device: result[0] - reference[0] for device, result in zip(devices, results)}
    seen = {device: result[1] - reference[1] for device, result in zip(devices, results)}
    return moved, seen


def seeds_worst(where, build, code, rate, count):
    text = divider.netlist_text(["ilfd"])

    def one(seed):
        cells = divider.offset_all(text, "ilfd", SIGMA_VT, seed)
        run = divider.run_divider(where, build / f"seed{seed}", code, rate, cells_text=cells)
        if not divider.locked_run(run, rate):
            return float("nan"), float("nan")
        return (quadrature.quadrature_error(*divider.phase_edges(run))[0],
                quadrature.quadrature_error(*divider.buffer_edges(run))[0])

    with ThreadPoolExecutor(sim.workers(2)) as pool:
        return np.asarray(list(pool.map(one, range(1, count + 1))))


def vco_locked(where, folder, code, band, vctrl):
    """Lock to the transistor VCO; the injection frequency is the VCO's own, from the same run."""
    run = divider.run_divider(where, folder, code, divider.RATES_HZ[0], source=divider.vco_drive(band, vctrl),
                              probes=["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vp)", "v(vn)", "i(vdddiv)"])
    data = run.wave("wave")
    injection = wave.frequency(data["time"], data["v(vp)"] - data["v(vn)"], 0.0, start=divider.SETTLE_S)
    return divider.locked_run(run, injection), injection


def print_sums(prefix, shifts):
    sigma, spacing, largest, shift = divider.root_sum(shifts)
    print(f"{prefix}_deg = {sigma:.4f}")
    return sigma, spacing, largest, shift


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--rates", choices=("one", "all"), default="all", help="edges at 6.4 GHz alone or at all three")
    parser.add_argument("--no-sensitivity", action="store_true", help="skip the per-device offset runs")
    parser.add_argument("--all-devices", action="store_true",
                        help="offset every transistor in turn instead of one device of each symmetric orbit")
    parser.add_argument("--seeds", type=int, default=0, help="seeded mismatch samples at the centre code")
    parser.add_argument("--skew-ps", type=float, default=0.0, help="vn delayed against vp for the spacing runs")
    parser.add_argument("--folder", default="build/ilfd", help="run folder, relative to the project root")
    parser.add_argument("--vco", nargs=2, type=float, metavar=("BAND", "VCTRL"),
                        help="also judge the 6.4 GHz edges with the transistor VCO at this band and control voltage")
    args = parser.parse_args()
    overrides = {"wire_div": args.wire_div} if args.wire_div else None
    where = sim.corner(args.corner, overrides)
    build = sim.ROOT / args.folder / (where.name + (f"_wire{args.wire_div:g}" if args.wire_div else ""))

    # free-running curve, injector gates at the tap's low level
    free = divider.free_curve(where, build, FREE_CODES)
    for code, value in zip(FREE_CODES, free):
        print(f"free_ghz_c{code} = {value / 1e9:.4f}")

    # lock edges in code; the first window sets the guesses for the others
    rates = divider.RATES_HZ if args.rates == "all" else divider.RATES_HZ[:1]
    ratios = (LOW_RATIO, HIGH_RATIO)
    edges = {}
    for rate in rates:
        (low, low_found), (high, high_found) = window(where, build, rate, free, ratios)
        if rate == rates[0] and low_found and high_found:
            ratios = (divider.free_at(FREE_CODES, free, low - 0.5) / (rate / 2),
                      divider.free_at(FREE_CODES, free, high + 0.5) / (rate / 2))
        suffix = "" if rate == divider.RATES_HZ[0] else f"_{tag(rate)}"
        print(f"lock_lo_code{suffix} = {low}")
        print(f"lock_hi_code{suffix} = {high}")
        print(f"lock_mid_code{suffix} = {(low + high) // 2}")
        # an edge that sits on the end of the code range is not inside it
        inside = low_found and high_found and low >= MARGIN_CODES and high <= divider.CODES - 1 - MARGIN_CODES
        print(f"lock_edges_inside{suffix} = {int(inside)}")
        edges[rate] = (low, high, inside)
    if len(rates) == 3:
        print(f"lock_edges_inside_all = {int(all(found[2] for found in edges.values()))}")

    # lock range, free-running frequency and power at the centre code
    rate = divider.RATES_HZ[0]
    middle = (edges[rate][0] + edges[rate][1]) // 2
    print(f"free_mid_ghz = {divider.free_running_hz(where, build / 'freemid', middle) / 1e9:.4f}")
    (low_pct, low_capped), (high_pct, high_capped) = divider.lock_range_fast(where, build / "range", middle, rate)
    print(f"lock_range_lo_pct = {low_pct:.1f}")
    print(f"lock_range_hi_pct = {high_pct:.1f}")
    print(f"lock_range_capped = {int(low_capped or high_capped)}")
    run = divider.run_divider(where, build / "power", middle, rate)
    data = run.wave("wave")
    keep = data["time"] >= divider.SETTLE_S
    print(f"power_mw = {-np.mean(data['i(vdddiv)'][keep]) * where.vdd * 1e3:.4f}")
    print(f"swing_v = {divider.differential_swing(run) / 2:.4f}")
    lock = quadrature.lock_state(divider.differential_edges(run), rate)
    print(f"centre_period_error_pct = {lock['period_error'] * 100:.4f}")
    print(f"centre_phase_drift_pct = {lock['drift'] * 100:.4f}")
    print(f"centre_quad_error_deg = {quadrature.quadrature_error(*divider.phase_edges(run))[0]:.4f}")

    if args.skew_ps:
        skewed = divider.run_divider(where, build / "skew", middle, rate, skew=args.skew_ps * 1e-12)
        spacing = divider.spacings(skewed, rate) - divider.spacings(run, rate)
        print(f"skew_spacing_shift_deg = {spacing[np.argmax(np.abs(spacing))]:.4f}")

    # 15 mV on each transistor, or on the first device of each orbit of the quarter turn, whose
    # images move the same spacings turned; then the largest few with the other sign
    if not args.no_sensitivity:
        text = divider.netlist_text(["ilfd"])
        groups = divider.orbits(text) if not args.all_devices else [[name] for name in divider.cell_devices(text)]
        runs = [group[0] for group in groups if len(group) > 1 or args.all_devices]
        moved, seen = sensitivity(where, build / "sens", middle, rate, runs, run)
        if not args.all_devices:
            moved, seen = divider.orbit_shifts(groups, moved), divider.orbit_shifts(groups, seen)
        injectors = divider.injectors(text)
        ring = {name: value for name, value in moved.items() if name not in injectors}
        sigma, spacing, largest, shift = print_sums("spacing_sigma", moved)
        print(f"spacing_sigma_index = {spacing}")
        print(f"largest_device = {largest}")
        print(f"largest_shift_deg = {shift:.4f}")
        print_sums("spacing_sigma_ring", ring)
        if injectors:
            print_sums("spacing_sigma_inj", {name: moved[name] for name in injectors})
        print_sums("spacing_sigma_buffer_view", seen)
        order = sorted(runs, key=lambda name: -np.max(np.abs(moved[name])))[:BOTH_SIGNS]
        reverse, _ = sensitivity(where, build / "sens", middle, rate, order, run, sign=-1.0)
        for name in order:
            print(f"shift_{name.lower()}_pos_deg = {moved[name][spacing]:.4f}")
            print(f"shift_{name.lower()}_neg_deg = {reverse[name][spacing]:.4f}")

    if args.seeds:
        worst = seeds_worst(where, build / "seeds", middle, rate, args.seeds)
        print(f"seeds_unlocked = {int(np.sum(np.isnan(worst[:, 0])))}")
        found = worst[np.isfinite(worst[:, 0])]
        if found.size:
            print(f"seeds_quad_worst_deg = {np.max(np.abs(found[:, 0])):.4f}")
            print(f"seeds_quad_median_deg = {np.median(np.abs(found[:, 0])):.4f}")
            print(f"seeds_buffer_view_worst_deg = {np.max(np.abs(found[:, 1])):.4f}")
            print(f"seeds_buffer_view_median_deg = {np.median(np.abs(found[:, 1])):.4f}")

    # the bench drive against the transistor VCO at the 6.4 GHz edges
    if args.vco:
        band, vctrl = int(args.vco[0]), args.vco[1]
        low, high = edges[rate][:2]
        trials = [code for code in (low - 1, low, high, high + 1) if 0 <= code < divider.CODES]
        with ThreadPoolExecutor(sim.workers(len(trials))) as pool:
            answers = list(pool.map(lambda code: vco_locked(where, build / f"vco{code}", code, band, vctrl), trials))
        agree = all(locked == (low <= code <= high) for code, (locked, _) in zip(trials, answers))
        print(f"vco_injection_ghz = {answers[0][1] / 1e9:.4f}")
        for code, (locked, _) in zip(trials, answers):
            print(f"vco_locked_c{code} = {int(locked)}")
        print(f"vco_edges_agree = {int(agree)}")

    print(f"cpu_s = {sim.cpu_seconds():.0f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
