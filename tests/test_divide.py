import numpy as np
import pytest

from rouqabench import divide
from rouqabench.sim import SimError

PERIOD = 1 / 3.2e9


def divided_edges(ratio, periods=6, delay=40e-12, start=3):
    clock = np.arange(start + ratio * periods + 4) * PERIOD
    divided = clock[start:start + ratio * periods + 1:ratio] + delay
    return clock, divided


@pytest.mark.parametrize("ratio", [6, 7, 8])
def test_ratio_known(ratio):
    clock, divided = divided_edges(ratio)
    assert divide.ratio(clock, divided) == pytest.approx(ratio)
    assert divide.is_exact(clock, divided, ratio)
    assert not divide.is_exact(clock, divided, ratio * 2)
    assert not divide.is_exact(clock, divided, ratio // 2)


def test_ratio_against_half_rate_clock():
    clock, divided = divided_edges(8)
    assert divide.ratio(clock[::2], divided) == pytest.approx(4)


def test_uneven_periods_are_caught():
    clock = np.arange(40) * PERIOD
    divided = clock[[2, 9, 17, 24]] + 10e-12
    assert divide.period_counts(clock, divided).tolist() == [7, 8, 7]
    assert divide.ratio(clock, divided) == pytest.approx(22 / 3)
    assert not divide.is_exact(clock, divided, 7)


def test_lags_sign_and_size():
    clock, divided = divided_edges(7, delay=40e-12)
    assert divide.lags(clock, divided) == pytest.approx(np.full(divided.size, 40e-12))
    late = divided_edges(7, delay=PERIOD - 40e-12)[1]
    assert divide.lags(clock, late) == pytest.approx(np.full(late.size, PERIOD - 40e-12))


def test_restart_count():
    clock = np.arange(20) * PERIOD
    released = 4.5 * PERIOD
    first = clock[6] + 15e-12
    assert divide.first_after([clock[2], first, clock[9]], released) == pytest.approx(first)
    assert divide.count_between(clock, released, first) == 2
    assert divide.count_between(clock, released, clock[9] + 1e-12) == 5


def test_mean_over_known():
    time = np.linspace(0, 1e-9, 101)
    assert divide.mean_over(time, np.full(time.size, 2e-6), 0.1e-9, 0.9e-9) == pytest.approx(2e-6)
    assert divide.mean_over(time, time * 1e9, 0, 1e-9) == pytest.approx(0.5)
    assert divide.mean_over(time, time * 1e9, 0.25e-9, 0.75e-9) == pytest.approx(0.5)
    assert divide.mean_over(time, 1 - time * 1e9, 0.6e-9, 1e-9) == pytest.approx(0.2)


def test_missing_and_garbled_inputs_fail():
    clock, divided = divided_edges(6)
    with pytest.raises(SimError):
        divide.ratio(clock, divided[:2])
    with pytest.raises(SimError):
        divide.ratio([], divided)
    with pytest.raises(SimError):
        divide.ratio(clock, divided[::-1])
    with pytest.raises(SimError):
        divide.ratio(clock[5:], divided)
    with pytest.raises(SimError):
        divide.lags(clock, [np.nan])
    with pytest.raises(SimError):
        divide.lags(clock[3:], [0.0])
    with pytest.raises(SimError):
        divide.first_after(clock, clock[-1])
    with pytest.raises(SimError):
        divide.count_between(clock, 1e-9, 1e-9)
    with pytest.raises(SimError):
        divide.mean_over([0, 1e-9], [1, 2], 0, 2e-9)
    with pytest.raises(SimError):
        divide.mean_over([0, 1e-9], [1, np.inf], 0, 1e-9)
