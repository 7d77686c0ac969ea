#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow, with figures read from the flow's reports."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import flowreport, sim  # noqa: E402
from rouqabench.flowreport import FlowError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/flow", help="run folder under build/")
    args = parser.parse_args()
    folder = sim.bench_folder("flow", args.build)

    # The flow skips steps whose outputs look current, so every run starts from an empty folder.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    own = time.process_time()
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder / "work")],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}; its log is {log}")

    found = flowreport.figures(folder / "work")
    print(f"route_violations = {found['route_violations']}")
    print(f"derate_pct = {found['derate_pct']:.2f}")
    for key in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{key} = {found[key]:.4f}")
    print(f"cpu_s = {sim.cpu_seconds() + time.process_time() - own:.1f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
