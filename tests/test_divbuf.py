import tomllib

import numpy as np
import pytest

from rouqabench import divbuf, quadrature, wave
from rouqabench.sim import ROOT, SimError

PERIOD = 1 / 3.2e9
CASES = ROOT / "tests" / "cases" / "divbuf"
SLIPS = tomllib.loads((CASES / "slips.toml").read_text())


def window_figures(skews=None, duty=0.5, periods=None, count=5, name="a", start=3e-9):
    """Measured edges of the four outputs as the deck prints them, with per-output skew and duty.

    duty is one fraction for every output or a fraction for each.
    """
    skews = skews or {}
    periods = periods or {}
    figures = {}
    for order, out in enumerate(divbuf.OUTPUTS):
        period = periods.get(out, PERIOD)
        first = start + 7e-12 + order * PERIOD / 4 + skews.get(out, 0.0)
        rises = first + period * np.arange(count)
        falls = rises + (duty[out] if isinstance(duty, dict) else duty) * period
        for index in range(count):
            figures[f"{name}_{out}_rise{index + 1}"] = rises[index]
            figures[f"{name}_{out}_fall{index + 1}"] = falls[index]
    return figures


def lock_figures(period=PERIOD, count=5, start=0.6e-9):
    return {f"lock{index + 1}": start + 1e-12 + period * index for index in range(count)}


# quadrature and duty from measured edges

def test_known_skew_and_duty_read_back():
    skew = 2e-12
    result = divbuf.window(window_figures({"q": skew}, duty=0.47), "a", 6.4e9, 5)
    assert result["locked"]
    assert result["quad_deg"] == pytest.approx(skew / PERIOD * 360, rel=1e-6)
    assert result["spacings"][0] == pytest.approx(90 + skew / PERIOD * 360, rel=1e-6)
    assert result["spacings"][1] == pytest.approx(90 - skew / PERIOD * 360, rel=1e-6)
    assert result["duty"]["i"] == pytest.approx(47.0, abs=1e-6)


def test_duty_is_high_time_over_period():
    rises = 1e-9 + PERIOD * np.arange(5)
    assert divbuf.duty_pct(rises, rises + 0.55 * PERIOD) == pytest.approx(55.0, abs=1e-9)
    # a first fall before the first rise is not part of a period
    falls = np.concatenate(([rises[0] - 0.3 * PERIOD], rises[:-1] + 0.4 * PERIOD))
    assert divbuf.duty_pct(rises, falls) == pytest.approx(40.0, abs=1e-9)


def test_duty_without_a_fall_fails():
    rises = 1e-9 + PERIOD * np.arange(5)
    with pytest.raises(SimError):
        divbuf.duty_pct(rises, rises[:2] + 0.5 * PERIOD)


def test_swapped_i_and_q_is_caught():
    figures = window_figures()
    swapped = {}
    for key, value in figures.items():
        out = key.split("_")[1]
        other = {"i": "q", "q": "i", "ib": "qb", "qb": "ib"}[out]
        swapped[key.replace(f"_{out}_", f"_{other}_")] = value
    result = divbuf.window(swapped, "a", 6.4e9, 5)
    assert result["quad_deg"] == pytest.approx(180, abs=1e-6)


def test_worst_picked_in_both_orders():
    small = {"quad_deg": 1.0, "duty": {"i": 49.0, "q": 50.0, "ib": 50.5, "qb": 50.0}}
    large = {"quad_deg": 3.0, "duty": {"i": 50.0, "q": 47.5, "ib": 50.0, "qb": 52.5}}
    for order in ([small, large], [large, small]):
        worst = divbuf.worst_of(order)
        assert worst["quad_deg"] == 3.0
        assert worst["duty_min"] == 47.5
        assert worst["duty_max"] == 52.5


def test_no_samples_fails():
    with pytest.raises(SimError):
        divbuf.worst_of([])


def test_beating_output_is_unlocked():
    # Q runs 1.5 % slow: its spacing to I walks by 5 degrees a period
    figures = window_figures(periods={"q": PERIOD * 1.015})
    result = divbuf.window(figures, "a", 6.4e9, 5)
    assert not result["locked"]
    assert not result["locks"]["q"]["locked"]
    assert result["locks"]["i"]["locked"]


