import numpy as np
import pytest

from rouqabench.pfd import mean_width, net_width, pulses
from rouqabench.sim import SimError


def train(width, delay, period=2.5e-9, cycles=4, step=1e-12, edge=10e-12):
    time = np.arange(0, period * cycles, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return time, 0.7 * (rise - fall)


def test_known_width():
    time, up = train(80e-12, 0.3e-9)
    assert mean_width(time, up, 0.35) == pytest.approx(80e-12, abs=0.5e-12)
    assert pulses(time, up, 0.35).size == 4


def test_half_and_double_width_differ():
    time, short = train(40e-12, 0.3e-9)
    _, long = train(160e-12, 0.3e-9)
    assert mean_width(time, short, 0.35) == pytest.approx(40e-12, abs=0.5e-12)
    assert mean_width(time, long, 0.35) == pytest.approx(160e-12, abs=0.5e-12)


def test_swapped_outputs_swap_sign():
    time, up = train(150e-12, 0.3e-9)
    _, dn = train(50e-12, 0.4e-9)
    assert net_width(time, up, dn, 0.35) == pytest.approx(100e-12, abs=1e-12)
    assert net_width(time, dn, up, 0.35) == pytest.approx(-100e-12, abs=1e-12)


def test_pulse_cut_by_window_is_left_out():
    time, up = train(200e-12, 0.3e-9)
    assert pulses(time, up, 0.35, start=0.4e-9, stop=2.9e-9).size == 0
    with pytest.raises(SimError):
        mean_width(time, up, 0.35, start=0.4e-9, stop=2.9e-9)


def test_flat_or_garbled_input_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(SimError):
        mean_width(time, np.zeros_like(time), 0.35)
    garbled = np.full_like(time, np.nan)
    with pytest.raises(SimError):
        mean_width(time, garbled, 0.35)
