#!/usr/bin/env python3
"""Loop filter from the linear model: bandwidth and peaking, and a search for a given Kvco."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import loopmodel, sim


def show(r, c1, c2, icp, kvco, n, icp_tracks_r=True):
    bw, peaking = loopmodel.response(r, c1, c2, icp, kvco, n)
    low, high, worst = loopmodel.spread(r, c1, c2, icp, kvco, n, icp_tracks_r)
    print(f"r_kohm = {r / 1e3:g}")
    print(f"c1_pf = {c1 * 1e12:g}")
    print(f"c2_pf = {c2 * 1e12:g}")
    print(f"icp_ua = {icp * 1e6:g}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:g}")
    print(f"n = {n:g}")
    print(f"bw_mhz = {bw / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"bw_min_mhz = {low / 1e6:.3f}")
    print(f"bw_max_mhz = {high / 1e6:.3f}")
    print(f"peaking_max_db = {worst:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r", type=float, default=7.5e3, help="ohm")
    parser.add_argument("--c1", type=float, default=32e-12, help="F")
    parser.add_argument("--c2", type=float, default=0.8e-12, help="F")
    parser.add_argument("--icp", type=float, default=30e-6, help="A")
    parser.add_argument("--kvco", type=float, default=2.9e9, help="Hz/V, local, where lock lands")
    parser.add_argument("--n", type=float, default=16)
    parser.add_argument("--search", action="store_true", help="pick R, C1, C2 and Icp for --kvco")
    parser.add_argument("--icp-fixed", action="store_true",
                        help="spread with Icp independent of R (a reference that does not track R)")
    args = parser.parse_args()
    tracks = not args.icp_fixed

    if args.search:
        found = loopmodel.search(args.kvco, args.n, icp_tracks_r=tracks)
        print(f"icp_code = {found['icp_code']}")
        show(found["r"], found["c1"], found["c2"], found["icp"], args.kvco, args.n, tracks)
    else:
        show(args.r, args.c1, args.c2, args.icp, args.kvco, args.n, tracks)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