def test_lock_window_decides():
    assert divbuf.lock_test(lock_figures(), 6.4e9, 5)["locked"]
    assert not divbuf.lock_test(lock_figures(period=PERIOD * 1.01), 6.4e9, 5)["locked"]
    assert not divbuf.lock_test(lock_figures(period=PERIOD / 2), 6.4e9, 5)["locked"]
    assert not divbuf.lock_test(lock_figures(period=PERIOD * 2), 6.4e9, 5)["locked"]
    # a divider that stalled leaves edges missing, which is unlocked and not an error
    partial = lock_figures()
    del partial["lock4"], partial["lock5"]
    assert not divbuf.lock_test(partial, 6.4e9, 5)["locked"]


def test_doubtful_verdicts_near_the_limits():
    state = divbuf.lock_test(lock_figures(), 6.4e9, 5)
    assert state["locked"] and not divbuf.doubtful(state)
    # locked, but its drift is near the limit: 0.3 % longer periods walk 1.2 % in four periods
    state = divbuf.lock_test(lock_figures(period=PERIOD * 1.003), 6.4e9, 5)
    assert state["locked"] and divbuf.doubtful(state)
    # a slow beat just outside the limit, and a fast one far outside it
    state = divbuf.lock_test(lock_figures(period=PERIOD * 1.015), 6.4e9, 5)
    assert not state["locked"] and divbuf.doubtful(state)
    state = divbuf.lock_test(lock_figures(period=PERIOD * 1.2), 6.4e9, 5)
    assert not state["locked"] and not divbuf.doubtful(state)
    # a stalled divider is not doubtful
    partial = lock_figures()
    del partial["lock5"]
    assert not divbuf.doubtful(divbuf.lock_test(partial, 6.4e9, 5))


def test_missing_or_garbled_edges_fail():
    figures = window_figures()
    del figures["a_qb_fall3"]
    with pytest.raises(SimError, match="a_qb_fall3"):
        divbuf.window(figures, "a", 6.4e9, 5)
    figures = window_figures()
    figures["a_i_rise3"] = figures["a_i_rise1"]
    with pytest.raises(SimError):
        divbuf.window(figures, "a", 6.4e9, 5)
    figures = window_figures()
    figures["a_q_rise2"] = float("nan")
    with pytest.raises(SimError):
        divbuf.window(figures, "a", 6.4e9, 5)


# ngspice logs

def test_failed_measures_are_left_out():
    figures, failed = divbuf.measured_figures((CASES / "measures.log").read_text())
    assert failed == {"lock3"}
    assert figures["lock2"] == pytest.approx(9.72711e-10)
    assert "lock3" not in figures
    assert not divbuf.lock_test(figures, 6.4e9, 5)["locked"]


def test_other_errors_in_a_log_fail():
    with pytest.raises(SimError):
        divbuf.measured_figures((CASES / "other_error.log").read_text())


def test_garbled_values_fail():
    figures = lock_figures()
    figures["lock5"] = 6.0
    with pytest.raises(SimError, match="outside"):
        divbuf.lock_test(figures, 6.4e9, 5, span=(0.6e-9, 2.6e-9))
    figures = window_figures()
    figures["a_ib_fall5"] = 6.0
    with pytest.raises(SimError, match="outside"):
        divbuf.window(figures, "a", 6.4e9, 5, span=(3e-9, 5e-9))


# cell copies with offsets

def offsets_by_device(text):
    found = {}
    stack = []
    for line in divbuf.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            stack.append(words[1])
        elif words[0].lower() == ".ends":
            stack.pop()
        elif words[0][0] in "Nn":
            value = [word for word in words if word.startswith("delvtrand=")]
            assert len(value) == 1, line
            found[(stack[-1], words[0])] = float(value[0].split("=")[1])
    return found


def copies(sample):
    text = (CASES / "nested.sp").read_text()
    instances = {"top_a": ("top", "a"), "top_b": ("top", "b")}
    return divbuf.instance_copies(text, instances, divbuf.seeded_offsets(sample, 0.015))


