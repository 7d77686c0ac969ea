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
    count = len(frequencies)
    stop = start + count * dwell
    time = np.arange(0, stop, step / 4)
    index = np.clip(np.floor((time - start) / dwell).astype(int), 0, count - 1)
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


def test_ends_read_the_first_and_second_level():
    where = corner("ss", 0.665)
    wanted = [1.9e9, 2.3e9]
    data = staircase(where, 15, wanted, transient=3e9)
    assert bench.staircase_frequencies(data, where, 15, 2) == pytest.approx(wanted, rel=2e-4)
    with pytest.raises(SimError):
        bench.staircase_frequencies(staircase(where, 15, wanted, cut=2.5e-9), where, 15, 2)


def test_ends_deck_follows_the_sweep_until_its_first_step(monkeypatch):
    monkeypatch.setattr(sim, "header", lambda where: "* corner\n")
    where = corner()
    ends = bench.staircase_deck(where, [5], bench.end_levels(where), bench.FAST_OP)
    sweep = bench.tuning_deck(where, [5])
    assert "pwl(0 0.1500 {start+1*dwell} 0.1500 {start+1*dwell+2e-11} 0.5500)" in ends
    assert "pwl(0 0.1500 {start+1*dwell} 0.1500 {start+1*dwell+2e-11} 0.2000 " in sweep
    assert f"reset\n{bench.FAST_OP}\ntran" in ends and bench.FAST_OP not in sweep
    start, dwell, step = bench.timing(5, where)
    assert f"tran {step:.3e} {start + 2 * dwell:.4e} 0 {step:.3e}" in ends


def test_landing_levels_stay_inside_the_control_range():
    where = corner()
    assert bench.landing_levels(where, 0.30) == pytest.approx((0.25, 0.35))
    assert bench.landing_levels(where, 0.16) == pytest.approx((0.15, 0.25))
    assert bench.landing_levels(where, 0.56) == pytest.approx((0.45, 0.55))


def test_window_supply_averages_whole_periods():
    where = corner()
    wanted = [5.0e9, 5.5e9, 6.0e9]
    data = staircase(where, 5, wanted)
    time = data["time"]
    start, dwell, _ = bench.timing(5, where)
    index = np.clip(np.floor((time - start) / dwell).astype(int), 0, 2)
    mean = np.array([-4e-3, -5e-3, -6e-3])[index]
    # a ripple locked to vp averages out over whole periods only
    ripple = 2e-3 * (data["v(vp)"] / where.vdd - 0.5)
    data["i(vdd)"] = mean + ripple
    assert bench.window_supply(data, where, 5, 3) == pytest.approx([-4e-3, -5e-3, -6e-3], rel=2e-3)
    data["i(vdd)"] = -data["i(vdd)"]
    assert bench.window_supply(data, where, 5, 3) == pytest.approx([4e-3, 5e-3, 6e-3], rel=2e-3)


def tap_wave(period, delay, high_n, swing_n=0.6, stop=4e-9, step=0.1e-12):
    """vp and vn as steep logistic edges; vn rises half a period plus delay after vp and stays high high_n."""
    time = np.arange(0, stop, step)
    edge = 4e-12

    def square(first, high, swing, base):
        phase = np.mod(time - first, period)
        up = 1 / (1 + np.exp(-phase / edge)) / (1 + np.exp((phase - high) / edge))
        wrapped = 1 / (1 + np.exp(-(phase - period) / edge))
        return base + swing * np.clip(up + wrapped, 0, 1)

    vp = square(0.0, period / 2, 0.6, 0.05)
    vn = square(period / 2 + delay - (high_n - period / 2) / 2, high_n, swing_n, 0.1)
    return {"time": time, "v(vp)": vp, "v(vn)": vn}


def test_tap_figures_read_delay_and_duty_at_each_signal_mid_swing():
    period = 156.25e-12
    for delay in (2e-12, -3e-12):
        found = bench.tap_figures(tap_wave(period, delay, period / 2), 1 / period, 4e-9)
        assert found["offset"] == pytest.approx(delay, abs=0.05e-12)
        assert found["high_p"] == pytest.approx(period / 2, abs=0.05e-12)
        assert found["high_n"] == pytest.approx(period / 2, abs=0.05e-12)
    for extra in (5e-12, -4e-12):
        # a smaller swing on another base: its own mid level keeps the high time
        found = bench.tap_figures(tap_wave(period, 0.0, period / 2 + extra, swing_n=0.4), 1 / period, 4e-9)
        assert found["high_n"] - found["high_p"] == pytest.approx(extra, abs=0.05e-12)
        assert found["offset"] == pytest.approx(0.0, abs=0.05e-12)


