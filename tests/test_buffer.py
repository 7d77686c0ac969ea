import importlib.util
import math

import pytest

from rouqabench import buffer, sim
from rouqabench.sim import SimError

CASES = sim.ROOT / "tests" / "cases" / "outbuf"
DRIVER = sim.ROOT / "benches" / "outbuf" / "driver.sp"
VDD = 0.7

CELL = """* two inverters
.subckt outbuf inp inn out vdd vss
Ca inp a 1f
Na_p b a vdd vdd pmos_slvt l=20n nfin=2 $ first
Na_n b a vss vss nmos_slvt l=20n
+ nfin=2 $ continued
Nb_p out b vdd vdd pmos_slvt l=20n nfin=4
Nb_n out b vss vss nmos_slvt l=20n nfin=4
.ends outbuf
"""


def good_figures(**changes):
    found = {"delay_rise_ps": 22.0, "delay_fall_ps": 21.5, "period_ps": 312.5, "duty_pct": 49.9,
             "power_mw": 0.14, "cin_ff": 1.4, "out_low": -0.01, "out_high": 0.71, "in_low": 0.1,
             "in_high": 0.65, "in_rise_ps": 22.0, "in_fall_ps": 19.0}
    found.update(changes)
    return found


# offset copy of the cell

def test_every_transistor_gets_its_own_offset():
    text, devices = buffer.offset_cell(CELL, "outbuf", "outbuf_dut")
    assert devices == ["na_p", "na_n", "nb_p", "nb_n"]
    assert text.startswith(".subckt outbuf_dut inp inn out vdd vss")
    assert text.rstrip().endswith(".ends outbuf_dut")
    for device in devices:
        assert text.count(f"delvtrand={{dvt_{device}}}") == 1
    # the continued line is joined, so its offset sits on the one device line
    assert "nmos_slvt l=20n nfin=2 delvtrand={dvt_na_n}" in text
    assert "Ca inp a 1f" in text


def test_cells_the_copy_cannot_handle_fail():
    with pytest.raises(SimError):
        buffer.offset_cell(CELL, "other")
    with pytest.raises(SimError):
        buffer.offset_cell(CELL.replace("Nb_n", "Xsub out b vdd vss inv\nNb_n"))
    with pytest.raises(SimError):
        buffer.offset_cell(CELL.replace("nfin=4\n.ends", "nfin=4 delvtrand=0.01\n.ends"))
    with pytest.raises(SimError):
        buffer.offset_cell(CELL.replace(".ends outbuf", ""))
    with pytest.raises(SimError):
        buffer.offset_cell(".subckt outbuf a b\nR1 a b 1k\n.ends outbuf\n")


def test_case_offsets_one_device_and_zero_the_rest():
    devices = ["na_p", "na_n", "nb_p"]
    text = buffer.case_params(devices, {"na_n": -0.015}, {"freq": "3.2e9"})
    assert ".param dvt_na_n=-0.015" in text
    assert ".param dvt_na_p=0" in text and ".param dvt_nb_p=0" in text
    assert ".param freq=3.2e9" in text
    with pytest.raises(SimError):
        buffer.case_params(devices, {"nx": 0.015}, {})


# figures the deck printed

def test_good_figures_pass():
    values = buffer.figures(good_figures(), VDD, 312.5e-12)
    assert values["delay_rise_ps"] == 22.0


@pytest.mark.parametrize("changes", [
    {"delay_rise_ps": math.nan},
    {"delay_fall_ps": -0.5},
    {"delay_rise_ps": 170.0},
    {"delay_fall_ps": 80.0},
    {"out_high": 0.5},
    {"out_low": 0.2},
    {"cin_ff": 0.0},
    {"power_mw": -0.1},
    {"duty_pct": 0.0},
    {"in_high": 0.1},
])
def test_garbled_figures_fail(changes):
    with pytest.raises(SimError):
        buffer.figures(good_figures(**changes), VDD)


def test_missing_figure_fails():
    found = good_figures()
    del found["cin_ff"]
    with pytest.raises(SimError):
        buffer.figures(found, VDD)


def test_wrong_period_fails():
    buffer.figures(good_figures(period_ps=312.5), VDD, 312.5e-12)
    with pytest.raises(SimError):
        buffer.figures(good_figures(period_ps=330.0), VDD, 312.5e-12)


def test_shift_keeps_edges_and_sign():
    nominal = good_figures(delay_rise_ps=20.0, delay_fall_ps=21.0)
    moved = good_figures(delay_rise_ps=21.0, delay_fall_ps=20.5)
    assert buffer.shift(nominal, moved) == pytest.approx({"rise": 1.0, "fall": -0.5})
    assert buffer.shift(moved, nominal) == pytest.approx({"rise": -1.0, "fall": 0.5})


def test_root_sum():
    assert buffer.root_sum([0.3, -0.4]) == pytest.approx(0.5)
    with pytest.raises(SimError):
        buffer.root_sum([])
    with pytest.raises(SimError):
        buffer.root_sum([0.1, math.nan])


# the deck itself, with a stand-in of known delays in place of the buffer