def test_every_transistor_of_every_instance_gets_its_own_offset():
    text, devices = copies(3)
    # per instance: Nt, and two stages each with two devices and a leaf of two
    assert len(devices) == 18
    assert len(set(devices)) == 18
    values = offsets_by_device(text)
    assert len(values) == 18
    assert len(set(values.values())) == 18
    assert 0.002 < np.std(list(values.values())) < 0.04


def test_nested_instances_are_separate_copies():
    text, devices = copies(3)
    cells = divbuf.parse(text)
    # the nested stage stays inside its parent's copy, where it sees the parent's parameter
    assert {"top_a__x1", "top_a__x2"} <= set(cells["top_a"].nested)
    assert {"top_b__x1", "top_b__x2"} <= set(cells["top_b"].nested)
    assert any(line.startswith(".param width=2") for line in cells["top_a"].lines)
    # the leaf is defined at the top level, so each of its copies is too
    assert {"top_a__x1__xleaf", "top_a__x2__xleaf", "top_b__x1__xleaf"} <= set(cells)
    assert "a/X2/Xleaf/Nl1" in devices
    # the continuation line is joined and keeps its width
    stage = cells["top_a"].nested["top_a__x1"]
    assert any("nfin=2" in line and line.startswith("Ns1") for line in stage.lines)
    assert any(line.split()[-1] == "top_a__x1__xleaf" for line in stage.lines)


def test_same_seed_same_offsets_other_seed_other_offsets():
    first = offsets_by_device(copies(5)[0])
    again = offsets_by_device(copies(5)[0])
    other = offsets_by_device(copies(6)[0])
    assert first == again
    assert all(first[key] != other[key] for key in first)


def test_no_offsets_writes_zero():
    text, _ = divbuf.instance_copies((CASES / "nested.sp").read_text(), {"top_a": ("top", "a")}, divbuf.no_offsets)
    assert set(offsets_by_device(text).values()) == {0.0}


def test_bad_netlists_fail():
    with pytest.raises(SimError, match="no subcircuit"):
        divbuf.instance_copies((CASES / "nested.sp").read_text(), {"x": ("missing", "x")}, divbuf.no_offsets)
    with pytest.raises(SimError, match="M line"):
        divbuf.instance_copies(".subckt c a b\nM1 a b 0 0 nch\n.ends c\n", {"x": ("c", "x")}, divbuf.no_offsets)
    with pytest.raises(SimError, match="not defined"):
        divbuf.instance_copies(".subckt c a b\nX1 a b other\n.ends c\n", {"x": ("c", "x")}, divbuf.no_offsets)
    with pytest.raises(SimError, match="no .ends"):
        divbuf.parse(".subckt c a b\nN1 a b 0 0 nmos_lvt\n")
    with pytest.raises(SimError, match="already"):
        divbuf.instance_copies(".subckt c a b\nN1 a b 0 0 nmos_lvt delvtrand=0.01\n.ends c\n", {"x": ("c", "x")},
                               divbuf.no_offsets)


def test_input_load_keeps_the_first_stage_and_the_next_gates():
    text = (CASES / "chain.sp").read_text()
    cell = divbuf.parse(text)["chain"]
    kept = divbuf.input_load(cell, ("inp",))
    names = [line.split()[0] for line in kept.lines]
    assert names == ["Cc", "Rb", "Cw_a", "Cw_c", "Cdec", "N1p", "N1n", "N2p", "N2n"]
    # each kept device keeps the offset it has in the full copy
    full, full_devices = divbuf.instance_copies(text, {"c_full": ("chain", "x")}, divbuf.seeded_offsets(2, 0.015))
    part, part_devices = divbuf.instance_copies(text, {"c_part": ("chain", "x", ("inp",))},
                                                divbuf.seeded_offsets(2, 0.015))
    assert part_devices == ["x/N1p", "x/N1n", "x/N2p", "x/N2n"]
    values = {device: value for (cell_name, device), value in offsets_by_device(full).items()}
    assert {device: value for (cell_name, device), value in offsets_by_device(part).items()} == \
        {device: values[device] for device in ("N1p", "N1n", "N2p", "N2n")}