def test_tap_figures_fail_on_a_dead_tap():
    period = 156.25e-12
    data = tap_wave(period, 0.0, period / 2)
    data["v(vn)"] = np.full(data["time"].size, 0.35)
    with pytest.raises(SimError):
        bench.tap_figures(data, 1 / period, 4e-9)


def test_mismatch_sample_puts_an_offset_on_every_transistor_line():
    where = sim.Corner("tt", "tt", 0.7, 25.0, {"sigma_vt": 0.015})
    first = bench.Sample(where, 3)
    again = bench.Sample(where, 3)
    other = bench.Sample(where, 4)
    lines = first.place(["xvco vctrl band3 band2 band1 band0 en vp vn vdd 0 vco",
                         "xcal vp vn itap calsel calen divin vdrv 0 calpath",
                         "Nstn en start 0 0 nmos_rvt l=20n nfin=3", "Rb3 b3s band3 10k"])
    assert lines[0].endswith(" vco_sample") and lines[1].endswith(" calpath_sample")
    assert "delvtrand=" in lines[2] and "delvtrand" not in lines[3]
    devices = [line for line in first.cells.splitlines() if line.split() and line.split()[0][0] in "Nn"]
    assert devices and all("delvtrand=" in line for line in devices)
    assert len(first.devices) == len(devices) >= 128
    assert first.cells == again.cells and first.cells != other.cells
    values = np.array([float(line.split("delvtrand=")[1].split()[0]) for line in devices])
    assert 0.010 < values.std() < 0.020


def model_vco(band, volt):
    """Frequency of a model bank: 8.5 % a code, and 40 % more over the control range."""
    return 9.0e9 / 1.085 ** band * (1 + (volt - 0.15))


def fake_landing(monkeypatch, where):
    decks = []

    def deck(corner, bands, levels, op=None, sample=None, waves="v(vp)"):
        decks.append((bands[0], list(levels)))
        return ""

    def read(path):
        band, levels = decks[-1]
        # the bank drifts up by 5 MHz a window
        data = staircase(where, band, [model_vco(band, level) + 5e6 * index for index, level in enumerate(levels)])
        data["i(vdd)"] = np.full(data["time"].size, -5e-3)
        return data

    monkeypatch.setattr(bench, "staircase_deck", deck)
    monkeypatch.setattr(bench, "simulate", lambda make, corner, folder, name: make(bench.FAST_OP))
    monkeypatch.setattr(bench.sim, "read_wrdata", read)
    return decks


def test_run_landing_moves_its_levels_to_the_target(monkeypatch, tmp_path):
    where = corner()
    decks = fake_landing(monkeypatch, where)
    found = bench.run_landing(where, tmp_path, 6.4e9, 5, 0.45)
    # band 5 of the model reaches 6.4 GHz near 0.23 V, so the first guess misses and the levels move
    volt = 0.15 + 6.4e9 / (9.0e9 / 1.085 ** 5) - 1
    assert found["band"] == 5 and len(decks) == 2 and found["decks"] == 2
    assert decks[-1][1][0] == decks[-1][1][2] < decks[-1][1][1]
    # the landing is read at the time of the high window, so it sits one window of drift lower
    assert found["vctrl"] == pytest.approx(volt - 5e6 / (9.0e9 / 1.085 ** 5), abs=2e-4)
    assert found["kvco"] == pytest.approx(9.0e9 / 1.085 ** 5, rel=2e-3)
    assert found["drift"] == pytest.approx(5e6, rel=0.05)
    assert found["supply"] == pytest.approx(-5e-3)


def test_run_landing_changes_band_at_either_end_of_the_range(monkeypatch, tmp_path):
    where = corner()
    decks = fake_landing(monkeypatch, where)
    # band 9 tops out below 6.4 GHz, so the search must go to faster bands, which have lower codes
    found = bench.run_landing(where, tmp_path, 6.4e9, 9, 0.54)
    assert found["band"] < 9 and decks[1][0] == 8
    assert model_vco(found["band"], found["vctrl"]) + 5e6 == pytest.approx(6.4e9, rel=2e-4)
    decks.clear()
    # band 0 starts at 9 GHz, and 8.5 % a code puts 6.4 GHz five codes slower
    found = bench.run_landing(where, tmp_path, 6.4e9, 0, 0.16)
    assert found["band"] == 5 and decks[1][0] == 5
    assert model_vco(found["band"], found["vctrl"]) + 5e6 == pytest.approx(6.4e9, rel=2e-4)
    with pytest.raises(SimError):
        bench.run_landing(where, tmp_path, 20e9, 0, 0.5)


