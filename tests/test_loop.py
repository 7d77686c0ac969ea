import numpy as np
import pytest

from rouqabench import loop
from rouqabench.sim import SimError

PERIOD = 2.5e-9
STEP = 1e-12


def clock(time, rises, high, rise=10e-12):
    """Trapezoid clock, 0 to 0.7 V, rising at each given time and high for the given time."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, time, side="right") - 1
    since = np.where(index >= 0, time - rises[np.maximum(index, 0)], np.inf)
    up = np.clip(since / rise, 0, 1)
    down = np.clip((since - high) / rise, 0, 1)
    return 0.7 * (up - down)


def run(errors, start=1e-9, vco_extra=()):
    """Reference edges at start + k T, fb edges errors[k] later; VCO at 16 times the reference."""
    errors = np.append(errors, errors[-1])
    cycles = errors.size - 1
    time = np.arange(0, start + (cycles + 0.6) * PERIOD, STEP)
    ref_rises = start + PERIOD * np.arange(cycles + 1)
    fb_rises = ref_rises + errors
    vco_rises = list(start - 0.2 * PERIOD / 16 + PERIOD / 16 * np.arange(-8, 16 * (cycles + 1)))
    for when, change in vco_extra:
        if change > 0:
            vco_rises.append(when)
        else:
            vco_rises.remove(min(vco_rises, key=lambda edge: abs(edge - when)))
    vco_rises = np.sort(vco_rises)
    ref = clock(time, ref_rises, PERIOD / 2)
    fb = clock(time, fb_rises, 0.3 * PERIOD)
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    return time, ref, fb, vco


def edges(time, value):
    return loop.crossings(time, value, 0.35, "rise")


def test_phase_error_sign_and_edge():
    time, ref, fb, _ = run([150e-12] * 4 + [-120e-12] * 4)
    paired, errors = loop.phase_errors(edges(time, ref), edges(time, fb), stop=time[-1])
    assert errors[:4] == pytest.approx([150e-12] * 4, abs=0.5e-12)
    assert errors[4:8] == pytest.approx([-120e-12] * 4, abs=0.5e-12)
    assert loop.start_error_ps(errors) == pytest.approx(150, abs=0.5)
    assert loop.start_error_ps(errors[4:]) == pytest.approx(120, abs=0.5)


def test_lock_error_picks_largest_deviation_in_both_orders():
    base = [400e-12] * 10 + [10e-12] * 20
    for late, early in ((5, 12), (12, 5)):
        errors = list(base)
        errors[10 + late] = 17e-12
        errors[10 + early] = 5e-12
        time, ref, fb, _ = run(errors)
        _, measured = loop.phase_errors(edges(time, ref), edges(time, fb), stop=time[-1])
        mean = (18 * 10 + 17 + 5) / 20
        assert loop.lock_error_ps(measured) == pytest.approx(17 - mean, abs=0.3)
    errors = list(base)
    errors[20] = -4e-12
    errors[25] = 13e-12
    time, ref, fb, _ = run(errors)
    _, measured = loop.phase_errors(edges(time, ref), edges(time, fb), stop=time[-1])
    mean = (18 * 10 - 4 + 13) / 20
    assert loop.lock_error_ps(measured) == pytest.approx(mean + 4, abs=0.3)


def test_count_error_extra_and_missing_edges():
    errors = [0.0] * 24
    start = 1e-9
    time, ref, fb, vco = run(errors)
    assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 16) == 0
    assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 12) == 4
    cases = (
        ([(10, 1)], 1),
        ([(10, -1)], 1),
        ([(10, 1), (14, -1), (14, -1)], 2),
        ([(10, -1), (10, -1), (14, 1)], 2),
        ([(10, 1), (10, 1), (14, -1)], 2),
    )
    for changes, expected in cases:
        moved = [(start + (cycle + 0.33) * PERIOD + 2 * PERIOD * i / 16, change)
                 for i, (cycle, change) in enumerate(changes)]
        time, ref, fb, vco = run(errors, vco_extra=moved)
        assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 16) == expected


def test_count_error_ignores_vco_edges_astride_reference_edges():
    start = 1e-9
    cycles = 24
    time = np.arange(0, start + (cycles + 0.6) * PERIOD, STEP)
    ref_rises = start + PERIOD * np.arange(cycles + 1)
    vco_rises = start + PERIOD / 16 * np.arange(-8, 16 * (cycles + 1), dtype=float)
    # every VCO edge that meets a reference edge lands 0.3 ps before or after it, in turn
    on_ref = np.isclose(np.mod(vco_rises - start + PERIOD / 2, PERIOD), PERIOD / 2, atol=1e-15)
    vco_rises[on_ref] += np.where(np.arange(on_ref.sum()) % 2, 0.3e-12, -0.3e-12)
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    ref = clock(time, ref_rises, PERIOD / 2)
    assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 16) == 0
    # a VCO at 17/16 of the rate is caught cycle by cycle
    fast = start + PERIOD / 17 * np.arange(-8, 17 * (cycles + 1)) + 0.4 * PERIOD / 17
    vco = clock(time, fast, PERIOD / 40, rise=2e-12)
    assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 16) == 1
    # 16.2 cycles a cycle rounds to 16 each time but slips four cycles over the window
    slow = start + PERIOD / 16.2 * np.arange(-8, 17 * (cycles + 1)) + 0.4 * PERIOD / 16.2
    vco = clock(time, slow, PERIOD / 40, rise=2e-12)
    assert loop.count_error(edges(time, ref)[:-1], edges(time, vco), 16) == 1


def pump_current(time, ref_rises, fb_rises, current):
    """current while ref leads fb, minus current while fb leads, as an ideal pump gives."""
    value = np.zeros_like(time)
    for ref_edge, fb_edge in zip(ref_rises, fb_rises):
        low, high = sorted((ref_edge, fb_edge))
        value[(time >= low) & (time < high)] = current if fb_edge > ref_edge else -current
    return value


def test_correction_charge_and_sign():
    errors = [150e-12] * 10
    time, ref, fb, _ = run(errors)
    ref_rises = edges(time, ref)
    current = pump_current(time, ref_rises, edges(time, fb), 30e-6)
    charge = loop.pump_charge(time, current, ref_rises)
    assert charge == pytest.approx(4 * 30e-6 * 150e-12, rel=0.02)
    assert loop.correction_sign(charge, 150e-12) == 1
    assert loop.correction_sign(-charge, 150e-12) == 0
    assert loop.correction_sign(-charge, -150e-12) == 1
    assert loop.correction_sign(charge, -150e-12) == 0


def test_power_is_time_weighted_over_the_last_cycles():
    rises = 1e-9 + PERIOD * np.arange(30)
    coarse = np.arange(0, 30 * PERIOD, 50e-12)
    dense = np.arange(28 * PERIOD, 29 * PERIOD, 1e-12)
    time = np.unique(np.concatenate([coarse, dense]))
    current = np.where(time < rises[-11], 20e-3, 10e-3)
    current[(time > 28.2 * PERIOD) & (time < 28.4 * PERIOD)] = 10e-3
    assert loop.power_mw(time, current, 0.7, rises) == pytest.approx(7.0, rel=0.01)
    with pytest.raises(SimError):
        loop.power_mw(time, -current, 0.7, rises)


def test_settling_time():
    rises = PERIOD * np.arange(120)
    errors = 5e-12 + 150e-12 * np.exp(-np.arange(120) / 10)
    assert loop.settling_ns(rises, errors) == pytest.approx(44 * 2.5, abs=0.1)
    with pytest.raises(SimError):
        loop.settling_ns(rises[:40], errors[:40])


def test_figures_of_a_settling_run():
    errors = 150e-12 * np.exp(-np.arange(60) / 6)
    time, ref, fb, vco = run(errors)
    current = pump_current(time, edges(time, ref), edges(time, fb), 30e-6)
    supply = np.full_like(time, 10e-3)
    result = loop.figures(time, ref, fb, vco, current, supply, 0.7, 16)
    assert result["start_error_ps"] == pytest.approx(150, abs=0.5)
    assert result["lock_error_ps"] < 0.5
    assert result["count_error"] == 0
    assert result["correction_sign"] == 1
    assert result["power_mw"] == pytest.approx(7.0, rel=1e-3)


def test_garbled_inputs_fail():
    time, ref, fb, vco = run([20e-12] * 25)
    supply = np.full_like(time, 1e-3)
    current = np.zeros_like(time)
    with pytest.raises(SimError):
        loop.figures(time, ref, np.zeros_like(fb), vco, current, supply, 0.7, 16)
    with pytest.raises(SimError):
        loop.figures(time, ref, fb, vco, current[:-5], supply, 0.7, 16)
    broken = fb.copy()
    broken[100] = np.nan
    with pytest.raises(SimError):
        loop.figures(time, ref, broken, vco, current, supply, 0.7, 16)
    short = time < 8 * PERIOD
    with pytest.raises(SimError):
        loop.figures(time[short], ref[short], fb[short], vco[short], current[short], supply[short], 0.7, 16)
    with pytest.raises(SimError):
        loop.phase_errors([1e-9], [1.1e-9])
    with pytest.raises(SimError):
        loop.count_error(edges(time, ref), np.array([]), 16)
    with pytest.raises(SimError):
        loop.correction_sign(1e-15, 0.0)