def test_input_load_of_a_wrong_port_or_an_unloaded_input_fails():
    cell = divbuf.parse((CASES / "chain.sp").read_text())["chain"]
    with pytest.raises(SimError, match="no port"):
        divbuf.input_load(cell, ("inn",))
    with pytest.raises(SimError, match="no transistor"):
        divbuf.input_load(cell, ("out",))


# searches

def window_lock(low, high, calls=None):
    def locked(code):
        if calls is not None:
            calls.append(code)
        return low <= code <= high
    return locked


def test_nominal_edges_found_from_a_start_code():
    locked = window_lock(5, 20)
    start = divbuf.start_code(locked)
    assert start == 16
    assert divbuf.nominal_edges(locked, start, 16) == (5, 20)
    assert divbuf.nominal_edges(window_lock(7, 45), 32, 16) == (7, 45)


def test_unbracketed_window_is_found_and_named():
    assert divbuf.nominal_edges(window_lock(0, 20), 16, 16) == (0, 20)
    assert divbuf.nominal_edges(window_lock(10, 63), 32, 16) == (10, 63)
    assert "not bracketed" in divbuf.unbracketed(0, 20)
    assert "not bracketed" in divbuf.unbracketed(10, 63)
    assert divbuf.unbracketed(1, 62) is None


def test_no_locked_code_fails():
    with pytest.raises(SimError):
        divbuf.start_code(lambda code: False)


def quiet(text):
    pass


def test_sample_edge_near_the_sample_free_edge():
    for edge in range(3, 8):
        calls = []
        assert divbuf.sample_edge(window_lock(edge, 20, calls), 5, +1, 20, note=quiet) == edge
        assert len(calls) <= 4
    for edge in range(18, 23):
        calls = []
        assert divbuf.sample_edge(window_lock(5, edge, calls), 20, -1, 5, note=quiet) == edge
        assert len(calls) <= 4
    # an edge that did not move takes two runs
    calls = []
    divbuf.sample_edge(window_lock(5, 20, calls), 5, +1, 20, note=quiet)
    assert sorted(calls) == [4, 5]


def test_edge_taken_only_between_two_tested_codes():
    for low in range(0, 30):
        for high in (low, low + 1, low + 9, 63):
            calls = []
            known = {}
            found = divbuf.sample_edge(window_lock(low, high, calls), 8, +1, 21, known, note=quiet)
            assert found == low
            assert low in calls and (low == 0 or low - 1 in calls)
            found = divbuf.sample_edge(window_lock(low, high, calls), 21, -1, low, known, note=quiet)
            assert found == high
            assert high in calls and (high == 63 or high + 1 in calls)
            assert len(calls) == len(set(calls))


def test_walk_cost_grows_with_the_log_of_the_shift():
    for shift in (4, 8, 16, 30):
        calls = []
        assert divbuf.sample_edge(window_lock(10 + shift, 60, calls), 10, +1, 60, note=quiet) == 10 + shift
        assert len(calls) <= 2 * np.log2(shift) + 4
        calls = []
        assert divbuf.sample_edge(window_lock(2, 33 + shift, calls), 33, -1, 2, note=quiet) == 33 + shift
        assert len(calls) <= 2 * np.log2(shift) + 4


def test_inward_walk_stops_at_the_other_edge():
    # the whole window moved down: the high edge is found between the sample's low edge and the start
    calls = []
    assert divbuf.sample_edge(window_lock(3, 11, calls), 20, -1, 3, note=quiet) == 11
    assert min(calls) >= 3 and max(calls) <= 20


def test_walk_on_the_tt_edges():
    # lock windows of the twelve tt samples around the sample-free window 8 to 21
    windows = [(9, 24), (8, 22), (7, 27), (7, 22), (10, 23), (9, 19), (10, 25), (7, 26), (9, 21), (13, 22),
               (11, 18), (11, 24)]
    tests = 0
    for low, high in windows:
        known = {}
        assert divbuf.sample_edge(window_lock(low, high), 8, +1, 21, known, note=quiet) == low
        assert divbuf.sample_edge(window_lock(low, high), 21, -1, low, known, note=quiet) == high
        tests += len(known)
    assert tests == 92


