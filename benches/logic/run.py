#!/usr/bin/env python3
"""Logic bench: the controller's self-checking cases around the real-number model, and the reset test."""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import rnm, sim  # noqa: E402
from rouqabench.sim import SimError  # noqa: E402

HERE = Path(__file__).resolve().parent
BASE = HERE / "base.params"
TABLES = ("pump_up", "pump_dn", "vco_f")
SHOWN = 5


def read_params(path):
    """The base set as a dictionary: scalars and lists by key, tables by key and code."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if not rest:
            raise SimError(f"{path} line {number}: {key} has no value")
        if key == "corner":
            values[key] = rest[0]
            continue
        try:
            numbers = [float(word) for word in rest]
        except ValueError:
            raise SimError(f"{path} line {number}: unreadable value in {line!r}") from None
        if key in TABLES:
            values.setdefault(key, {})[int(numbers[0])] = numbers[1:]
        elif len(numbers) == 1 and key not in ("pump_v", "vco_v", "ilfd_code", "ilfd_free", "ilfd_lock"):
            values[key] = numbers[0]
        else:
            values[key] = numbers
    return values


# case changes to the base set

def scale_ilfd(factor):
    def change(values):
        values["ilfd_free"] = [f * factor for f in values["ilfd_free"]]
    return change


def shift_ilfd(values):
    values["ilfd_code"] = [0, 20, 33, 52, 63]
    values["ilfd_free"] = [1.5e9, 2.30e9, 3.85e9, 5.0e9, 5.4e9]


def narrow_lock(values):
    # a lock range of 2 % leaves code 14 alone in the window, with codes 13 and 15 counting 31 and 33
    values["ilfd_code"] = [0, 13, 14, 15, 63]
    values["ilfd_free"] = [1.5e9, 3.1e9, 3.2e9, 3.3e9, 6.0e9]
    values["ilfd_lock"] = [0.02, 0.02]


def dac7_window(values):
    # the window at 6.4 GHz runs from about code 63 to 109, beyond a 6-bit DAC and away from the preset
    values["ilfd_code"] = [0, 40, 63, 127]
    values["ilfd_free"] = [1.0e9, 1.9e9, 2.3e9, 4.5e9]


def half_rate_ilfd(values):
    # codes below the window free-run at 1.6 GHz, so fb runs at exactly half the reference there
    values["ilfd_code"] = [0, 7, 8, 21, 40, 63]
    values["ilfd_free"] = [1.6e9, 1.6e9, 2.30e9, 3.85e9, 5.0e9, 5.8e9]


def band_gap(values):
    # bands 5 to 15 slowed by 13 %, so 6.4 GHz falls between band 4 (6.49 GHz at the bottom) and
    # band 5 (6.36 GHz at the top), and the table is flat outside the control range
    grid = values["vco_v"]
    low = grid.index(0.15)
    high = grid.index(0.55)
    for band, row in values["vco_f"].items():
        factor = 0.87 if band >= 5 else 1.0
        row = [f * factor for f in row]
        row = [row[low] if v < 0.15 else row[high] if v > 0.55 else f for v, f in zip(grid, row)]
        values["vco_f"][band] = row


def weak_pump(values):
    for key in ("pump_up", "pump_dn"):
        values[key] = {code: [i * 0.4 for i in row] for code, row in values[key].items()}


@dataclass
class Case:
    name: str
    bench: str
    about: str
    dac_bits: int = 6
    change: object = None
    plusargs: tuple = field(default_factory=tuple)


CASES = [
    Case("cold_2g4", "logic_tb", "cold start at 2.4 GHz: lock, edges and centre at the settled VCO, outputs"),
    Case("cold_2g8", "logic_tb", "cold start at 2.8 GHz"),
    Case("cold_3g2", "logic_tb", "cold start at 3.2 GHz"),
    Case("preset_below", "logic_tb", "DR-4: ILFD 35 % faster, window below the preset, bisection finds lock",
         change=scale_ilfd(1.35)),
    Case("preset_above", "logic_tb", "DR-4: ILFD table moved up by 12 codes, window 20 to 33 above the preset",
         change=shift_ilfd),
    Case("dac7", "logic_tb", "DR-39: 7-bit DAC, window about 63 to 109, preset outside it", dac_bits=7,
         change=dac7_window),
    Case("narrow_lock", "logic_tb", "ILFD lock range of 2 %: the window is code 14 alone, and its neighbours "
         "count 31 and 33, which the edge search must reject", change=narrow_lock),
    Case("band_gap", "logic_tb", "DR-11: 6.4 GHz between bands 4 and 5, the other band tried, then cal_fail and "
         "outputs gated", change=band_gap),
    Case("unreachable_trim", "logic_tb", "ILFD three times too fast at every code: cal_fail, outputs held gated",
         change=scale_ilfd(3.0)),
    Case("half_rate", "logic_tb", "DR-16: unlocked codes give fb at half the reference rate, no reference loss",
         change=half_rate_ilfd),
    Case("acquisition", "logic_tb", "DR-15: pump at 40 %, slow acquisition with slips, no restart",
         change=weak_pump),
    Case("ref_loss", "logic_tb", "reference stopped for 20 periods in lock: outputs stop within 4, flag sticky, "
         "relock when it returns"),
    Case("disable", "logic_tb", "disable at the start, band search, edge search and in lock, then lock"),
    Case("skew", "harness_tb", "DR-5, direct fb harness: fb at -50 to +50 ps in 1 ps steps with +-2 ps jitter, "
         "a cold start and 1000 cycles in lock at each (about 230,000 reference cycles), same edges, no loss",
         plusargs=("case=skew", "hold_cycles=1000")),
    Case("in_lock", "harness_tb", "DR-6, direct fb harness: in lock at -25, -5, 0, 5 and 25 ps with +-3 ps "
         "jitter, 8000 cycles each, no restart", plusargs=("case=in_lock", "hold_cycles=8000")),
    Case("band_edges", "harness_tb", "DR-13, direct fb harness: VCO table scaled so each band end lies 0.5 % "
         "above or below 6.4 GHz (64 cold starts), the band kept holds the target",
         plusargs=("case=band_edges",)),
]


def sources(bench):
    files = rnm.model_sources(controller=True)
    if bench == "harness_tb":
        files = [path for path in files if path.name != "rouqa_model.sv"]
        files += [HERE / "fb_harness.sv"]
    return files + [HERE / f"{bench}.sv"]


def run_case(case, folder, builds):
    values = read_params(BASE)
    if case.change:
        case.change(values)
    values["corner"] = f"logic-{case.name}"
    params = rnm.write_params(folder / case.name / "case.params", values,
                              f"case {case.name} of the logic bench: {case.about}")
    plusargs = case.plusargs or (f"case={case.name}",)
    result = rnm.simulate(builds[(case.bench, case.dac_bits)], folder / case.name, params=params,
                          plusargs=plusargs, name=case.name)
    if "failures" not in result.figures:
        raise SimError(f"case {case.name} printed no failures line; see {folder / case.name}")
    return case, result


def reset_test(folder, dac_bits):
    testbench = HERE / "reset_tb.sv"
    if not testbench.is_file():
        raise SimError("no reset test benches/logic/reset_tb.sv")
    vvp = rnm.compile(folder / f"reset{dac_bits}", rnm.controller_sources() + [testbench], "tb_reset",
                      name="reset", parameters={"DAC_BITS": dac_bits})
    result = rnm.simulate(vvp, folder / f"reset{dac_bits}", name="reset")
    if "x_outputs" not in result.figures:
        raise SimError(f"the reset test with DAC_BITS {dac_bits} printed no x_outputs")
    return result


def failures_of(result):
    return int(result.figures["failures"]) + len(result.errors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/logic", help="run folder under build/")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    args = parser.parse_args()
    folder = sim.bench_folder("logic", args.build)
    folder.mkdir(parents=True, exist_ok=True)
    cases = [case for case in CASES if not args.only or case.name in args.only]
    if args.only and len(cases) != len(args.only):
        raise SimError(f"unknown case in {args.only}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = time.process_time()

    builds = {}
    for key in sorted({(case.bench, case.dac_bits) for case in cases}):
        bench, dac_bits = key
        builds[key] = rnm.compile(folder / f"{bench}{dac_bits}", sources(bench), bench, name=bench,
                                  parameters={"DAC_BITS": dac_bits})

    with ThreadPoolExecutor(sim.workers()) as pool:
        done = list(pool.map(lambda case: run_case(case, folder, builds), cases))
        resets = list(pool.map(lambda bits: reset_test(folder, bits), (6, 7))) if not args.only else []

    total = 0
    gated = 0
    for case, result in done:
        count = failures_of(result)
        total += count
        lines = [line for line in result.log.splitlines() if line.startswith(("fail:", "ERROR:"))]
        for line in lines[:SHOWN]:
            print(f"# {case.name}: {line}")
        if len(lines) > SHOWN:
            print(f"# {case.name}: {len(lines) - SHOWN} more in {folder / case.name / (case.name + '.log')}")
        for key, value in result.figures.items():
            if key != "failures":
                print(f"{key} = {value:g}")
        print(f"case_{case.name} = {count}")
        if case.name == "unreachable_trim":
            gated = int(result.figures.get("unreachable_trim_gated", 0)) if count == 0 else 0
    x_outputs = sum(int(result.figures["x_outputs"]) for result in resets)
    for bits, result in zip((6, 7), resets):
        print(f"x_outputs_dac{bits} = {int(result.figures['x_outputs'])}")

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime + time.process_time() - own
    print(f"failures = {total}")
    print(f"cal_fail_gated = {gated}")
    if not args.only:
        print(f"x_outputs = {x_outputs}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
