"""The logic bench's own reading: params, case changes and the failures it counts."""

import importlib.util

import pytest

from rouqabench import rnm
from rouqabench.sim import SimError

spec = importlib.util.spec_from_file_location("logic_run", rnm.ROOT / "benches" / "logic" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def base():
    return bench.read_params(bench.BASE)


def holds(values, band, target=6.4e9):
    grid = values["vco_v"]
    row = values["vco_f"][band]
    return row[grid.index(0.15)] <= target <= row[grid.index(0.55)]


def window(values, f_half=3.2e9, codes=64):
    found = []
    points = list(zip(values["ilfd_code"], values["ilfd_free"]))
    for code in range(codes):
        for (c0, f0), (c1, f1) in zip(points, points[1:]):
            if code <= c1 or (c1, f1) == points[-1]:
                free = f0 + (f1 - f0) * (code - c0) / (c1 - c0)
                break
        low, high = values["ilfd_lock"]
        if free * (1 - low) <= f_half <= free * (1 + high):
            found.append(code)
    return (found[0], found[-1]) if found else None


def test_base_set_reads_whole():
    values = base()
    assert values["vdd"] == 0.7
    assert sorted(values["pump_up"]) == list(range(16))
    assert len(values["vco_f"][5]) == len(values["vco_v"])
    assert values["pump_up"][5][values["pump_v"].index(0.35)] == pytest.approx(30e-6)
    assert window(values) == (8, 21)


def test_base_set_round_trips_through_the_writer(tmp_path):
    path = rnm.write_params(tmp_path / "case.params", base())
    assert bench.read_params(path) == base()


@pytest.mark.parametrize("line", ["vdd 0.7x", "r", "pump_up 3 1e-6 abc"])
def test_garbled_or_empty_line_fails(tmp_path, line):
    path = tmp_path / "bad.params"
    path.write_text(bench.BASE.read_text() + line + "\n")
    with pytest.raises(SimError):
        bench.read_params(path)


def test_band_gap_leaves_no_band_for_the_target():
    values = base()
    assert holds(values, 5) and not holds(values, 4)
    bench.band_gap(values)
    assert not any(holds(values, band) for band in range(16))
    assert values["vco_f"][4][values["vco_v"].index(0.15)] > 6.4e9 > values["vco_f"][5][values["vco_v"].index(0.55)]


def test_case_windows_move_where_the_cases_say():
    below, above, seven = base(), base(), base()
    bench.scale_ilfd(1.35)(below)
    bench.shift_ilfd(above)
    bench.dac7_window(seven)
    assert window(below)[1] < 14 < window(above)[0]
    assert window(seven, codes=128)[0] >= 63 and window(seven, codes=128)[1] > 100
    unreachable = base()
    bench.scale_ilfd(3.0)(unreachable)
    assert window(unreachable) is None


def test_failures_count_assertions_too():
    result = rnm.Result(log="", figures={"failures": 2.0}, errors=["ERROR: x"], cpu_s=0.1)
    assert bench.failures_of(result) == 3


def test_case_without_failures_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rnm, "simulate", lambda *args, **kwargs: rnm.Result("", {"lock_us": 1.0}, [], 0.1))
    case = bench.CASES[0]
    with pytest.raises(SimError, match="no failures line"):
        bench.run_case(case, tmp_path, {(case.bench, case.dac_bits): tmp_path / "x.vvp"})


def test_missing_reset_test_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "HERE", tmp_path)
    with pytest.raises(SimError, match="no reset test"):
        bench.reset_test(tmp_path, 6)