def test_probe_order_holds_every_code_once():
    order = divbuf.probe_order(64)
    assert order[:7] == [32, 16, 48, 8, 24, 40, 56]
    assert sorted(order) == list(range(64))


def test_edges_beyond_the_other_sample_free_edge():
    # the sample's window lies above the sample-free high edge: the range search finds it and says so
    notes = []
    known = {}
    low = divbuf.sample_edge(window_lock(30, 40), 5, +1, 20, known, note=notes.append)
    assert low == 30
    assert any("halving" in text for text in notes)
    assert divbuf.sample_edge(window_lock(30, 40), 20, -1, low, known, note=quiet) == 40
    # a window moved far outward
    assert divbuf.sample_edge(window_lock(5, 60), 20, -1, 5, note=quiet) == 60
    # a window of one odd code far from the sample-free edges
    assert divbuf.sample_edge(window_lock(45, 45), 5, +1, 20, note=quiet) == 45


def test_range_search_takes_a_fixed_count_of_probes():
    for low, high in ((30, 40), (1, 3), (60, 62), (45, 45)):
        calls = []
        known = {}
        found = divbuf.sample_edge(window_lock(low, high, calls), 17, +1, 21, known, note=quiet)
        assert found == low
        assert divbuf.sample_edge(window_lock(low, high, calls), 21, -1, found, known, note=quiet) == high
        assert len(calls) == len(set(calls)) <= 64


def test_window_at_the_end_of_the_code_range():
    notes = []
    assert divbuf.sample_edge(window_lock(0, 20), 6, +1, 14, note=notes.append) == 0
    assert any("end of the code range" in text for text in notes)
    notes = []
    assert divbuf.sample_edge(window_lock(30, 63), 51, -1, 30, note=notes.append) == 63
    assert any("end of the code range" in text for text in notes)
    # the last code locks alone
    assert divbuf.sample_edge(window_lock(63, 63), 51, -1, 63, note=quiet) == 63


def test_no_lock_at_any_code_fails():
    calls = []
    with pytest.raises(SimError, match="no lock at any code"):
        divbuf.sample_edge(window_lock(70, 80, calls), 17, +1, 51, note=quiet)
    assert sorted(calls) == list(range(64))


def test_lock_range_on_a_grid():
    assert divbuf.lock_range(lambda percent: percent <= 35, 10, 50, 2) == (30, False)
    assert divbuf.lock_range(lambda percent: percent <= 6, 10, 50, 2) == (5, False)
    assert divbuf.lock_range(lambda percent: True, 10, 50, 2) == (50, True)
    assert divbuf.lock_range(lambda percent: False, 10, 50, 2) == (0, False)
    assert divbuf.lock_range(lambda percent: percent <= 49, 10, 50, 2) == (40, False)


def test_lock_range_counts_its_probes():
    calls = []

    def locked_at(percent):
        calls.append(percent)
        return percent <= 17.5

    assert divbuf.lock_range(locked_at, 10, 40, 2) == (17.5, False)
    assert calls == [40, 10, 25, 17.5]
    # a capped side takes one run
    calls = []
    assert divbuf.lock_range(lambda percent: calls.append(percent) or True, 10, 40, 2) == (40, True)
    assert calls == [40]


# VCO tap replay

