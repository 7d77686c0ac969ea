"""Known answers of the real-number model blocks, run in Icarus on the logic bench's base set."""

import numpy as np
import pytest

from rouqabench import rnm

BASE = rnm.ROOT / "benches" / "logic" / "base.params"
CASES = rnm.ROOT / "tests" / "cases" / "logic"

R, C1, C2, VMID = 8900.0, 26e-12, 0.65e-12, 0.35


def run(bench, tmp_path, params=BASE):
    sources = rnm.model_sources(controller=False) + [CASES / f"{bench}.sv"]
    return rnm.run(sources, bench, tmp_path, params).figures


def filter_exact(current, t_on, times):
    """vctrl and vc1 from the state equations by matrix exponential, from vmid."""
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    b = np.array([1 / C2, 0.0])
    values, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)

    def step(state, dt, amps):
        # x(t) = e^{At} x0 + A^-1 (e^{At} - I) b u, with the zero eigenvalue taken as its limit
        grow = np.array([np.exp(v * dt) for v in values])
        ramp = np.array([(np.exp(v * dt) - 1) / v if abs(v) > 1e-3 else dt for v in values])
        expo = (vectors * grow) @ inverse
        integral = (vectors * ramp) @ inverse
        return expo @ state + integral @ b * amps

    out = []
    for t in times:
        state = np.array([VMID, VMID])
        if t <= t_on:
            state = step(state, t, current)
        else:
            state = step(step(state, t_on, current), t - t_on, 0.0)
        out.append(state.real)
    return out


def test_filter_step_matches_state_equations(tmp_path):
    figures = run("model_filter_tb", tmp_path)
    times = [1e-9, 4e-9, 10e-9, 13e-9, 40e-9]
    for index, (vctrl, vc1) in enumerate(filter_exact(30e-6, 10e-9, times)):
        assert figures[f"track_{index}"] == pytest.approx(vctrl, abs=0.1e-3)
        assert figures[f"vctrl_{index}"] == pytest.approx(vctrl, abs=1.0e-3)
        assert figures[f"vc1_{index}"] == pytest.approx(vc1, abs=1.0e-3)
    # the step moves vctrl by tens of mV, so a factor of 2 in R or C cannot pass
    assert figures["track_1"] - VMID > 0.1


def test_vco_counts_its_table_frequency(tmp_path):
    figures = run("model_vco_tb", tmp_path)
    band5 = 5.9740e9 + (7.3061e9 - 5.9740e9) / 0.4 * 0.2
    band10 = 4.1437e9 + (5.0326e9 - 4.1437e9) / 0.4 * 0.2
    assert figures["edges_band5"] == pytest.approx(band5 * 200e-9, abs=1.01)
    assert figures["edges_band10"] == pytest.approx(band10 * 200e-9, abs=1.01)
    assert figures["edges_band10_hot"] == pytest.approx(band10 * (1 - 2.4e-4 * 100) * 200e-9, abs=1.01)


def test_divider_ratio_through_calibration_path(tmp_path):
    figures = run("model_divider_tb", tmp_path)
    for msel in range(3):
        assert figures[f"ratio_msel{msel}"] == pytest.approx(2 * (6 + msel), abs=1e-6)


def test_unlocked_ilfd_count_differs_from_locked(tmp_path):
    figures = run("model_ilfd_tb", tmp_path)
    window = 32 * 2.5e-9
    assert figures["locked_code15"] == 1
    assert figures["count_code15"] == pytest.approx(figures["f_vco"] / 16 * window, abs=1.01)
    for code in (40, 3):
        assert figures[f"locked_code{code}"] == 0
        assert figures[f"count_code{code}"] == pytest.approx(figures[f"f_free_code{code}"] / 8 * window, abs=1.01)
        assert abs(figures[f"count_code{code}"] - figures["count_code15"]) >= 3
    assert figures["f_free_code40"] == pytest.approx(5.0e9)
    assert figures["f_free_code3"] == pytest.approx(1.53e9 + 3 * (2.30e9 - 1.53e9) / 8)


def test_pump_charge_of_known_pulses(tmp_path):
    figures = run("model_pump_tb", tmp_path)
    up, down, reset = 30e-6, 29.7e-6, 40e-12
    assert figures["charge_late_fb"] == pytest.approx(up * 240e-12 - down * reset, rel=0.01)
    assert figures["charge_early_fb"] == pytest.approx(-(down * 240e-12 - up * reset), rel=0.01)
    assert figures["charge_short"] == pytest.approx(up * reset - down * 60e-12, rel=0.03)
    assert figures["slip_late_fb"] == 1
    assert figures["slip_early_fb"] == 1
    assert figures["slip_short"] == 0
    assert figures["up_during_clear"] == 0


def test_vco_integrates_its_phase_while_vctrl_moves(tmp_path):
    figures = run("model_vco_ramp_tb", tmp_path)
    values = {line.split()[0]: line.split()[1:] for line in BASE.read_text().splitlines()
              if line.startswith("vco_v") or line.startswith("vco_f 5 ")}
    grid = np.array([float(v) for v in values["vco_v"]])
    row = np.array([float(f) for f in values["vco_f"][1:]])

    # vctrl from the state equations, then the phase as the integral of f(vctrl)
    step = 0.05e-12
    times = np.arange(0.0, 45e-9, step)
    a = np.array([[-1 / (R * C2), 1 / (R * C2)], [1 / (R * C1), -1 / (R * C1)]])
    values_a, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    gain = inverse @ np.array([1 / C2, 0.0]) * 10e-6
    ramp = np.array([(np.exp(v * times) - 1) / v if abs(v) > 1e-3 else times for v in values_a])
    vctrl = VMID + (vectors[0] @ (gain[:, None] * ramp)).real
    frequency = np.interp(vctrl, grid, row)
    phase = 0.5 + 6.64e9 * 1e-9 + np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)))
    for edge in (100, 200, 300):
        expected = np.interp(7 + edge, phase, times)
        assert figures[f"edge_{edge}_ps"] * 1e-12 == pytest.approx(expected, abs=0.5e-12)
    # a VCO that ignored vctrl would place edge 300 at 300 cycles of 6.64 GHz
    assert abs(figures["edge_300_ps"] * 1e-12 - 300 / 6.64e9) > 20e-12
