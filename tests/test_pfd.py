import numpy as np
import pytest

from rouqabench.pfd import clear_figures, mean_width, net_width, overlap_width, pulses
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
        mean_width(time, np.zeros_like(time), 0.35, 0.1e-9)
    garbled = np.full_like(time, np.nan)
    with pytest.raises(SimError):
        mean_width(time, garbled, 0.35)


def clear_case(up_at, up_width, dn_at, dn_width, release=2.2e-9, stop=7.6e-9, step=1e-12, edge=10e-12):
    time = np.arange(0, stop, step)

    def pulse(at, width):
        return 0.7 * (np.clip((time - at) / edge, 0, 1) - np.clip((time - at - width) / edge, 0, 1))

    clear = 0.7 * (1 - np.clip((time - release) / edge, 0, 1))
    return time, pulse(up_at, up_width), pulse(dn_at, dn_width), clear


def test_clear_known_widths():
    time, up, dn, clear = clear_case(3.7e-9, 50e-12, 3.73e-9, 20e-12)
    found = clear_figures(time, up, dn, clear, 0.35, 0.1e-9)
    assert found["up"] == pytest.approx(50e-12, abs=0.5e-12)
    assert found["dn"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["released"] == pytest.approx(2.205e-9, abs=1e-12)
    assert found["held_v"] == pytest.approx(0.0, abs=1e-9)


def test_clear_swapped_outputs_swap_widths():
    time, up, dn, clear = clear_case(3.73e-9, 20e-12, 3.7e-9, 50e-12)
    found = clear_figures(time, up, dn, clear, 0.35, 0.1e-9)
    assert found["up"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["dn"] == pytest.approx(50e-12, abs=0.5e-12)


def test_edge_kept_through_clear_reads_a_period():
    # a lone ref edge at 1.2 ns that sets up and stays until the fb edge of the next cycle
    time, up, dn, clear = clear_case(1.2e-9, 2.53e-9, 3.73e-9, 20e-12)
    found = clear_figures(time, up, dn, clear, 0.35, 0.1e-9)
    assert found["held_v"] > 0.6
    assert found["up"] == pytest.approx(2.53e-9, abs=1e-12)


def test_edge_set_inside_clear_and_shown_after_it():
    # an output held low during clear but set by its edge as clear falls
    time, up, dn, clear = clear_case(2.21e-9, 1.52e-9, 3.73e-9, 20e-12)
    found = clear_figures(time, up, dn, clear, 0.35, 0.1e-9)
    assert found["held_v"] < 0.35
    assert found["up"] > 1e-9


def test_clear_missing_or_garbled_fails():
    time, up, dn, clear = clear_case(3.7e-9, 50e-12, 3.73e-9, 20e-12)
    with pytest.raises(SimError):
        clear_figures(time, up, dn, np.zeros_like(time), 0.35, 0.1e-9)
    with pytest.raises(SimError):
        clear_figures(time, up, dn, np.full_like(time, 0.7), 0.35, 0.1e-9)
    with pytest.raises(SimError):
        clear_figures(time, np.zeros_like(time), dn, clear, 0.35, 0.1e-9)
    with pytest.raises(SimError):
        clear_figures(time, up, dn[:-5], clear, 0.35, 0.1e-9)
    with pytest.raises(SimError):
        clear_figures(time, up, dn, clear, 0.35, 3e-9)
    broken = up.copy()
    broken[100] = np.nan
    with pytest.raises(SimError):
        clear_figures(time, broken, dn, clear, 0.35, 0.1e-9)


def test_overlap_is_the_shorter_pulse():
    time, up = train(60e-12, 0.3e-9)
    _, dn = train(38e-12, 0.322e-9)
    assert overlap_width(time, up, dn, 0.35) == pytest.approx(38e-12, abs=0.5e-12)
    assert overlap_width(time, dn, up, 0.35) == pytest.approx(38e-12, abs=0.5e-12)
    _, wide = train(76e-12, 0.3e-9)
    assert overlap_width(time, wide, wide, 0.35) == pytest.approx(76e-12, abs=0.5e-12)


def test_overlap_with_a_missing_pulse_fails():
    time, up = train(60e-12, 0.3e-9)
    _, dn = train(38e-12, 0.322e-9)
    dn[time > 7e-9] = 0.0
    with pytest.raises(SimError):
        overlap_width(time, up, dn, 0.35)
    with pytest.raises(SimError):
        overlap_width(time, np.zeros_like(time), np.zeros_like(time), 0.35)