def test_tap_shape_and_replay_keep_swing_and_skew():
    frequency = 6.3e9
    skew = 1.5e-12
    time = np.arange(0, 2e-9, 0.2e-12)

    def tap(moment):
        phase = 2 * np.pi * frequency * moment
        return 0.47 + 0.23 * np.sin(phase) + 0.02 * np.sin(3 * phase)

    plus, minus = tap(time), tap(time - 0.5 / frequency - skew)
    phase, shape_plus, shape_minus, period = divbuf.tap_shape(time, plus, minus, 4, 64)
    assert period == pytest.approx(1 / frequency, rel=1e-4)
    assert shape_plus.min() == pytest.approx(plus.min(), abs=2e-3)
    assert shape_plus.max() == pytest.approx(plus.max(), abs=2e-3)

    # the replayed chain at another frequency, evaluated as ngspice evaluates its sine sources
    target = 6.4e9
    mean, terms = divbuf.harmonics(shape_minus, 10)
    moments = np.linspace(0, 1 / target, 200, endpoint=False)
    replay = mean + sum(amplitude * np.sin(2 * np.pi * order * target * moments + np.radians(degrees))
                        for order, (amplitude, degrees) in enumerate(terms, start=1))
    expected = np.interp(moments * target, np.append(phase, 1.0), np.append(shape_minus, shape_minus[0]))
    assert np.max(np.abs(replay - expected)) < 2e-3

    # vn falls through its mean the skew after vp rises through it
    def crossing(shape, edge):
        found = wave.crossings(np.append(phase, 1.0), np.append(shape, shape[0]), 0.47, edge)
        assert found.size == 1
        return found[0]

    assert (crossing(shape_minus, "fall") - crossing(shape_plus, "rise")) % 1 * period == pytest.approx(skew, abs=0.2e-12)


def test_sine_chain_text():
    values = 0.4 + 0.2 * np.sin(2 * np.pi * np.arange(64) / 64)
    text = divbuf.sine_chain("tap_p", values, 3, 6.4e9)
    lines = text.strip().splitlines()
    assert lines[0] == "Vtap_p0 tap_p0 0 0.400000"
    assert lines[1].startswith("Vtap_p1 tap_p1 tap_p0 sin(0 0.200000 6.400000e+09 0 0 ")
    assert lines[-1].startswith("Vtap_p3 tap_p tap_p2 sin(0 ")


def test_short_tap_record_fails():
    time = np.arange(0, 0.3e-9, 1e-12)
    plus = 0.45 + 0.2 * np.sin(2 * np.pi * 6.4e9 * time)
    with pytest.raises(SimError):
        divbuf.tap_shape(time, plus, 0.9 - plus, 4, 64)
    with pytest.raises(SimError):
        divbuf.harmonics(np.zeros(16), 10)


# run folders

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("divbuf_run", ROOT / "benches" / "divbuf" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_build_folder_lies_under_build(monkeypatch):
    from types import SimpleNamespace
    bench = load_bench()
    where = SimpleNamespace(name="tt", wire_div=2.0)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = bench.run_folder(where, build="build/divbuf_cpu/x")
    assert folder == (ROOT / "build" / "divbuf_cpu" / "x").resolve() / "tt_wire2"
    assert bench.run_folder(where) == ROOT / "build" / "divbuf" / "tt_wire2"
    for wrong in ("build", "circuits", "/tmp/x", "build/../doc"):
        with pytest.raises(SimError, match="under build"):
            bench.run_folder(where, build=wrong)


# planted slips: each check passes on the measurement code and fails with the slip

def phase_figures(phases, **options):
    nominal = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}
    return window_figures({out: (phases[out] - nominal[out]) / 360 * PERIOD for out in divbuf.OUTPUTS}, **options)


def check_qb_to_i():
    case = SLIPS["qb_to_i"]
    result = divbuf.window(phase_figures(case["phases"]), "a", 6.4e9, 5)
    assert result["quad_deg"] == pytest.approx(case["quad_deg"], abs=1e-6)
    assert result["signed_deg"] == pytest.approx(case["signed_deg"], abs=1e-6)


def test_qb_to_i_spacing_is_counted(monkeypatch):
    check_qb_to_i()

    def three_spacings(i_edges, q_edges, ib_edges, qb_edges):
        sets = [np.asarray(edges) for edges in (i_edges, q_edges, ib_edges, qb_edges)]
        period = float(np.mean(np.diff(sets[0])))
        spacings = [wave.delay(sets[k], sets[k + 1], period) / period * 360 for k in range(3)]
        return max((value - 90 for value in spacings), key=abs), spacings

    monkeypatch.setattr(quadrature, "quadrature_error", three_spacings)
    with pytest.raises(AssertionError):
        check_qb_to_i()


