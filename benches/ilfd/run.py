#!/usr/bin/env python3
"""Injection-locked divider: free-running range, lock edges in code, lock range in frequency, power."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divider, quadrature, sim

FREE_CODES = (0, 16, 32, 48, 63)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--all-rates", action="store_true", help="also search the edges at 4.8 and 5.6 GHz")
    args = parser.parse_args()
    overrides = {"wire_div": args.wire_div} if args.wire_div else None
    where = sim.corner(args.corner, overrides)
    build = sim.ROOT / "build" / "ilfd" / where.name
    began = time.time()

    # free-running curve
    free = divider.free_curve(where, build, FREE_CODES)
    for code, value in zip(FREE_CODES, free):
        print(f"free_ghz_c{code} = {value / 1e9:.4f}")

    # lock edges in code
    rates = divider.RATES_HZ if args.all_rates else divider.RATES_HZ[:1]
    edges = {}
    for rate in rates:
        tag = f"{rate / 1e9:g}".replace(".", "p")
        first = divider.start_code(FREE_CODES, free, rate / 2)
        (low, low_found), (high, high_found) = divider.lock_edges(where, build / f"edges{tag}", rate, first)
        edges[rate] = (low, high)
        suffix = "" if rate == divider.RATES_HZ[0] else f"_{tag}"
        print(f"lock_lo_code{suffix} = {low}")
        print(f"lock_hi_code{suffix} = {high}")
        print(f"lock_mid_code{suffix} = {(low + high) // 2}")
        # an edge that sits on the end of the code range is not inside it
        print(f"lock_edges_inside{suffix} = {int(low_found and high_found and 0 < low and high < divider.CODES - 1)}")

    # lock range in injection frequency at the centre code
    rate = divider.RATES_HZ[0]
    middle = sum(edges[rate]) // 2
    print(f"free_mid_ghz = {divider.free_running_hz(where, build / 'freemid', middle) / 1e9:.4f}")
    (low_pct, low_capped), (high_pct, high_capped) = divider.lock_range(where, build / "range", middle, rate)
    print(f"lock_range_lo_pct = {low_pct:.1f}")
    print(f"lock_range_hi_pct = {high_pct:.1f}")
    print(f"lock_range_capped = {int(low_capped or high_capped)}")

    # power and lock state at the centre code
    run = divider.run_divider(where, build / "power", middle, rate)
    data = run.wave("wave")
    keep = data["time"] >= divider.SETTLE_S
    print(f"power_mw = {-np.mean(data['i(vdddiv)'][keep]) * where.vdd * 1e3:.4f}")
    lock = quadrature.lock_state(divider.differential_edges(run), rate)
    print(f"centre_period_error_pct = {lock['period_error'] * 100:.4f}")
    print(f"centre_phase_drift_pct = {lock['drift'] * 100:.4f}")
    print(f"wall_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
