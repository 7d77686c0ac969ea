import json
import shutil
from pathlib import Path

import pytest

from rouqabench import flowreport
from rouqabench.flowreport import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# corner slacks

def test_corner_slacks_known_report():
    slacks = flowreport.corner_slacks(text("corner_timing.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.0387406)
    assert slacks[("slow", "min")] == pytest.approx(0.0389765)
    assert slacks[("fast", "max")] == pytest.approx(0.4137288)
    assert slacks[("fast", "min")] == pytest.approx(0.0188780)


def test_corner_slacks_follow_the_corner_in_both_orders():
    slow_worse = flowreport.corner_slacks(text("corner_timing.rpt"))
    fast_worse = flowreport.corner_slacks(text("corner_timing_fast_worse.rpt"))
    for delay in ("max", "min"):
        assert slow_worse[("slow", delay)] == pytest.approx(fast_worse[("fast", delay)])
        assert slow_worse[("fast", delay)] == pytest.approx(fast_worse[("slow", delay)])
        assert slow_worse[("slow", delay)] != pytest.approx(slow_worse[("fast", delay)])


def test_paths_of_the_other_corner_fail():
    with pytest.raises(FlowError, match="reports paths of corner"):
        flowreport.corner_slacks(text("corner_timing_mislabelled.rpt"))


def test_setup_paths_under_the_hold_heading_fail():
    swapped = text("corner_timing.rpt").replace("Path Type: min", "Path Type: max")
    with pytest.raises(FlowError, match="holds"):
        flowreport.corner_slacks(swapped)


def test_missing_corner_section_fails():
    report = text("corner_timing.rpt")
    cut = report.index("==== corner fast path_delay min")
    with pytest.raises(FlowError, match="no min-delay paths for corner fast"):
        flowreport.corner_slacks(report[:cut])


def test_garbled_slack_fails():
    garbled = text("corner_timing.rpt").replace("-38.7406   slack (VIOLATED)", "-38,7406   slack (VIOLATED)")
    with pytest.raises(FlowError, match="unreadable paths"):
        flowreport.corner_slacks(garbled)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flowreport.corner_slacks("")


def test_worst_must_match_the_flow_metrics():
    slacks = flowreport.corner_slacks(text("corner_timing.rpt"))
    flowreport.check_worst(slacks, {"finish__timing__setup__ws": -38.7406, "finish__timing__hold__ws": 18.878})
    with pytest.raises(FlowError, match="setup"):
        flowreport.check_worst(slacks, {"finish__timing__setup__ws": 64.6198, "finish__timing__hold__ws": 18.878})
    with pytest.raises(FlowError, match="no finish__timing__hold__ws"):
        flowreport.check_worst(slacks, {"finish__timing__setup__ws": -38.7406})


# route violations

def test_route_violations_last_iteration():
    assert flowreport.route_violations(text("route.log"), text("route_drc.rpt")) == 2
    assert flowreport.route_violations(text("route_clean.log"), text("route_clean_drc.rpt")) == 0


def test_route_violations_must_agree_with_the_report():
    with pytest.raises(FlowError, match="lists 0"):
        flowreport.route_violations(text("route.log"), text("route_clean_drc.rpt"))


def test_unfinished_route_fails():
    unfinished = text("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="does not reach"):
        flowreport.route_violations(unfinished, text("route_drc.rpt"))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# derate

def test_derate_known():
    assert flowreport.derate_pct(text("final.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smaller_margin():
    assert flowreport.derate_pct(text("final_split.sdc")) == pytest.approx(3.0)
    late_small = text("final.sdc").replace("-late 1.0500", "-late 1.0200")
    assert flowreport.derate_pct(late_small) == pytest.approx(2.0)


def test_missing_derate_is_zero():
    assert flowreport.derate_pct(text("final_no_late.sdc")) == 0.0
    assert flowreport.derate_pct("current_design rouqa_ctrl\n") == 0.0


def test_garbled_derate_fails():
    with pytest.raises(FlowError, match="unreadable derate"):
        flowreport.derate_pct(text("final_garbled.sdc"))


# a whole run folder

def run_folder(tmp_path):
    work = tmp_path / "work"
    logs = work / "logs" / "asap7" / "rouqa_ctrl" / "base"
    reports = work / "reports" / "asap7" / "rouqa_ctrl" / "base"
    results = work / "results" / "asap7" / "rouqa_ctrl" / "base"
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    done = "Elapsed time: 0:10.00[h:]min:sec. CPU time: user 9.50 sys 0.20 (97%). Peak memory: 300000KB.\n"
    for step in flowreport.STEPS:
        (logs / f"{step}.log").write_text(done)
    (logs / "5_2_route.log").write_text(text("route_clean.log") + done)
    (logs / "6_report.log").write_text(f"read_sdc {results / '6_1_fill.sdc'}\n" + done)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": -38.7406, "finish__timing__hold__ws": 18.878}))
    shutil.copy(CASES / "route_clean_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "corner_timing.rpt", reports / "6_corner_timing.rpt")
    shutil.copy(CASES / "final.sdc", results / "6_1_fill.sdc")
    return work, logs


def test_run_folder_figures(tmp_path):
    work, _ = run_folder(tmp_path)
    found = flowreport.figures(work)
    assert found["route_violations"] == 0
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.0387406)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.018878)


def test_missing_step_log_fails(tmp_path):
    work, logs = run_folder(tmp_path)
    (logs / "4_1_cts.log").unlink()
    with pytest.raises(FlowError, match="missing"):
        flowreport.figures(work)


def test_unfinished_step_fails(tmp_path):
    work, logs = run_folder(tmp_path)
    (logs / "5_1_grt.log").write_text("[ERROR GRT-0118] Routing congestion too high.\n")
    with pytest.raises(FlowError, match="5_1_grt"):
        flowreport.figures(work)


def test_missing_corner_report_fails(tmp_path):
    work, _ = run_folder(tmp_path)
    (work / "reports" / "asap7" / "rouqa_ctrl" / "base" / "6_corner_timing.rpt").unlink()
    with pytest.raises(FlowError, match="missing"):
        flowreport.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work, logs = run_folder(tmp_path)
    (logs / "6_report.json").write_text("{finish__timing")
    with pytest.raises(FlowError, match="unreadable final metrics"):
        flowreport.figures(work)


def test_check_derates_are_left_out_and_unknown_options_fail():
    with_check = text("final.sdc") + "set_timing_derate -cell_check -late 1.2000\n"
    assert flowreport.derate_pct(with_check) == pytest.approx(5.0)
    with pytest.raises(FlowError, match="unknown option"):
        flowreport.derate_pct(text("final.sdc") + "set_timing_derate -late -scenes slow 1.0500\n")