def check_duty():
    case = SLIPS["duty"]
    result = divbuf.window(window_figures(duty={out: value / 100 for out, value in case["duty"].items()}), "a",
                           6.4e9, 5)
    for out, value in case["duty"].items():
        assert result["duty"][out] == pytest.approx(value, abs=1e-6)
    worst = divbuf.worst_of([result])
    assert worst["duty_min"] == pytest.approx(min(case["duty"].values()), abs=1e-6)
    assert worst["duty_max"] == pytest.approx(max(case["duty"].values()), abs=1e-6)


def test_duty_is_read_on_its_own_output(monkeypatch):
    check_duty()

    def inverted_and_folded(rises, falls):
        value = 100.0 * wave.high_fraction(falls, rises)
        return min(value, 100.0 - value)

    monkeypatch.setattr(divbuf, "duty_pct", inverted_and_folded)
    with pytest.raises(AssertionError):
        check_duty()


def check_sign():
    case = SLIPS["sign"]
    first = divbuf.window(phase_figures(case["first"]), "a", 6.4e9, 5)
    second = divbuf.window(phase_figures(case["second"]), "a", 6.4e9, 5)
    assert first["signed_deg"] == pytest.approx(-case["quad_deg"], abs=1e-6)
    for order in ([first, second], [second, first]):
        assert divbuf.worst_of(order)["quad_deg"] == pytest.approx(case["quad_deg"], abs=1e-6)


def test_worst_deviation_is_taken_without_its_sign(monkeypatch):
    check_sign()
    window = divbuf.window

    def signed(*args, **options):
        result = window(*args, **options)
        if result["locked"]:
            result["quad_deg"] = result["signed_deg"]
        return result

    monkeypatch.setattr(divbuf, "window", signed)
    with pytest.raises(AssertionError):
        check_sign()


def check_extremes():
    case = SLIPS["extremes"]
    for order in ([case["worst"], case["other"]], [case["other"], case["worst"]]):
        worst = divbuf.worst_of(order)
        assert worst["quad_deg"] == case["worst"]["quad_deg"]
        assert worst["duty_min"] == case["duty_min"]
        assert worst["duty_max"] == case["duty_max"]


def test_duty_extremes_come_from_every_sample(monkeypatch):
    check_extremes()

    def from_the_worst_quadrature(samples):
        worst = max(samples, key=lambda sample: sample["quad_deg"])
        return {"quad_deg": worst["quad_deg"], "duty_min": min(worst["duty"].values()),
                "duty_max": max(worst["duty"].values())}

    monkeypatch.setattr(divbuf, "worst_of", from_the_worst_quadrature)
    with pytest.raises(AssertionError):
        check_extremes()


def centred_window(bench, fraction=0.0, jitter=0.0):
    periods = {out: PERIOD * (1 + fraction) for out in divbuf.OUTPUTS}
    figures = window_figures(periods=periods, count=bench.CENTRE_EDGES)
    noise = np.random.default_rng(4).uniform(-jitter, jitter, len(figures))
    figures = {key: value + shake for (key, value), shake in zip(sorted(figures.items()), noise)}
    return divbuf.window(figures, "a", 6.4e9, bench.CENTRE_EDGES, drift_tolerance=bench.CENTRE_DRIFT)


def check_beat(bench):
    case = SLIPS["beat"]
    for fraction in (case["fraction"], case["slowest_caught"]):
        result = centred_window(bench, fraction)
        assert not result["locked"]
        windows = SLIPS["windows"]["passing"]
        failures = divbuf.sample_failures({"low": windows["low"], "high": windows["high"],
                                           "centred": {**result, "code": windows["code"]}})
        assert any("unlocked over its centred window" in failure for failure in failures)
    # a settled window with 0.1 ps of edge noise stays locked
    assert centred_window(bench, 0.0, 0.1e-12)["locked"]


