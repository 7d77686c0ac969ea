"""The Icarus runner and the params reader: known answer, and every way a run must fail."""

import re

import pytest

from rouqabench import rnm
from rouqabench.sim import SimError

BASE = rnm.ROOT / "benches" / "logic" / "base.params"
CASES = rnm.ROOT / "tests" / "cases" / "logic"


def sources(bench):
    return rnm.model_sources(controller=False) + [CASES / f"{bench}.sv"]


def edited(tmp_path, change):
    path = tmp_path / "case.params"
    path.write_text(change(BASE.read_text()))
    return path


def run_assert(tmp_path, params=BASE, plusargs=()):
    return rnm.run(sources("model_assert_tb"), "model_assert_tb", tmp_path / "run", params, plusargs=plusargs)


def test_known_answer_run(tmp_path):
    result = rnm.run(sources("model_divider_tb"), "model_divider_tb", tmp_path, BASE)
    assert result.figures == {"ratio_msel0": 12.0, "ratio_msel1": 14.0, "ratio_msel2": 16.0}
    assert result.cpu_s > 0


def test_start_state_comes_from_params(tmp_path):
    params = edited(tmp_path, lambda text: text.replace("vctrl_start 0\n", "vctrl_start 0.3\n")
                    .replace("vc1_start 0\n", "vc1_start 0.3\n"))
    assert run_assert(tmp_path, params).figures["vctrl"] == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("c2 0.65e-12\n", ""), "key c2 is missing"),
    (lambda text: text.replace("pump_dn 7 ", "# pump_dn 7 "), "pump_dn code 7 is missing"),
    (lambda text: text.replace("vdd 0.7\n", "vdd 0.7x\n"), "not a number"),
    (lambda text: text.replace("r 8900\n", "r 8,900\n"), "not a number"),
    (lambda text: text.replace("temp 25\n", "temp 25\nbogus 1\n"), "unknown key"),
    (lambda text: text.replace("vmid 0.35\n", "vmid 0.35\nvmid 0.3\n"), "given twice"),
    (lambda text: text.replace("vmid 0.35\n", "vmid 0.95\n"), "outside"),
    (lambda text: text.replace("pump_v 0.05 0.15", "pump_v 0.15 0.05"), "not ascending"),
    (lambda text: text.replace("ilfd_code 0 8 21 40 63", "ilfd_code 0 8 21 40 64"), "does not fit"),
    (lambda text: re.sub(r"^ilfd_free \S+ ", "ilfd_free ", text, flags=re.M), "4 values for 5 codes"),
])
def test_bad_params_stop_the_run(tmp_path, change, message):
    with pytest.raises(SimError, match=message):
        run_assert(tmp_path, edited(tmp_path, change))


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(SimError, match="no params file"):
        run_assert(tmp_path, tmp_path / "absent.params")


def test_unknown_control_is_an_assertion_failure(tmp_path):
    with pytest.raises(rnm.AssertionFailure, match="unknown control"):
        run_assert(tmp_path, plusargs=("unknown",))


def test_short_divider_restart_is_an_assertion_failure(tmp_path):
    with pytest.raises(rnm.AssertionFailure, match="divider restart released after 1 div_in edges"):
        run_assert(tmp_path, plusargs=("short_restart",))


def test_vctrl_outside_vco_grid_is_an_assertion_failure(tmp_path):
    params = edited(tmp_path, lambda text: text.replace("vco_v 0 0.15", "vco_v 0.1 0.15"))
    with pytest.raises(rnm.AssertionFailure, match="outside the VCO grid"):
        run_assert(tmp_path, params)


def test_no_figure_fails(tmp_path):
    with pytest.raises(SimError, match="no figure"):
        run_assert(tmp_path, plusargs=("quiet",))


def test_missing_figure_named_fails(tmp_path):
    with pytest.raises(SimError, match="no figure lock_us"):
        rnm.run(sources("model_assert_tb"), "model_assert_tb", tmp_path, BASE, need=("lock_us",))


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="iverilog is not installed"):
        run_assert(tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial $display(\"x = 1\") endmodule\n")
    with pytest.raises(SimError, match="iverilog failed"):
        rnm.run([broken], "broken_tb", tmp_path, BASE)


def test_fatal_fails(tmp_path):
    fatal = tmp_path / "fatal_tb.sv"
    fatal.write_text("module fatal_tb; initial begin $display(\"x = 1\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(SimError, match="vvp failed"):
        rnm.run([fatal], "fatal_tb", tmp_path, BASE)


def test_params_text_writes_tables_and_refuses_nan():
    text = rnm.params_text({"corner": "tt", "vdd": 0.7, "pump_v": [0.1, 0.2], "pump_up": {1: [2e-6, 3e-6], 0: [1e-6, 2e-6]}})
    assert text.splitlines()[1:] == ["corner tt", "vdd 0.7", "pump_v 0.1 0.2", "pump_up 0 1e-06 2e-06",
                                     "pump_up 1 2e-06 3e-06"]
    with pytest.raises(SimError):
        rnm.params_text({"vdd": float("nan")})


def run_top(tmp_path, mode, params=BASE):
    files = rnm.model_sources(controller=False) + [CASES / "model_stub_ctrl.sv", rnm.MODEL / "rouqa_model.sv",
                                                   CASES / "model_top_tb.sv"]
    return rnm.run(files, "model_top_tb", tmp_path / mode, params, plusargs=(f"mode={mode}",))


def test_top_runs_clean_with_outputs_open(tmp_path):
    # 50 ns of clk_i at 3.08 GHz (the VCO at vmid in band 6)
    assert run_top(tmp_path, "clean").figures["clk_i_edges"] == pytest.approx(154, abs=2)


@pytest.mark.parametrize("mode, message", [
    ("unlocked", "output edge while the controller is unlocked"),
    ("ilfd_unlocked", "output edge while the ILFD is unlocked"),
    ("unknown", "unknown control"),
])
def test_top_assertions_fail_the_run(tmp_path, mode, message):
    with pytest.raises(rnm.AssertionFailure, match=message):
        run_top(tmp_path, mode)


def test_control_range_while_locked_fails_the_run(tmp_path):
    # preset released at vctrl 0.1 V with the pump idle, while the stand-in reports lock
    params = edited(tmp_path, lambda text: text.replace("vctrl_start 0\n", "vctrl_start 0.1\n")
                    .replace("vc1_start 0\n", "vc1_start 0.1\n"))
    with pytest.raises(rnm.AssertionFailure, match="outside the control range"):
        run_top(tmp_path, "range", params)


def test_log_reading():
    log = "\n".join(["lock_us = 3.25", "edges = 8021", "x = 1.2.3", "note: lock_us was 3", "  ratio = -1e-3 ",
                     "ERROR: model.sv:12: output edge while the ILFD is unlocked", "       Time: 100 Scope: tb",
                     "VVP ERROR: %cmp/u operand width mismatch", "FATAL: rouqa_params.sv:80: key c2 is missing"])
    figures, errors, fatal = rnm.judge(log)
    assert figures == {"lock_us": 3.25, "edges": 8021.0, "ratio": -1e-3}
    assert errors == ["ERROR: model.sv:12: output edge while the ILFD is unlocked"]
    assert len(fatal) == 2
