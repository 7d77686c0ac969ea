import numpy as np
import pytest

from rouqabench.sim import SimError, read_wrdata
from rouqabench import wave


def square(frequency, high, delay=0.0, stop=20e-9, step=1e-12, rise=10e-12):
    """Trapezoid clock with the given high fraction."""
    time = np.arange(0, stop, step)
    period = 1 / frequency
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high * period) / rise, 0, 1)
    return time, 0.7 * (up - down)


def test_frequency_known():
    time, value = square(3.2e9, 0.5)
    assert wave.frequency(time, value, 0.35) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_half_rate_is_not_accepted_as_full():
    time, value = square(1.6e9, 0.5)
    assert wave.frequency(time, value, 0.35) == pytest.approx(1.6e9, rel=1e-4)


def test_duty_known_both_sides():
    for high in (0.45, 0.55):
        time, value = square(3.2e9, high)
        assert wave.duty(time, value, 0.35) == pytest.approx(high, abs=2e-3)


def test_crossings_rise_and_fall_differ():
    time, value = square(1e9, 0.3, stop=3e-9)
    rises = wave.crossings(time, value, 0.35, "rise")
    falls = wave.crossings(time, value, 0.35, "fall")
    assert rises[0] == pytest.approx(5e-12, abs=1e-13)
    assert falls[0] == pytest.approx(0.3e-9 + 5e-12, abs=1e-13)


def test_delay_sign_and_size():
    period = 1 / 3.2e9
    time, first = square(3.2e9, 0.5)
    _, second = square(3.2e9, 0.5, delay=period / 4)
    a = wave.crossings(time, first, 0.35)
    b = wave.crossings(time, second, 0.35)
    assert wave.delay(a, b, period) == pytest.approx(period / 4, abs=0.5e-12)
    assert wave.delay(b, a, period) == pytest.approx(3 * period / 4, abs=0.5e-12)


def test_garbled_inputs_fail():
    with pytest.raises(SimError):
        wave.crossings([0.0], [0.0], 0.35)
    with pytest.raises(SimError):
        wave.crossings([0, 1, 2], [0, np.nan, 1], 0.35)
    with pytest.raises(SimError):
        wave.frequency(np.arange(10.0), np.zeros(10), 0.35)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(SimError):
        read_wrdata(bad)
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n0 1\n1 2\n2 3\n")
    assert read_wrdata(good)["v(a)"].tolist() == [1, 2, 3]