def test_slow_beat_at_the_centre_code_fails(monkeypatch):
    bench = load_bench()
    check_beat(bench)
    result = centred_window(bench, SLIPS["beat"]["fraction"])
    expected = 360 * SLIPS["beat"]["fraction"] * (bench.CENTRE_EDGES - 1)
    assert result["drift_deg"] == pytest.approx(expected, rel=0.01)
    lock_state = quadrature.lock_state

    def by_the_lock_test_rule(edges, injection_hz, **limits):
        return lock_state(np.asarray(edges)[:bench.LOCK_EDGES], injection_hz, least=bench.LOCK_EDGES)

    monkeypatch.setattr(quadrature, "lock_state", by_the_lock_test_rule)
    with pytest.raises(AssertionError):
        check_beat(bench)


def sample_case(name, locked=True):
    entry = SLIPS["windows"][name]
    return {"low": entry["low"], "high": entry["high"], "centre": entry["code"],
            "centred": {"locked": locked, "drift_deg": 0.1, "code": entry["code"]}}


def check_range_end():
    assert divbuf.sample_failures(sample_case("passing")) == []
    for name in ("at_low_end", "at_high_end"):
        failures = divbuf.sample_failures(sample_case(name))
        assert any("end of the code range" in failure for failure in failures)


def test_window_at_the_range_end_fails_the_sample(monkeypatch):
    check_range_end()
    monkeypatch.setattr(divbuf, "unbracketed", lambda low, high, codes=divbuf.CODES: None)
    with pytest.raises(AssertionError):
        check_range_end()


def check_centre():
    assert divbuf.sample_failures(sample_case("passing")) == []
    failures = divbuf.sample_failures(sample_case("centre_off"))
    assert any("midpoint" in failure for failure in failures)


def test_centre_off_its_own_edges_fails(monkeypatch):
    check_centre()

    def against_the_recorded_centre(result, codes=divbuf.CODES):
        failures = []
        if divbuf.unbracketed(result["low"], result["high"], codes):
            failures.append("its lock window reaches the end of the code range")
        if result["centred"]["code"] != result["centre"]:
            failures.append("its centred window ran away from the midpoint of its edges")
        if not result["centred"]["locked"]:
            failures.append("unlocked over its centred window")
        return failures

    monkeypatch.setattr(divbuf, "sample_failures", against_the_recorded_centre)
    with pytest.raises(AssertionError):
        check_centre()


def test_sample_without_edges_or_window_fails():
    assert divbuf.sample_failures({"low": 8}) == ["its lock edges were not found"]
    assert "not measured" in divbuf.sample_failures({"low": 8, "high": 21})[-1]
    assert divbuf.sample_failures(sample_case("passing", locked=False))


# code read back, preset figures and spreads

def dac_figures(code, name="a", vdd=0.7):
    return {f"{name}_dac{bit}": vdd * (code >> bit & 1) + 1e-4 for bit in range(6)}


def test_code_read_back():
    for code in (0, 1, 14, 37, 63):
        assert divbuf.code_read(dac_figures(code), "a", 0.7) == code
    figures = dac_figures(14)
    del figures["a_dac3"]
    with pytest.raises(SimError, match="a_dac3"):
        divbuf.code_read(figures, "a", 0.7)
    figures = dac_figures(14)
    figures["a_dac2"] = 0.35
    with pytest.raises(SimError, match="neither"):
        divbuf.code_read(figures, "a", 0.7)


def test_preset_figures_count_the_unlocked():
    first = {"locked": True, "quad_deg": 3.0}
    second = {"locked": True, "quad_deg": 7.5}
    loose = {"locked": False}
    for order in ([first, second, loose], [loose, second, first]):
        assert divbuf.preset_figures(order) == {"samples_unlocked_at_preset": 1, "quad_err_preset_deg": 7.5}
    assert divbuf.preset_figures([loose, loose]) == {"samples_unlocked_at_preset": 2}
    with pytest.raises(SimError):
        divbuf.preset_figures([])


def test_spacing_sigma_known():
    bench = load_bench()
    windows = [{"spacings": [90 + value, 90 - value, 90 + value, 90 - value]} for value in (-1.0, 1.0)]
    assert bench.spacing_sigma(windows) == pytest.approx(np.sqrt(2), abs=1e-9)
    assert bench.spacing_sigma(windows[::-1]) == pytest.approx(np.sqrt(2), abs=1e-9)
    with pytest.raises(SimError):
        bench.spacing_sigma(windows[:1])
