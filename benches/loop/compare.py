#!/usr/bin/env python3
"""Phase step on the whole loop on transistors against the real-number model, at one corner."""

import argparse
import importlib.util
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import loop, loopmodel, sim
from rouqabench.pfd import overlap_width
from rouqabench.sim import SimError

HERE = Path(__file__).resolve().parent
# fb lags ref at release, as in the settling run of the loop bench
START = 120e-12
CYCLES = 80


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _load("loop_run", HERE / "run.py")
model = _load("loop_model_run", HERE / "model.py")


def transistor_step(where, folder, start, cycles, clock):
    """Characterise the loop, then release the whole transistor loop at the error start."""
    found = bench.characterise(where, folder, clock)
    volts, sunk, vmid = bench.pump_row(where, found.trimmed, folder / "pumprow")
    clock.book("pump")
    state = bench.start_state(where, found, folder)
    data, released = bench.core_run(where, found.trimmed, state, start, folder / "transistors", cycles)
    clock.book("transistors")

    time = data["time"]
    ref_rises = bench.edges(time, bench.column(data, "v(ref)"), where)
    fb_rises = bench.edges(time, bench.column(data, "v(fb)"), where)
    ref_rises, fb_rises = ref_rises[ref_rises > bench.RESTART], fb_rises[fb_rises > bench.RESTART]
    paired, errors = loop.phase_errors(ref_rises, fb_rises, time[-1])
    count = loop.count_error(ref_rises, fb_rises, bench.vco_rises(data), bench.N, time[-1])
    if count:
        raise SimError(f"the transistor step lost its count (count error {count})")
    if paired.size < cycles:
        raise SimError(f"the transistor step holds {paired.size} reference cycles, {cycles} needed")

    overlap = overlap_width(time, bench.column(data, "v(xcore.up)"), bench.column(data, "v(xcore.dn)"), where.vdd / 2,
                            paired[0] - bench.PERIOD / 2, paired[cycles - 1] + bench.PERIOD / 2)

    # the tuning row, scaled so that the released vctrl gives 6.4 GHz as the loop top does
    row = found.preset.freqs * bench.F_VCO / float(np.interp(released.vctrl, found.preset.volts, found.preset.freqs))
    return {
        "corner": where.name, "band": found.preset.band, "code": found.preset.code, "icp_code": bench.ICP_CODE,
        "vco_v": found.preset.volts.tolist(), "vco_f": row.tolist(), "vctrl": released.vctrl,
        "pump_v": volts.tolist(), "pump_dn": sunk.tolist(), "vmid": vmid, "filter": list(found.filter),
        "edges": list(found.preset.edges), "pfd_reset": overlap, "ref": paired[:cycles].tolist(),
        "errors": errors[:cycles].tolist(),
    }


def table(record, modelled, every=4):
    """The two trajectories side by side, every few cycles, as Markdown."""
    lines = ["| Cycle | Transistors (ps) | Model (ps) | Difference (ps) |", "| --- | --- | --- | --- |"]
    for index in range(0, len(record["errors"]), every):
        measured, found = record["errors"][index] * 1e12, modelled[index] * 1e12
        lines.append(f"| {index} | {measured:.2f} | {found:.2f} | {found - measured:+.2f} |")
    return "\n".join(lines) + "\n"


def write_record(record, modelled, error_pct, model_cpu_s, doc):
    """Replace the all-transistor section of the agreement document with this run."""
    text = doc.read_text()
    heading = "## All-transistor step"
    if heading not in text:
        raise SimError(f"{doc.name} has no section {heading!r}")
    head = text[:text.index(heading)]
    start = record["errors"][0] * 1e12
    body = (f"{heading}\n\n"
            f"The section below is written by `make loop-model-compare` (benches/loop/compare.py) from its last run.\n\n"
            f"Every block of the loop top runs on transistors (schematic). The bench characterises the loop as the "
            f"loop bench does, holds the pump, clears the PFD and rests the divider for 2 ns, and releases them "
            f"with fb lagging its first ref edge by the start error. The model starts from the same vctrl, C1 "
            f"voltage and error, with parameters from the same characterisation.\n\n"
            f"Corner {record['corner']}, band {record['band']}, ILFD code {record['code']}, pump code "
            f"{record['icp_code']}, start error {start:.2f} ps, {len(record['errors'])} reference cycles. "
            f"The largest difference is {error_pct:.1f} % of the start error. The transistor step took {record['cpu_s']:.0f} CPU "
            f"seconds and the model {model_cpu_s:.1f} s.\n\n" + table(record, modelled))
    doc.write_text(head + body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--start-ps", type=float, default=START * 1e12)
    parser.add_argument("--transistor-run", help="step.json of an earlier run of this script, to rerun the model alone")
    parser.add_argument("--doc", help="agreement document to write the result into")
    args = parser.parse_args()

    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "loop_compare" / where.name
    clock = bench.Clock()
    if args.transistor_run:
        record = json.loads(Path(args.transistor_run).read_text())
    else:
        record = transistor_step(where, folder, args.start_ps * 1e-12, args.cycles, clock)
        record["cpu_s"] = sum(clock.parts.values())
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "step.json").write_text(json.dumps(record, indent=1))
    print(f"start_error_ps = {record['errors'][0] * 1e12:.4g}")

    modelled = model.trajectory(where, record, folder / "model")
    clock.book("model")
    error_pct = loopmodel.trajectory_error_pct(record["errors"], modelled)
    print(f"model_error_pct = {error_pct:.4g}")
    for part, seconds in clock.parts.items():
        print(f"cpu_{part}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(clock.parts.values()):.0f}")
    if args.doc:
        write_record(record, modelled, error_pct, clock.parts["model"], sim.ROOT / args.doc)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
