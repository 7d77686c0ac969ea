"""Figures of a stock-flow run, read from the flow's own logs and reports."""

import json
import re
from pathlib import Path

from rouqabench.sim import SimError

CORNERS = ("slow", "fast")
STEPS = ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan", "2_2_floorplan_macro",
         "2_3_floorplan_tapcell", "2_4_floorplan_pdn", "3_1_place_gp_skip_io", "3_2_place_iop",
         "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route",
         "5_3_fillcell", "6_1_fill", "6_report")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(SimError):
    """A flow run or report that cannot give its figure."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def route_violations(log_text, drc_text):
    """Detailed-route violations of the final route: the last count in the router's log, which must
    agree with the violations listed in its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise FlowError("the detailed-route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed-route log does not reach the end of routing")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != count:
        raise FlowError(f"the router's log counts {count} violations but its report lists {listed}")
    return count


DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay",
                "-cell_check"}
DERATE = re.compile(r"^\s*set_timing_derate\s+(.*?)\s*$", re.M)


def derate_pct(sdc_text):
    """The on-chip-variation derate in force: the smaller of the early and late margins, in percent,
    over cell and net delays of data and clock paths. A delay class without both is 0."""
    factors = {}
    for match in DERATE.finditer(sdc_text):
        words = match.group(1).split()
        flags = {word for word in words if word.startswith("-") and not re.fullmatch(NUMBER, word)}
        if flags - DERATE_FLAGS:
            raise FlowError(f"unknown option in derate line: {match.group(0).strip()!r}")
        if "-cell_check" in flags:
            continue
        values = [word for word in words if not word.startswith("-")]
        if not values or not re.fullmatch(NUMBER, values[0]) or len(values) > 1:
            raise FlowError(f"unreadable derate line: {match.group(0).strip()!r}")
        kinds = [kind for kind in ("early", "late") if "-" + kind in flags]
        if len(kinds) != 1:
            raise FlowError(f"derate line without one of -early and -late: {match.group(0).strip()!r}")
        delays = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in flags] or \
            ["cell_delay", "net_delay"]
        paths = [kind for kind in ("data", "clock") if "-" + kind in flags] or ["data", "clock"]
        edges = [kind for kind in ("rise", "fall") if "-" + kind in flags] or ["rise", "fall"]
        for delay in delays:
            for path in paths:
                for edge in edges:
                    factors[(kinds[0], delay, path, edge)] = float(values[0])
    margins = []
    for delay in ("cell_delay", "net_delay"):
        for path in ("data", "clock"):
            for edge in ("rise", "fall"):
                early = factors.get(("early", delay, path, edge))
                late = factors.get(("late", delay, path, edge))
                if early is None or late is None:
                    return 0.0
                margins.append(min(1.0 - early, late - 1.0))
    return max(0.0, round(100.0 * min(margins), 6))


SECTION = re.compile(r"^==== corner (\S+) path_delay (max|min)\s*$", re.M)


def corner_slacks(report_text):
    """Worst setup and hold slack of each corner in ns, from the per-corner path report. Every path
    must name the corner of its section."""
    sections = list(SECTION.finditer(report_text))
    slacks = {}
    for index, match in enumerate(sections):
        corner, delay = match.group(1), match.group(2)
        end = sections[index + 1].start() if index + 1 < len(sections) else len(report_text)
        body = report_text[match.end():end]
        values = [float(value) for value in
                  re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)]
        named = re.findall(r"^(?:Corner|Scene): (\S+)\s*$", body, re.M)
        kinds = re.findall(r"^Path Type: (\S+)\s*$", body, re.M)
        paths = len(re.findall(r"^Startpoint: ", body, re.M))
        if not values or len(values) != paths or len(named) != paths or len(kinds) != paths:
            raise FlowError(f"unreadable paths for corner {corner}, {delay} delay")
        if any(kind != delay for kind in kinds):
            raise FlowError(f"section of {delay} delay at corner {corner} holds {set(kinds)} paths")
        if any(name != corner for name in named):
            raise FlowError(f"section of corner {corner} reports paths of corner {set(named)}")
        if (corner, delay) in slacks:
            raise FlowError(f"corner {corner}, {delay} delay reported twice")
        slacks[(corner, delay)] = min(values) / 1000.0
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in slacks:
                raise FlowError(f"no {delay}-delay paths for corner {corner}")
    return slacks


def check_worst(slacks, metrics, tolerance_ns=0.0005):
    """The flow's own worst setup and hold slack over both corners must match the per-corner report."""
    for delay, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        if key not in metrics:
            raise FlowError(f"the final metrics have no {key}")
        worst = min(slacks[(corner, delay)] for corner in CORNERS)
        if abs(float(metrics[key]) / 1000.0 - worst) > tolerance_ns:
            raise FlowError(f"{key} is {metrics[key]} ps but the corner report's worst is {worst} ns")


def check_steps(log_dir):
    """Every step's log is there and ends with the flow's timing line."""
    for step in STEPS:
        text = _read(Path(log_dir) / f"{step}.log")
        if not re.search(r"^Elapsed time: .*CPU time:", text, re.M):
            raise FlowError(f"step {step} did not finish")
        if re.search(r"^\[ERROR ", text, re.M):
            raise FlowError(f"step {step} logged an error")


def figures(work, platform="asap7", design="rouqa_ctrl", variant="base"):
    """The flow figures of one run folder (the flow's WORK_HOME)."""
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    results = work / "results" / platform / design / variant
    check_steps(logs)

    final_log = _read(logs / "6_report.log")
    loaded = re.findall(r"^read_sdc (\S+)\s*$", final_log, re.M)
    if len(loaded) != 1:
        raise FlowError("the final report's log does not show one read_sdc")
    sdc = Path(loaded[0])
    if sdc.parent.resolve() != results.resolve():
        raise FlowError(f"the final report read {sdc}, outside the run's results")

    try:
        metrics = json.loads(_read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable final metrics: {error}") from None

    slacks = corner_slacks(_read(reports / "6_corner_timing.rpt"))
    check_worst(slacks, metrics)
    return {
        "route_violations": route_violations(_read(logs / "5_2_route.log"),
                                             _read(reports / "5_route_drc.rpt")),
        "derate_pct": derate_pct(_read(sdc)),
        "setup_slack_slow_ns": slacks[("slow", "max")],
        "hold_slack_slow_ns": slacks[("slow", "min")],
        "setup_slack_fast_ns": slacks[("fast", "max")],
        "hold_slack_fast_ns": slacks[("fast", "min")],
    }
