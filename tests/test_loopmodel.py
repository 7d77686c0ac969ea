import numpy as np
import pytest

from rouqabench import loopmodel
from rouqabench.sim import SimError

PLAN = dict(r=7.5e3, c1=32e-12, c2=0.8e-12, icp=30e-6, kvco=2.9e9, n=16)


def test_plan_filter():
    # the equations give 9.33 MHz here, a little under the 9.6 MHz quoted for this filter
    bw, peaking = loopmodel.response(**PLAN)
    assert bw == pytest.approx(9.335e6, rel=0.01)
    assert peaking == pytest.approx(0.73, abs=0.02)


def test_first_filter_of_the_review():
    # 9.5 kOhm, 8 pF, 0.5 pF at 40 uA and 0.35 f/V: the design review's 1.59 dB, read without the
    # sampling delay, and more with it
    first = dict(r=9.5e3, c1=8e-12, c2=0.5e-12, icp=40e-6, kvco=0.35 * 6.4e9, n=16)
    _, peaking = loopmodel.response(**first, delay=0)
    assert peaking == pytest.approx(1.59, abs=0.01)
    _, peaking = loopmodel.response(**first)
    assert peaking == pytest.approx(1.71, abs=0.01)


def test_second_order_closed_form():
    # with C2 negligible and no delay: wn^2 = Icp Kvco / (N C1), 2 zeta wn = wn^2 R C1
    r, c1, icp, kvco, n = 5e3, 40e-12, 30e-6, 2.9e9, 16
    wn = np.sqrt(icp * kvco / (n * c1))
    zeta = wn * r * c1 / 2
    a = 1 + 2 * zeta**2
    expected = wn * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)
    bw, _ = loopmodel.response(r, c1, c1 * 1e-6, icp, kvco, n, delay=0)
    assert bw == pytest.approx(expected, rel=0.005)


def test_delay_and_gain_direction():
    _, without = loopmodel.response(**PLAN, delay=0)
    _, with_delay = loopmodel.response(**PLAN)
    assert with_delay > without + 0.01
    low_bw, _ = loopmodel.response(**{**PLAN, "icp": 21e-6})
    high_bw, _ = loopmodel.response(**{**PLAN, "icp": 40.5e-6})
    assert low_bw < 7.5e6 < 11.5e6 < high_bw


def test_spread_of_plan_filter():
    low, high, worst = loopmodel.spread(**PLAN)
    assert low == pytest.approx(6.22e6, rel=0.02)
    assert high == pytest.approx(13.3e6, rel=0.02)
    assert worst == pytest.approx(1.33, abs=0.03)
    low, high, worst = loopmodel.spread(**PLAN, icp_tracks_r=False)
    assert low < 5e6 and high > 15e6 and worst > 1.5


def test_search_meets_its_limits():
    found = loopmodel.search(2.9e9, 16)
    assert found["bw"] == pytest.approx(9.6e6, rel=0.04)
    assert found["peaking"] <= 0.8
    assert 5e6 <= found["bw_min"] and found["bw_max"] <= 15e6 and found["peaking_max"] <= 1.5


def test_bad_parameters_fail():
    with pytest.raises(SimError):
        loopmodel.response(**{**PLAN, "c1": 0})
    with pytest.raises(SimError):
        loopmodel.response(**{**PLAN, "kvco": float("nan")})
    with pytest.raises(SimError):
        loopmodel.search(2.9e9, 16, icp_codes=[0], r_max=2.1e3)


def test_phase_step_first_cycle():
    # the first packet lifts vctrl by q/C2, which then shares into C1 through R
    r, c1, c2, icp, kvco, n, period = 8.9e3, 26e-12, 0.65e-12, 24e-6, 3.16e9, 16, 2.5e-9
    start = 20e-12
    charge = icp * start
    tau = r * c1 * c2 / (c1 + c2)
    area = charge / (c1 + c2) * period + charge / c2 * c1 / (c1 + c2) * tau * (1 - np.exp(-period / tau))
    expected = start - kvco * area / (n / period)
    errors = loopmodel.phase_step(r, c1, c2, icp, kvco, n, start, 2, period)
    assert errors[0] == start
    assert errors[1] == pytest.approx(expected, rel=1e-9)
    assert 0.95 * start < errors[1] < start


