import numpy as np
import pytest

from rouqabench import quadrature
from rouqabench.sim import SimError

PERIOD = 1 / 3.2e9


def edges(offset=0.0, count=20, period=PERIOD):
    return offset + 1e-9 + period * np.arange(count)


def four(skews=(0, 0, 0, 0)):
    return [edges(k * PERIOD / 4 + skew) for k, skew in enumerate(skews)]


def test_ideal_quadrature():
    worst, spacings = quadrature.quadrature_error(*four())
    assert worst == pytest.approx(0, abs=1e-6)
    assert spacings == pytest.approx([90] * 4, abs=1e-6)


def test_skewed_q_gives_its_error():
    skew = 2e-12
    worst, spacings = quadrature.quadrature_error(*four((0, skew, 0, 0)))
    assert worst == pytest.approx(skew / PERIOD * 360, rel=1e-3)
    assert spacings[0] > 90 > spacings[1]


def test_worst_picked_in_both_orders():
    small, large = 1e-12, 3e-12
    first, _ = quadrature.quadrature_error(*four((0, small, 0, large)))
    second, _ = quadrature.quadrature_error(*four((0, large, 0, small)))
    assert abs(first) == pytest.approx(large / PERIOD * 360, rel=1e-3)
    assert abs(second) == pytest.approx(large / PERIOD * 360, rel=1e-3)


def test_swapped_i_and_q_fail_the_sign():
    sets = four()
    worst, spacings = quadrature.quadrature_error(sets[1], sets[0], sets[3], sets[2])
    assert abs(worst) == pytest.approx(180, abs=1e-6)


def test_locked_waveform():
    state = quadrature.lock_state(edges(3e-12), 6.4e9)
    assert state["locked"]
    assert state["frequency_hz"] == pytest.approx(3.2e9, rel=1e-9)


def test_small_beat_is_unlocked():
    # 0.5% off: every period passes, the phase walks 10% over 20 edges
    state = quadrature.lock_state(edges(period=PERIOD * 1.005), 6.4e9)
    assert state["period_error"] < 0.01
    assert not state["locked"]


def test_wrong_ratio_is_unlocked():
    assert not quadrature.locked(edges(period=PERIOD / 2), 6.4e9)
    assert not quadrature.locked(edges(period=PERIOD * 2), 6.4e9)


def test_phase_near_wrap_is_still_locked():
    jitter = np.tile([-1e-13, 1e-13], 10)
    assert quadrature.locked(edges(offset=-1e-9 + 1e-14) + jitter, 6.4e9)


def test_shift_sign_and_size():
    assert quadrature.shift(edges(), edges(1.5e-12), PERIOD) == pytest.approx(1.5e-12, abs=1e-15)
    assert quadrature.shift(edges(1.5e-12), edges(), PERIOD) == pytest.approx(-1.5e-12, abs=1e-15)


def test_duty_known():
    time = np.arange(0, 5e-9, 1e-13)
    value = np.where(np.mod(time, PERIOD) < 0.47 * PERIOD, 0.7, 0.0)
    assert quadrature.duty_pct(time, value, 0.35) == pytest.approx(47, abs=0.1)


def test_garbled_inputs_fail():
    with pytest.raises(SimError):
        quadrature.lock_state([], 6.4e9)
    with pytest.raises(SimError):
        quadrature.lock_state(edges()[::-1], 6.4e9)
    with pytest.raises(SimError):
        quadrature.lock_state(np.append(edges(), np.nan), 6.4e9)
    with pytest.raises(SimError):
        quadrature.lock_state(edges(), 0)
    with pytest.raises(SimError):
        quadrature.quadrature_error(edges(), edges(PERIOD / 4, period=PERIOD * 1.1), edges(), edges())
    with pytest.raises(SimError):
        quadrature.shift([1e-9], edges(), PERIOD)
