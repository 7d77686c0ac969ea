import numpy as np
import pytest

from rouqabench.pump import settle_time, worst_mismatch
from rouqabench.sim import SimError


def test_mismatch_worst_point_both_orders():
    vctrl = np.array([0.15, 0.35, 0.55])
    up = np.array([30e-6, 30e-6, 24e-6])
    dn = np.array([26e-6, 30e-6, 30e-6])
    assert worst_mismatch(vctrl, up, dn) == pytest.approx((6e-6, 0.55))
    assert worst_mismatch(vctrl[::-1], up[::-1], dn[::-1]) == pytest.approx((6e-6, 0.55))
    assert worst_mismatch(vctrl, dn, up) == pytest.approx((6e-6, 0.55))


def test_mismatch_rejects_bad_sweeps():
    with pytest.raises(SimError):
        worst_mismatch([0.15, 0.35], [1e-6], [1e-6, 2e-6])
    with pytest.raises(SimError):
        worst_mismatch([0.15], [np.nan], [1e-6])
    with pytest.raises(SimError):
        worst_mismatch([], [], [])


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.35 * (1 - np.exp(-time / 5e-9))
    # 0.35 exp(-t/tau) = 1 mV at t = tau ln(350)
    assert settle_time(time, value, 0.35, 1e-3) == pytest.approx(5e-9 * np.log(350), abs=0.05e-9)
    assert settle_time(time, value, 0.35, 1e-3, start=10e-9) == pytest.approx(5e-9 * np.log(350) - 10e-9, abs=0.05e-9)


def test_settle_from_above_and_below_agree():
    time = np.linspace(0, 100e-9, 10001)
    rising = 0.35 * (1 - np.exp(-time / 8e-9))
    falling = 0.35 + 0.35 * np.exp(-time / 8e-9)
    assert settle_time(time, rising, 0.35, 2e-3) == pytest.approx(settle_time(time, falling, 0.35, 2e-3), abs=0.02e-9)


def test_unsettled_or_garbled_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimError):
        settle_time(time, 0.35 * (1 - np.exp(-time / 20e-9)), 0.35, 1e-3)
    with pytest.raises(SimError):
        settle_time(time, np.full_like(time, np.nan), 0.35, 1e-3)
    with pytest.raises(SimError):
        settle_time(time[:5], np.zeros(4), 0.35, 1e-3)