def test_simulate_tries_the_operating_point_options_in_order(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, name):
        tried.append(deck)
        if deck in failing:
            raise SimError(f"{deck} failed")
        return deck

    monkeypatch.setattr(bench.sim, "run", run)
    place = sim.ROOT / "build" / "test"
    failing = {bench.FAST_OP}
    assert bench.simulate(lambda op: op, corner(), place, "ends") is None
    assert tried == [bench.FAST_OP, None]
    tried.clear()
    failing = {None}
    cold = sim.Corner("ff", "ff", 0.735, -40.0, {})
    assert bench.simulate(lambda op: op, cold, place, "ends") == bench.SHUNT_OP
    assert tried == [None, bench.SHUNT_OP]
    failing = {bench.FAST_OP, None, bench.SHUNT_OP}
    with pytest.raises(SimError):
        bench.simulate(lambda op: op, corner(), place, "ends")


def test_nearest_mid_moves_to_the_band_that_lands_nearer_mid_control(monkeypatch, tmp_path):
    where = corner()
    decks = fake_landing(monkeypatch, where)
    # band 7 of the model lands 6.4 GHz near 0.41 V and band 6 near 0.31 V, which is nearer 0.35 V
    first = bench.run_landing(where, tmp_path, 6.4e9, 7, 0.41)
    assert first["band"] == 7 and first["vctrl"] > 0.35
    moved = bench.nearest_mid(where, tmp_path, 6.4e9, first, 1.085)
    assert moved["band"] == 6 and abs(moved["vctrl"] - 0.35) < abs(first["vctrl"] - 0.35)
    # from band 6 the neighbour is band 7 again, which lands farther from mid, so nothing is run
    count = len(decks)
    assert bench.nearest_mid(where, tmp_path, 6.4e9, moved, 1.085) is moved
    assert len(decks) == count


def test_mismatch_spread_of_kvco_over_the_sample_free_cell(monkeypatch, tmp_path):
    kvco = {None: 3.0e9, 0: 2.4e9, 1: 3.6e9, 2: 3.3e9}

    def sample(where, folder, index):
        result = {"name": "nominal" if index is None else f"sample{index}", "f_low": 4.4e9, "f_high": 7.1e9,
                  "reach_4g8": True, "reach_6g4": True, "band": 5, "vctrl": 0.35, "kvco": kvco[index],
                  "f_tap": 6.4e9, "period": 156e-12, "high_p": 78e-12, "high_n": 78e-12, "offset": 0.0}
        return result

    monkeypatch.setattr(bench, "mismatch_sample", sample)
    figures, failed = bench.mismatch(sim.Corner("tt", "tt", 0.7, 25.0, {"sigma_vt": 0.015}), tmp_path, 3)
    assert not failed
    assert figures["kvco_ratio_min"] == pytest.approx(0.8)
    assert figures["kvco_ratio_max"] == pytest.approx(1.2)
    assert "| 0.800 |" in (tmp_path / "samples.md").read_text()


def test_mismatch_without_a_nominal_landing_gives_no_spread(monkeypatch, tmp_path):
    def sample(where, folder, index):
        result = {"name": "nominal" if index is None else f"sample{index}", "f_low": 4.4e9, "f_high": 7.1e9,
                  "reach_4g8": True, "reach_6g4": True, "band": 5, "vctrl": 0.35, "kvco": 3.0e9,
                  "f_tap": 6.4e9, "period": 156e-12, "high_p": 78e-12, "high_n": 78e-12, "offset": 0.0}
        if index is None:
            result = {"name": "nominal", "error": "run failed"}
        return result

    monkeypatch.setattr(bench, "mismatch_sample", sample)
    figures, failed = bench.mismatch(sim.Corner("tt", "tt", 0.7, 25.0, {"sigma_vt": 0.015}), tmp_path, 2)
    assert failed
    assert "kvco_ratio_min" not in figures


def test_hold_figures_name_the_margin():
    ends = bench.vco.Ends([0.15, 0.55], [0, 1], [6.0e9, 5.5e9], [7.2e9, 6.6e9])
    figures = bench.hold_figures(ends, 0.35)
    assert figures["fine_range_min_pct"] == pytest.approx(20.0)
    assert figures["step_max_pct"] == pytest.approx(100 * (6.6 / 6.05 - 1))
    assert figures["fine_less_step_pct"] == pytest.approx(20.0 - figures["step_max_pct"])
    assert figures["step_to_fine_ratio"] == pytest.approx(figures["step_max_pct"] / 20.0)