def standin(tmp_path, name, rise_ps=30.0, fall_ps=30.0, gain=20, cin_ff=1.0, leak_ua=(0, 0)):
    values = {"freq": "3.2e9", "t_settle": "2e-9", "cycles": 4, "tstep": "1.5e-12", "vlo": "0.10", "vhi": "0.65",
              "pfin": 8, "nfin": 8, "rise_delay": f"{rise_ps}p", "fall_delay": f"{fall_ps}p", "gain": gain,
              "sel": int(rise_ps >= fall_ps), "cin_test": f"{cin_ff}f", "leak_dc": f"{leak_ua[0]}u",
              "leak_step": f"{leak_ua[1]}u"}
    return buffer.run_case(sim.corner("tt"), tmp_path / name, (CASES / "standin.sp").read_text(), [], {},
                           DRIVER.read_text(), values)


def test_known_shift_reads_back(tmp_path):
    nominal = standin(tmp_path, "nominal")
    later = buffer.shift(nominal, standin(tmp_path, "later", rise_ps=31.0))
    assert later["rise"] == pytest.approx(1.0, rel=0.02)
    # the time grid alone moves an edge by about 0.02 ps
    assert abs(later["fall"]) < 0.05
    earlier = buffer.shift(nominal, standin(tmp_path, "earlier", rise_ps=29.0))
    assert earlier["rise"] == pytest.approx(-1.0, rel=0.02)
    falling = buffer.shift(nominal, standin(tmp_path, "falling", fall_ps=31.5))
    assert falling["fall"] == pytest.approx(1.5, rel=0.02)
    assert abs(falling["rise"]) < 0.05


def test_delay_duty_and_input_capacitance_read_back(tmp_path):
    found = standin(tmp_path, "duty", rise_ps=30.0, fall_ps=45.625, cin_ff=2.0)
    assert found["delay_rise_ps"] == pytest.approx(30.0, abs=0.3)
    assert found["delay_fall_ps"] == pytest.approx(45.625, abs=0.3)
    # the differential input is high for exactly half a period
    assert found["duty_pct"] == pytest.approx(55.0, abs=0.1)
    assert found["period_ps"] == pytest.approx(312.5, rel=1e-3)
    assert found["cin_ff"] == pytest.approx(2.0, rel=0.02)
    assert found["power_mw"] == pytest.approx(0.07, rel=1e-3)
    # an input current, here 1 fC across the window, is not counted as capacitance
    leaky = standin(tmp_path, "leaky", cin_ff=2.0, leak_ua=(5, 5))
    assert leaky["cin_ff"] == pytest.approx(2.0, rel=0.02)


def test_dead_or_runt_output_fails(tmp_path):
    with pytest.raises(SimError):
        standin(tmp_path, "dead", gain=0)
    with pytest.raises(SimError):
        standin(tmp_path, "runt", gain=2)


# the bench's loop over cases

def load_bench():
    spec = importlib.util.spec_from_file_location("outbuf_run", sim.ROOT / "benches" / "outbuf" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_bench(monkeypatch, stall_at=None, other_error=False):
    """The bench with a fake deck: a case moves the rising edge by its offset times 10 ps/V."""
    bench = load_bench()
    steps = []

    def run_case(where, folder, cell_text, devices, offsets, drive_text, values, period=None):
        steps.append(float(values["tstep"]))
        if other_error:
            raise SimError("outbuf: ngspice failed (1): no such vector")
        if stall_at is not None and float(values["tstep"]) > 1e-12 and len(steps) == stall_at:
            raise SimError("outbuf: ngspice failed (1): doAnalyses; Timestep too small")
        moved = 10e-12 * sum(offsets.values()) * 1e12
        return good_figures(delay_rise_ps=20.0 + moved, delay_fall_ps=21.0)

    monkeypatch.setattr(bench.buffer, "run_case", run_case)
    monkeypatch.setattr(bench, "cells", lambda ilfd: ("", ["na", "nb"]))
    monkeypatch.setattr(bench.sys, "argv", ["run.py", "--corner", "tt"])
    return bench, steps


def test_bench_root_sum_and_signs(monkeypatch, capsys):
    bench, steps = fake_bench(monkeypatch)
    bench.main()
    out = capsys.readouterr().out
    assert "shift_ps_na_plus_rise = +0.1500" in out
    assert "shift_ps_nb_minus_rise = -0.1500" in out
    assert f"edge_sigma_rise_ps_plus = {math.sqrt(2) * 0.15:.4f}" in out
    assert "edge_sigma_fall_ps_plus = 0.0000" in out
    assert set(steps) == {bench.STEP_S}


def test_bench_stall_reruns_every_case_at_1_ps(monkeypatch, capsys):
    bench, steps = fake_bench(monkeypatch, stall_at=4)
    bench.main()
    out = capsys.readouterr().out
    assert "step_ps = 1\n" in out
    assert steps[:4] == [bench.STEP_S] * 4
    assert set(steps[4:]) == {1e-12}
    # two rates and two signs on each of two devices, all at the finer step
    assert len(steps[4:]) == 6


def test_bench_other_errors_are_not_retried(monkeypatch):
    bench, steps = fake_bench(monkeypatch, other_error=True)
    with pytest.raises(SimError):
        bench.main()
    assert steps == [bench.STEP_S]
