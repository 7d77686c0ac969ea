import importlib.util

import numpy as np
import pytest

from rouqabench import sim
from rouqabench.sim import SimError


def load_bench():
    spec = importlib.util.spec_from_file_location("vco_run", sim.ROOT / "benches" / "vco" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def corner(process="tt", vdd=0.7):
    return sim.Corner(process, process, vdd, 25.0, {})


def staircase(where, band, frequencies, transient=None, cut=None):
    """vp of a sine that takes one frequency a control level, and another while it settles."""
    start, dwell, step = bench.timing(band, where)
    stop = start + bench.POINTS * dwell
    time = np.arange(0, stop, step / 4)
    index = np.clip(np.floor((time - start) / dwell).astype(int), 0, bench.POINTS - 1)
    rate = np.asarray(frequencies)[index]
    if transient is not None:
        since = np.mod(time - start, dwell)
        settling = ((since < bench.SETTLE) & (index > 0)) | (time < start + bench.SETTLE)
        rate = np.where(settling, transient, rate)
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    value = where.vdd / 2 * (1 + np.sin(2 * np.pi * phase))
    if cut is not None:
        keep = time < cut
        time, value = time[keep], value[keep]
    return {"time": time, "v(vp)": value}


def test_window_frequencies_known():
    where = corner()
    wanted = np.linspace(5.0e9, 6.6e9, bench.POINTS)
    found = bench.window_frequencies(staircase(where, 5, wanted), where, 5)
    assert found == pytest.approx(wanted, rel=2e-4)


def test_window_frequencies_skip_the_settling_part():
    where = corner()
    wanted = np.linspace(5.0e9, 6.6e9, bench.POINTS)
    found = bench.window_frequencies(staircase(where, 5, wanted, transient=9e9), where, 5)
    assert found == pytest.approx(wanted, rel=2e-4)


def test_window_frequencies_double_rate_reads_double():
    where = corner()
    wanted = np.linspace(2.8e9, 3.4e9, bench.POINTS)
    found = bench.window_frequencies(staircase(where, 15, 2 * wanted), where, 15)
    assert found == pytest.approx(2 * wanted, rel=2e-4)
    assert found[-1] > found[0]


def test_window_frequencies_slowest_window_holds_two_edges_at_every_corner():
    # bottom of band 15 in the tuning runs at each corner, less 5 %
    for process, lowest in (("ss", 1.84e9), ("tt", 2.84e9), ("ff", 4.56e9)):
        where = corner(process)
        wanted = np.full(bench.POINTS, 0.95 * lowest)
        found = bench.window_frequencies(staircase(where, 15, wanted), where, 15)
        assert found == pytest.approx(wanted, rel=1e-3)


def test_window_frequencies_fail_on_a_short_or_dead_run():
    where = corner()
    start, dwell, _ = bench.timing(5, where)
    wanted = np.linspace(5.0e9, 6.6e9, bench.POINTS)
    with pytest.raises(SimError):
        bench.window_frequencies(staircase(where, 5, wanted, cut=start + 7 * dwell), where, 5)
    dead = staircase(where, 5, wanted)
    dead["v(vp)"] = np.full(dead["time"].size, where.vdd)
    with pytest.raises(SimError):
        bench.window_frequencies(dead, where, 5)
    with pytest.raises(KeyError):
        bench.window_frequencies({"time": dead["time"]}, where, 5)


def test_timing_scales_with_the_band():
    tt, ff = corner("tt"), corner("ff")
    assert bench.timing(15, tt) == pytest.approx((2.0e-9, 1.95e-9, 6e-12))
    start, dwell, step = bench.timing(0, tt)
    assert start == pytest.approx(1.2e-9)
    assert step == pytest.approx(9e-12 / 1.078 ** 15)
    assert bench.timing(3, ff)[2] == pytest.approx(3e-12)
    window = lambda band: bench.timing(band, tt)[1] - bench.SETTLE
    assert window(15) / window(14) == pytest.approx(1.078)


def test_build_folder_stays_under_build():
    assert sim.build_folder("build/vco_cpu/run") == sim.ROOT / "build" / "vco_cpu" / "run"
    for name in ("build", "build/../doc", "/tmp/vco", "doc"):
        with pytest.raises(SimError):
            sim.build_folder(name)
