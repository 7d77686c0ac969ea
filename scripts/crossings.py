#!/usr/bin/env python3
"""Leaf-block testbenches at the crossings of process, supply, temperature and passives."""

import argparse
import copy
import re
import resource
import runpy
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rouqabench import sim

# process, then the overrides on that process's own corner row
CROSSINGS = {
    "ss_cold": ("ss", {"vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2, "cwire": 0.18e-15}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 110, "rscale": 0.8, "cscale": 0.8, "cwire": 0.12e-15}),
    "ss_rc_low": ("ss", {"vdd": 0.665, "temp": 110, "rscale": 0.8, "cscale": 0.8, "cwire": 0.12e-15}),
    "ff_rc_high": ("ff", {"vdd": 0.735, "temp": -40, "rscale": 1.2, "cscale": 1.2, "cwire": 0.18e-15}),
    "tt_cold": ("tt", {"vdd": 0.70, "temp": -40, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}),
    "tt_hot": ("tt", {"vdd": 0.70, "temp": 110, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}),
}
CORNERS = ("tt", "ss", "ff")

# Each block's shortest run that still makes its own checks and prints its plan figures. The ilfd
# run skips the per-device offset runs and the outbuf run its offset cases.
BLOCKS = {
    "vco": [],
    "bias": [],
    "pfd": [],
    "divider": [],
    "calpath": [],
    "outbuf": ["--nominal-only"],
    "chargepump": [],
    "ilfd": ["--no-sensitivity"],
}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.M)


def crossing_corner(name):
    """A crossing as the corner of its process with the crossing's overrides."""
    if name not in CROSSINGS:
        raise sim.SimError(f"no crossing {name!r}; crossings are {', '.join(CROSSINGS)}")
    process, overrides = CROSSINGS[name]
    found = sim.corner(process, overrides)
    found.name = name
    return found


def use_crossing(name):
    """Make sim.corner give the crossing wherever a bench asks for its own corner.

    A named corner other than the crossing still comes from the limits file.
    """
    crossing = crossing_corner(name)
    limits_corner = sim.corner

    def corner(asked=None, overrides=None):
        if asked not in (None, crossing.name):
            return limits_corner(asked, overrides)
        return sim.with_overrides(copy.deepcopy(crossing), overrides)

    sim.corner = corner
    return crossing


def bench_path(block):
    if block not in BLOCKS:
        raise sim.SimError(f"no block {block!r}; blocks are {', '.join(BLOCKS)}")
    return ROOT / "benches" / block / "run.py"


def run_here(block, where, extra):
    """Run one bench in this process; its exit status becomes ours."""
    path = bench_path(block)
    arguments = list(BLOCKS[block]) + list(extra)
    if where in CORNERS:
        arguments = ["--corner", where] + arguments
    else:
        use_crossing(where)
    sys.argv = [str(path)] + arguments
    runpy.run_path(str(path), run_name="__main__")
    return 0


def figures_of(text):
    """name = value lines of a bench's output; a value that is not a number is an error."""
    found = {}
    for key, value in FIGURE.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            raise sim.SimError(f"figure {key} has no numeric value: {value!r}") from None
    return found


def landing(folder, where):
    """vctrl of the 6.4 GHz landing from the vco run at the same corner."""
    path = folder / where / "vco.out"
    if not path.is_file():
        raise sim.SimError(f"the chargepump at {where} needs the vco run there first ({path} is missing)")
    found = figures_of(path.read_text())
    if "vctrl_6g4_v" not in found:
        raise sim.SimError(f"{path} holds no vctrl_6g4_v: the vco run there failed")
    return found["vctrl_6g4_v"]


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+" if dirty else "")


def run_one(block, where, folder):
    """One bench at one corner or crossing in a child process, its output kept under folder."""
    extra = []
    if block == "chargepump" and where not in CORNERS:
        extra = ["--landing", f"{landing(folder, where):.4f}"]
    command = [sys.executable, str(Path(__file__).resolve()), "run", block, where, *extra]
    place = folder / where
    place.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.time()
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    shown = " ".join(["scripts/crossings.py", "run", block, where, *extra])
    (place / f"{block}.out").write_text(
        f"# {shown} at {commit()}, exit {done.returncode}, {cpu:.0f} CPU s, {time.time() - began:.0f} s\n"
        + done.stdout)
    return done.returncode, cpu


def tables(folder, blocks, places, skip=None, also=()):
    """Markdown tables of the figures kept under folder, a block a table and a column a corner.

    also adds the columns of other run folders, each as (folder, label); skip leaves out the figures
    whose names it matches.
    """
    lines = []
    columns = [(where, folder, where) for where in places]
    columns += [(where, other, f"{where} {label}") for other, label in also for where in places]
    for block in blocks:
        found, heads = {}, {}
        for where, base, column in columns:
            path = base / where / f"{block}.out"
            if path.is_file():
                text = path.read_text()
                heads[column] = text.splitlines()[0]
                found[column] = {key: value for key, value in figures_of(text).items()
                                 if not (skip and re.fullmatch(skip, key))}
        if not found:
            continue
        shown = [column for _, _, column in columns if column in found]
        lines += [f"### {block}", "", "| Figure | " + " | ".join(shown) + " |",
                  "| --- |" + " --- |" * len(shown)]
        names = list(dict.fromkeys(name for where in shown for name in found[where]))
        for name in names:
            cells = [f"{found[where][name]:.4g}" if name in found[where] else "" for where in shown]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        status = []
        for where in shown:
            words = re.search(r"at (\S+), exit (-?\d+), (\d+) CPU s", heads[where])
            status.append(f"exit {words.group(2)}, {words.group(3)} s, {words.group(1)}" if words else "unknown")
        lines += ["| run | " + " | ".join(status) + " |", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    steps = parser.add_subparsers(dest="step", required=True)
    one = steps.add_parser("run", help="one bench at one crossing or corner, in this process")
    one.add_argument("block", choices=list(BLOCKS))
    one.add_argument("where", choices=list(CROSSINGS) + list(CORNERS))
    one.add_argument("extra", nargs=argparse.REMAINDER, help="further options for the bench")
    every = steps.add_parser("all", help="benches in turn, each output under --build")
    every.add_argument("--blocks", nargs="+", choices=list(BLOCKS), default=list(BLOCKS))
    every.add_argument("--at", nargs="+", choices=list(CROSSINGS) + list(CORNERS), default=list(CROSSINGS))
    every.add_argument("--build", default="build/crossings")
    table = steps.add_parser("table", help="markdown tables of the kept outputs")
    table.add_argument("--blocks", nargs="+", choices=list(BLOCKS), default=list(BLOCKS))
    table.add_argument("--at", nargs="+", choices=list(CROSSINGS) + list(CORNERS),
                       default=list(CORNERS) + list(CROSSINGS))
    table.add_argument("--build", default="build/crossings")
    table.add_argument("--also", nargs=2, action="append", default=[], metavar=("BUILD", "LABEL"),
                       help="columns of another run folder, headed with the label")
    table.add_argument("--skip", help="leave out the figures whose names match this expression")
    args = parser.parse_args()

    if args.step == "table":
        also = [(sim.build_folder(other), label) for other, label in args.also]
        print(tables(sim.build_folder(args.build), args.blocks, args.at, args.skip, also))
        return 0
    if args.step == "run":
        return run_here(args.block, args.where, args.extra)

    folder = sim.build_folder(args.build)
    failed = 0
    for where in args.at:
        for block in args.blocks:
            try:
                status, cpu = run_one(block, where, folder)
            except sim.SimError as error:
                status, cpu = 1, 0.0
                print(f"error: {error}", file=sys.stderr)
            failed += status != 0
            print(f"{block} {where}: exit {status}, {cpu:.0f} CPU s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
