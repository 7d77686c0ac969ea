"""The Icarus runner and the params reader: known answer, and every way a run must fail."""

import os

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
    (lambda text: text.replace("ilfd_free 1.5e9 ", "ilfd_free "), "4 values for 5 codes"),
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