def test_phase_step_follows_the_second_order_loop():
    # with C2 negligible the sampled loop follows the continuous second-order answer while
    # wn T is small: e(t) = e0 exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    r, c1, icp, kvco, n, period = 2e3, 40e-12, 30e-6, 2.9e9, 16, 2.5e-9
    wn = np.sqrt(icp * kvco / (n * c1))
    zeta = wn * r * c1 / 2
    wd = wn * np.sqrt(1 - zeta**2)
    time = period * np.arange(400)
    expected = np.exp(-zeta * wn * time) * (np.cos(wd * time) - zeta / np.sqrt(1 - zeta**2) * np.sin(wd * time))
    for start in (30e-12, -30e-12):
        errors = loopmodel.phase_step(r, c1, c1 * 1e-4, icp, kvco, n, start, 400, period)
        assert errors / start == pytest.approx(expected, abs=0.03)
    # a pump of twice the current is caught
    errors = loopmodel.phase_step(r, c1, c1 * 1e-4, 2 * icp, kvco, n, 30e-12, 400, period)
    assert np.max(np.abs(errors / 30e-12 - expected)) > 0.1


def test_phase_step_bad_parameters_fail():
    good = dict(r=8.9e3, c1=26e-12, c2=0.65e-12, icp=24e-6, kvco=3.16e9, n=16, start=20e-12, cycles=10)
    for key, value in (("c2", 0.0), ("icp", -24e-6), ("kvco", np.nan), ("start", np.inf), ("cycles", 0),
                       ("cycles", 2.5)):
        with pytest.raises(SimError):
            loopmodel.phase_step(**{**good, key: value})


TT_LOOP = dict(r=8.9e3, c1=26e-12, c2=0.65e-12, icp=23.85e-6, kvco=3.16e9, n=16)


def test_trajectory_error_known_answer():
    measured = np.array([100, 50, 20, 0]) * 1e-12
    modelled = np.array([100, 60, 15, 0]) * 1e-12
    assert loopmodel.trajectory_error_pct(measured, modelled) == pytest.approx(10.0)
    # the largest difference is taken wherever it falls, and in both directions
    assert loopmodel.trajectory_error_pct(measured, np.array([100, 50, 20, -30]) * 1e-12) == pytest.approx(30.0)
    assert loopmodel.trajectory_error_pct(modelled, measured) == pytest.approx(10.0)
    # scaled by the measured start, not the modelled one
    assert loopmodel.trajectory_error_pct(measured, np.array([120, 50, 20, 0]) * 1e-12) == pytest.approx(20.0)
    assert loopmodel.trajectory_error_pct(np.array([120, 50, 20, 0]) * 1e-12, measured) == pytest.approx(16.667, rel=1e-4)


def test_trajectory_error_catches_twice_and_half_the_gain():
    measured = loopmodel.phase_step(**TT_LOOP, start=120e-12, cycles=80)
    for key in ("icp", "kvco"):
        for factor in (2.0, 0.5):
            modelled = loopmodel.phase_step(**{**TT_LOOP, key: TT_LOOP[key] * factor}, start=120e-12, cycles=80)
            assert loopmodel.trajectory_error_pct(measured, modelled) > 20
            assert loopmodel.trajectory_error_pct(modelled, measured) > 20
    close = loopmodel.phase_step(**{**TT_LOOP, "icp": TT_LOOP["icp"] * 1.1}, start=120e-12, cycles=80)
    assert loopmodel.trajectory_error_pct(measured, close) < 20


def test_trajectory_error_catches_a_swapped_sign_and_a_dead_loop():
    measured = loopmodel.phase_step(**TT_LOOP, start=120e-12, cycles=80)
    assert loopmodel.trajectory_error_pct(measured, -measured) == pytest.approx(200.0)
    # a model that corrects the wrong way runs away from its start
    runaway = 2 * measured[0] - measured
    assert loopmodel.trajectory_error_pct(measured, runaway) > 100
    dead = np.full_like(measured, measured[0])
    assert loopmodel.trajectory_error_pct(measured, dead) > 90


def test_trajectory_error_bad_input_fails():
    measured = loopmodel.phase_step(**TT_LOOP, start=120e-12, cycles=80)
    for modelled in (None, measured[:-1], np.array([]), np.append(measured[:-1], np.nan), measured.reshape(8, 10)):
        with pytest.raises(SimError):
            loopmodel.trajectory_error_pct(measured, modelled)
        with pytest.raises(SimError):
            loopmodel.trajectory_error_pct(modelled, measured)
    with pytest.raises(SimError):
        loopmodel.trajectory_error_pct(measured * 0.01, measured * 0.01)
