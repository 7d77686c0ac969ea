#!/usr/bin/env python3
"""Output buffers on the locked divider: duty, quadrature error and the skew from one input offset."""

import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divider, quadrature, sim, wave

OUTPUTS = ("out_i", "out_q", "out_ib", "out_qb")
OFFSET_INSTANCE = "Xout_q"
OFFSET_DEVICE = "Nap_n"
OFFSET_V = 0.015
STEP_S = 1e-12
FREE_CODES = (0, 16, 32, 48, 63)


def buffered(where, folder, code, cells_text=None):
    run = divider.run_divider(where, folder, code, divider.RATES_HZ[0], buffers=True, step=STEP_S,
                              probes=["v(ip)", "v(in)", *(f"v({name})" for name in OUTPUTS), "i(vddbuf)"],
                              cells_text=cells_text)
    data = run.wave("wave")
    level = where.vdd / 2
    rises = {name: wave.window(wave.crossings(data["time"], data[f"v({name})"], level, "rise"), divider.SETTLE_S)
             for name in OUTPUTS}
    duty = {name: quadrature.duty_pct(data["time"], data[f"v({name})"], level, start=divider.SETTLE_S)
            for name in OUTPUTS}
    worst, spacings = quadrature.quadrature_error(*(rises[name] for name in OUTPUTS))
    keep = data["time"] >= divider.SETTLE_S
    power = -np.mean(data["i(vddbuf)"][keep]) * where.vdd / 8
    lock = quadrature.lock_state(divider.differential_edges(run), divider.RATES_HZ[0])
    return {"rises": rises, "duty": duty, "worst": worst, "spacings": spacings, "power": power, "lock": lock}


def skewed_cells(where):
    """The cells with one buffer copied under its own name and one input device offset."""
    text = divider.netlist_text(["ilfd", "outbuf"])
    block = re.search(r"^\.subckt\s+outbuf\s.*?^\.ends[^\n]*", text, re.M | re.S | re.I)
    if not block:
        raise sim.SimError("no outbuf subckt in the netlist")
    copy = re.sub(r"^\.subckt\s+outbuf", ".subckt outbuf_offset", block.group(0), flags=re.M | re.I)
    copy = re.sub(r"^\.ends.*", ".ends outbuf_offset", copy, flags=re.M)
    copy = divider.offset_device(copy, "outbuf_offset", OFFSET_DEVICE, OFFSET_V)
    return text + "\n" + copy + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--code", type=int, help="divider code; by default the centre of the searched lock edges")
    args = parser.parse_args()
    where = sim.corner(args.corner, {"wire_div": args.wire_div} if args.wire_div else None)
    build = sim.ROOT / "build" / "outbuf" / where.name
    began = time.time()

    # centre code of the divider at 6.4 GHz
    code = args.code
    if code is None:
        free = divider.free_curve(where, build / "search", FREE_CODES)
        first = divider.start_code(FREE_CODES, free, divider.RATES_HZ[0] / 2)
        (low, _), (high, _) = divider.lock_edges(where, build / "search", divider.RATES_HZ[0], first)
        code = (low + high) // 2
    print(f"divider_code = {code}")

    # nominal buffers
    nominal = buffered(where, build / "nominal", code)
    if not nominal["lock"]["locked"]:
        raise sim.SimError(f"divider not locked at code {code}")
    for name in OUTPUTS:
        print(f"duty_pct_{name.removeprefix('out_')} = {nominal['duty'][name]:.3f}")
    print(f"duty_min_pct = {min(nominal['duty'].values()):.3f}")
    print(f"duty_max_pct = {max(nominal['duty'].values()):.3f}")
    print(f"quad_err_deg = {abs(nominal['worst']):.4f}")
    for label, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), nominal["spacings"]):
        print(f"spacing_{label}_deg = {value:.4f}")
    print(f"power_mw_each = {nominal['power'] * 1e3:.4f}")

    # one input device of the Q buffer offset by 15 mV, in a copy of the netlist
    folder = build / "offset"
    text = skewed_cells(where)
    deck_text = divider.BUFFERS.replace(f"{OFFSET_INSTANCE} qp qn out_q vddbuf 0 outbuf",
                                        f"{OFFSET_INSTANCE} qp qn out_q vddbuf 0 outbuf_offset")
    if deck_text == divider.BUFFERS:
        raise sim.SimError(f"no instance {OFFSET_INSTANCE} to offset")
    saved = divider.BUFFERS
    divider.BUFFERS = deck_text
    try:
        offset = buffered(where, folder, code, cells_text=text)
    finally:
        divider.BUFFERS = saved
    period = 2 / divider.RATES_HZ[0]
    moved = quadrature.shift(nominal["rises"]["out_q"], offset["rises"]["out_q"], period)
    print(f"skew_offset_ps = {moved * 1e12:.4f}")
    print(f"quad_err_offset_deg = {abs(offset['worst']):.4f}")
    print(f"duty_offset_q_pct = {offset['duty']['out_q']:.3f}")
    print(f"wall_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
