import numpy as np
import pytest

from rouqabench import loop, loopmodel, wave
from rouqabench.sim import SimError, bench_main

PERIOD = 2.5e-9
STEP = 1e-12
ICP = 25e-6


def clock(time, rises, high, rise=10e-12):
    """Trapezoid clock, 0 to 0.7 V, rising at each given time and high for the given time."""
    rises = np.asarray(rises)
    index = np.searchsorted(rises, time, side="right") - 1
    since = np.where(index >= 0, time - rises[np.maximum(index, 0)], np.inf)
    up = np.clip(since / rise, 0, 1)
    down = np.clip((since - high) / rise, 0, 1)
    return 0.7 * (up - down)


def run(errors, start=1e-9, vco_extra=(), fb_extra=()):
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
    for when, high in fb_extra:
        fb = np.maximum(fb, clock(time, [when], high))
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    return time, ref, fb, vco


def edges(time, value):
    return wave.crossings(time, value, 0.35, "rise")


def measured(errors, **extra):
    time, ref, fb, vco = run(errors, **extra)
    ref_rises, fb_rises, vco_rises = edges(time, ref), edges(time, fb), edges(time, vco)
    paired, found = loop.phase_errors(ref_rises, fb_rises, stop=time[-1])
    return time, ref_rises, fb_rises, vco_rises, paired, found


def pump_current(time, ref_rises, fb_rises, current, leak=0.0):
    """current while ref leads fb, minus current while fb leads, as an ideal pump gives, plus a leak."""
    value = np.full_like(time, leak)
    for ref_edge, fb_edge in zip(ref_rises, fb_rises):
        low, high = sorted((ref_edge, fb_edge))
        # each sample carries the share of its step that the pulse covers, so no width is rounded
        cover = np.clip(np.minimum(time + STEP / 2, high) - np.maximum(time - STEP / 2, low), 0, None) / STEP
        value += cover * (current if fb_edge > ref_edge else -current)
    return value


def settling(start=150e-12, settled=-15e-12, cycles=60, tau=6):
    return settled + (start - settled) * np.exp(-np.arange(cycles) / tau)


def ringing(start=150e-12, settled=-15e-12, cycles=60, tau=8, turn=10):
    """A loop that passes its settled error at cycles turn, 3 turn, ... and dies out."""
    count = np.arange(cycles)
    return settled + (start - settled) * np.exp(-count / tau) * np.cos(np.pi * count / (2 * turn))


# phase error and lock

def test_phase_error_sign_and_edge():
    *_, errors = measured([150e-12] * 4 + [-120e-12] * 4)
    assert errors[:4] == pytest.approx([150e-12] * 4, abs=0.5e-12)
    assert errors[4:8] == pytest.approx([-120e-12] * 4, abs=0.5e-12)
    assert loop.start_error_ps(errors) == pytest.approx(150, abs=0.5)
    assert loop.start_error_ps(errors[4:]) == pytest.approx(120, abs=0.5)


def test_lock_error_holds_the_static_offset():
    *_, errors = measured(settling(settled=-15e-12))
    assert loop.lock_error_ps(errors) == pytest.approx(15, abs=0.3)
    assert loop.settled_error(errors) * 1e12 == pytest.approx(-15, abs=0.3)
    *_, errors = measured(settling(settled=12e-12))
    assert loop.lock_error_ps(errors) == pytest.approx(12, abs=0.3)


def test_lock_error_picks_largest_in_both_orders():
    base = [400e-12] * 10 + [10e-12] * 20
    for late, early in ((5, 12), (12, 5)):
        errors = list(base)
        errors[10 + late] = 17e-12
        errors[10 + early] = -23e-12
        *_, measured_errors = measured(errors)
        assert loop.lock_error_ps(measured_errors) == pytest.approx(23, abs=0.3)
    errors = list(base)
    errors[20] = -4e-12
    errors[25] = 13e-12
    *_, measured_errors = measured(errors)
    assert loop.lock_error_ps(measured_errors) == pytest.approx(13, abs=0.3)


def test_lock_figure_takes_the_larger_part_in_both_orders():
    settling_errors = settling(settled=-15e-12)
    assert loop.lock_figure_ps(settling_errors, 3e-12) == pytest.approx(15, abs=0.01)
    # a static offset beyond the tail, either sign, is the figure
    for offset in (26e-12, -26e-12):
        assert loop.lock_figure_ps(settling_errors, offset) == pytest.approx(26, abs=0.01)
    # a tail that has not closed counts with its largest error, early or late in the last cycles
    for where in (-20, -1):
        tail = np.full(40, 2e-12)
        tail[where] = -19e-12
        assert loop.lock_figure_ps(tail, 7e-12) == pytest.approx(19, abs=0.01)
    with pytest.raises(SimError):
        loop.lock_figure_ps(settling_errors, np.nan)
    with pytest.raises(SimError):
        loop.lock_figure_ps(settling_errors[:10], 3e-12)


def test_lock_figure_is_not_the_transistor_start():
    # The transistor run starts 20 ps from the offset by construction, so its errors are no part of
    # the figure. A settling run that sits at 6.8 ps with a tail of 2.5 ps reads 6.8 ps.
    tail = np.concatenate([settling(start=125e-12, settled=-2.5e-12, cycles=40, tau=5), np.full(20, -2.5e-12)])
    assert loop.lock_figure_ps(tail, 6.8e-12) == pytest.approx(6.8, abs=0.01)
    assert loop.residual_ps(tail, 6.8e-12) == pytest.approx(-9.3, abs=0.01)
    assert loop.residual_ps(tail, -6.8e-12) == pytest.approx(4.3, abs=0.01)
    with pytest.raises(SimError):
        loop.residual_ps([], 6.8e-12)
    with pytest.raises(SimError):
        loop.residual_ps(tail, np.inf)


def test_dead_loop_held_late_fails_every_figure():
    # fb held 150 ps late while the pump leaks 1 nA into the filter
    time, ref_rises, fb_rises, vco_rises, paired, errors = measured([150e-12] * 60)
    assert loop.lock_error_ps(errors) > 25
    leak = np.full_like(time, 1e-9)
    found = loop.correction(time, leak, paired, errors, -15e-12, ICP)
    assert found["correction_sign"] == 0
    assert found["charge_share"] < 1e-3
    # against its own settled error there is no correction to judge
    with pytest.raises(SimError):
        loop.correction(time, leak, paired, errors, loop.settled_error(errors), ICP)


def test_loop_stopped_late_fails_lock():
    *_, errors = measured(settling(settled=60e-12))
    assert loop.lock_error_ps(errors) == pytest.approx(60, abs=0.3)
    assert loop.lock_error_ps(errors) > 25


# correction

def test_correction_of_an_ideal_pump():
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(settled=0.0))
    current = pump_current(time, ref_rises, fb_rises, ICP)
    found = loop.correction(time, current, paired, errors, 0.0, ICP)
    assert found["charge_share"] == pytest.approx(1.0, abs=0.02)
    assert found["move_share"] == pytest.approx(1 - np.exp(-9 / 6), abs=0.01)
    assert found["correction_sign"] == 1
    expected = ICP * errors[:4].sum()
    assert found["charge_fc"] == pytest.approx(expected * 1e15, rel=0.02)


def test_correction_share_of_half_and_reversed_pump():
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(settled=0.0))
    half = loop.correction(time, pump_current(time, ref_rises, fb_rises, ICP / 2), paired, errors, 0.0, ICP)
    assert half["charge_share"] == pytest.approx(0.5, abs=0.02)
    weak = loop.correction(time, pump_current(time, ref_rises, fb_rises, ICP / 5), paired, errors, 0.0, ICP)
    assert weak["charge_share"] == pytest.approx(0.2, abs=0.02)
    assert weak["correction_sign"] == 0
    reversed_ = loop.correction(time, -pump_current(time, ref_rises, fb_rises, ICP), paired, errors, 0.0, ICP)
    assert reversed_["charge_share"] == pytest.approx(-1.0, abs=0.02)
    assert reversed_["correction_sign"] == 0


def test_correction_counts_from_the_settled_error():
    # a pump with an offset holds the loop at -15 ps; its charge is zero there
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(settled=-15e-12))
    current = pump_current(time, ref_rises, fb_rises, ICP, leak=ICP * 15e-12 / PERIOD)
    found = loop.correction(time, current, paired, errors, -15e-12, ICP)
    assert found["charge_share"] == pytest.approx(1.0, abs=0.03)
    assert found["correction_sign"] == 1
    # fb starting below its settled error needs negative charge
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(start=-40e-12, settled=-15e-12))
    current = pump_current(time, ref_rises, fb_rises, ICP, leak=ICP * 15e-12 / PERIOD)
    found = loop.correction(time, current, paired, errors, -15e-12, ICP)
    assert found["charge_fc"] < 0
    assert found["correction_sign"] == 1


def test_tiny_correction_charge_fails():
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(settled=0.0))
    current = np.zeros_like(time)
    current[(time > paired[0]) & (time < paired[0] + 100e-12)] = 1e-21 / 100e-12
    found = loop.correction(time, current, paired, errors, 0.0, ICP)
    assert found["charge_fc"] == pytest.approx(1e-6, rel=0.05)
    assert found["correction_sign"] == 0


def test_error_that_does_not_move_fails_correction():
    errors = np.full(20, 150e-12)
    errors[10:] = 149e-12
    time, ref_rises, fb_rises, _, paired, found_errors = measured(errors)
    current = pump_current(time, ref_rises, fb_rises, ICP)
    found = loop.correction(time, current, paired, found_errors, 0.0, ICP)
    assert found["charge_share"] > 0.9
    assert found["move_share"] < 0.01
    assert found["correction_sign"] == 0


def test_zero_charge_error_of_a_pump_with_an_offset():
    # a pump with an offset holds the loop at -15 ps, and the run passes it twice on its way there
    time, ref_rises, fb_rises, _, paired, found = measured(ringing(settled=-15e-12))
    current = pump_current(time, ref_rises, fb_rises, ICP, leak=ICP * 15e-12 / PERIOD)
    charges = loop.cycle_charges(time, current, paired)
    assert charges.size == paired.size
    assert charges[0] == pytest.approx(ICP * 165e-12, rel=0.03)
    assert loop.zero_charge_error(found, charges) * 1e12 == pytest.approx(-15, abs=0.3)
    with pytest.raises(SimError):
        loop.cycle_charges(time[: time.size // 2], current[: time.size // 2], paired)


def test_zero_charge_error_of_a_weak_pump_either_side():
    # a pump with 15 % of Icp a picosecond within 20 ps of its zero at +25 ps, full gain beyond
    for start, settled in ((150e-12, 25e-12), (-100e-12, 25e-12), (150e-12, -8e-12)):
        errors = ringing(start=start, settled=settled, cycles=80, tau=20, turn=15)
        offset = errors - settled
        soft = np.clip(offset, -20e-12, 20e-12)
        charges = ICP * (0.15 * soft + (offset - soft))
        assert loop.zero_charge_error(errors, charges) * 1e12 == pytest.approx(settled * 1e12, abs=0.5)


def test_zero_charge_error_fails_without_a_sign_change():
    errors = settling(settled=-15e-12)
    charges = ICP * (errors + 15e-12)
    with pytest.raises(SimError):
        loop.zero_charge_error(errors, charges)
    # a dead loop has no charge at all
    with pytest.raises(SimError):
        loop.zero_charge_error(errors, np.zeros_like(errors))
    good = ringing(settled=-15e-12)
    with pytest.raises(SimError):
        loop.zero_charge_error(good, ICP * (good + 15e-12)[:-3])
    broken = ICP * (good + 15e-12)
    broken[7] = np.nan
    with pytest.raises(SimError):
        loop.zero_charge_error(good, broken)


# fb leading ref near a sign change

def led_current(time, ref_rises, fb_rises, offsets):
    """Ideal pump pulses plus, in each cycle, the leak that holds the loop at that cycle's offset."""
    current = pump_current(time, ref_rises, fb_rises, ICP)
    for edge, offset in zip(ref_rises, offsets):
        inside = (time >= edge - PERIOD / 2) & (time < edge + PERIOD / 2)
        current[inside] -= ICP * offset / PERIOD
    return current


def check_cycle_charges_with_fb_leading():
    # the run ends past a crossing of -15 ps near cycle 23 where fb leads by 11 to 25 ps
    errors = ringing(start=150e-12, settled=-15e-12, cycles=30, tau=8, turn=7.7)
    time, ref_rises, fb_rises, _, paired, found = measured(errors)
    current = led_current(time, ref_rises, fb_rises, np.full(paired.size, -15e-12))
    charges = loop.cycle_charges(time, current, paired)
    assert np.all(found[-8:] < -10e-12)
    assert charges[1:] == pytest.approx(ICP * (found[1:] + 15e-12), abs=ICP * 0.2e-12)
    assert loop.zero_charge_error(found, charges) * 1e12 == pytest.approx(-15, abs=0.5)


def check_pump_charge_with_fb_leading():
    errors = settling(start=-40e-12, settled=-15e-12)
    time, ref_rises, fb_rises, _, paired, found = measured(errors)
    current = led_current(time, ref_rises, fb_rises, np.full(paired.size, -15e-12))
    result = loop.correction(time, current, paired, found, -15e-12, ICP)
    assert result["charge_fc"] == pytest.approx(ICP * (found[:4] + 15e-12).sum() * 1e15, rel=0.03)
    assert result["charge_share"] == pytest.approx(1.0, abs=0.03)


def check_offset_at_the_last_sign_change():
    # the pump's own offset still moves from -27 to -15 ps while the loop rings, so the charge
    # first changes sign near -19 ps and last near -15 ps, with fb leading at both
    errors = ringing(start=150e-12, settled=-15e-12, cycles=40, tau=10, turn=6.3)
    time, ref_rises, fb_rises, _, paired, found = measured(errors)
    offsets = -15e-12 - 12e-12 * np.exp(-np.arange(paired.size) / 6)
    charges = loop.cycle_charges(time, led_current(time, ref_rises, fb_rises, offsets), paired)
    turns = np.nonzero(charges[:-1] * charges[1:] < 0)[0]
    assert turns.size >= 3 and np.all(found[turns] < 0)
    assert loop.zero_charge_error(found, charges) * 1e12 == pytest.approx(-15.1, abs=0.5)


def test_cycle_charges_with_fb_leading():
    check_cycle_charges_with_fb_leading()


def test_pump_charge_with_fb_leading():
    check_pump_charge_with_fb_leading()


def test_offset_at_the_last_sign_change():
    check_offset_at_the_last_sign_change()


def test_cycle_charge_from_ref_to_ref_plus_period_is_caught(monkeypatch):
    def slipped(time, current, ref_rises):
        # deliberate test bug: each cycle counted from its ref edge to the next
        period = 2 * loop._period(np.asarray(ref_rises)) / 2
        return np.asarray([np.trapezoid(current[(time >= edge) & (time <= edge + period)],
                                        time[(time >= edge) & (time <= edge + period)]) for edge in ref_rises])

    monkeypatch.setattr(loop, "cycle_charges", slipped)
    with pytest.raises(AssertionError):
        check_cycle_charges_with_fb_leading()


def test_correction_window_from_the_ref_edge_is_caught(monkeypatch):
    def slipped(time, current, ref_rises, cycles=loop.CORRECTION_CYCLES):
        # deliberate test bug: the charge window opens at the first ref edge
        start, stop = ref_rises[0], ref_rises[cycles]
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(current[inside], time[inside]))

    monkeypatch.setattr(loop, "pump_charge", slipped)
    with pytest.raises(AssertionError):
        check_pump_charge_with_fb_leading()


def test_offset_at_the_first_sign_change_is_caught(monkeypatch):
    def slipped(errors, charges):
        # deliberate test bug: the offset is read at the first sign change
        errors, charges = np.asarray(errors), np.asarray(charges)
        index = np.nonzero(charges[:-1] * charges[1:] < 0)[0][0]
        share = charges[index] / (charges[index] - charges[index + 1])
        return float(errors[index] + share * (errors[index + 1] - errors[index]))

    monkeypatch.setattr(loop, "zero_charge_error", slipped)
    with pytest.raises(AssertionError):
        check_offset_at_the_last_sign_change()


# transistor run: drift before release, closure against the model, count and band

FILTER = dict(r=8.9e3, c1=26e-12, c2=0.65e-12, icp=ICP, kvco=3.16e9, n=16)


def vco_edges(share, stop=3e-9):
    """VCO rising edges from 0 to stop, running fast by share."""
    return np.arange(0, stop, PERIOD / 16 / (1 + share))


def test_release_drift_known_and_signed():
    for share, expected in ((5e-4, -1.2494e-12), (-3e-4, 0.7502e-12), (0.0, 0.0)):
        drift = loop.release_drift(vco_edges(share), 3e-9, 2.5e-9, 16, PERIOD)
        assert drift == pytest.approx(expected, abs=0.002e-12)
    # edges after release do not count
    rises = np.concatenate([vco_edges(0.0), 3e-9 + np.arange(1, 20) * PERIOD / 16 / 1.01])
    assert loop.release_drift(rises, 3e-9, 2.5e-9, 16, PERIOD) == pytest.approx(0.0, abs=0.002e-12)


def test_drift_of_half_a_permille_at_release_fails():
    for share in (5e-4, -5e-4):
        with pytest.raises(SimError):
            loop.check_release_drift(loop.release_drift(vco_edges(share), 3e-9, 2.5e-9, 16, PERIOD), PERIOD)
    loop.check_release_drift(loop.release_drift(vco_edges(4e-5), 3e-9, 2.5e-9, 16, PERIOD), PERIOD)
    loop.check_release_drift(-0.24e-12, PERIOD)
    with pytest.raises(SimError):
        loop.check_release_drift(0.26e-12, PERIOD)
    with pytest.raises(SimError):
        loop.check_release_drift(np.nan, PERIOD)


def test_release_drift_garbled_edges_fail():
    rises = vco_edges(0.0)
    for broken in (rises[:5], rises[::-1], np.append(rises, np.nan), rises[rises < 1e-9]):
        with pytest.raises(SimError):
            loop.release_drift(broken, 3e-9, 2.5e-9, 16, PERIOD)


def transistor_run(start, settled, share, follows):
    """Ten cycles from start: the model's path when follows, or a VCO that ignores vctrl and runs
    fast by share. The pump gives its ideal charge either way."""
    drift = -share * PERIOD
    if follows:
        errors = settled + loopmodel.phase_step(**FILTER, start=start - settled, cycles=11) + drift * np.arange(11)
    else:
        errors = start + drift * np.arange(11)
    time, ref_rises, fb_rises, _, paired, found = measured(errors)
    current = led_current(time, ref_rises, fb_rises, np.full(paired.size, settled))
    predicted = loopmodel.phase_step(**FILTER, start=found[0] - settled, cycles=10)[-1]
    return loop.correction(time, current, paired, found, settled, ICP, predicted=predicted, drift=drift)


def check_vco_that_ignores_vctrl():
    # a fast VCO carries fb from +13.2 toward -6.8 ps by itself, a slow one from -13.2 toward +6.8
    for start, settled, share in ((13.2e-12, -6.8e-12, 5e-4), (-13.2e-12, 6.8e-12, -5e-4),
                                  (13.2e-12, -6.8e-12, 0.9e-4)):
        result = transistor_run(start, settled, share, follows=False)
        assert result["charge_share"] == pytest.approx(1.0, abs=0.05)
        assert abs(result["model_share"]) < 0.05
        assert result["correction_sign"] == 0
    assert transistor_run(13.2e-12, -6.8e-12, 5e-4, follows=False)["move_share"] > 0.5


def test_vco_that_ignores_vctrl_fails_correction():
    check_vco_that_ignores_vctrl()
    with pytest.raises(SimError):
        loop.check_release_drift(-5e-4 * PERIOD, PERIOD)


def test_closure_with_the_drift_left_in_is_caught(monkeypatch):
    correction = loop.correction

    def slipped(*args, **options):
        # deliberate test bug: the drift before release is not taken out of the closure
        return correction(*args, **{**options, "drift": 0.0})

    monkeypatch.setattr(loop, "correction", slipped)
    with pytest.raises(AssertionError):
        check_vco_that_ignores_vctrl()


def test_loop_that_follows_the_model_passes_correction():
    for start, settled, share in ((13.2e-12, -6.8e-12, 0.9e-4), (-13.2e-12, 6.8e-12, 0.9e-4),
                                  (-13.2e-12, 6.8e-12, -0.9e-4)):
        result = transistor_run(start, settled, share, follows=True)
        assert result["model_share"] == pytest.approx(1.0, abs=0.05)
        assert result["correction_sign"] == 1


def test_correction_against_a_model_that_does_not_close_fails():
    time, ref_rises, fb_rises, _, paired, errors = measured(settling(start=20e-12, settled=0.0))
    current = pump_current(time, ref_rises, fb_rises, ICP)
    for predicted in (20e-12, 25e-12, np.nan):
        with pytest.raises(SimError):
            loop.correction(time, current, paired, errors, 0.0, ICP, predicted=predicted)


def test_lost_count_fails_the_transistor_run():
    start = 1e-9
    cycles = 12
    time = np.arange(0, start + (cycles + 0.6) * PERIOD, STEP)
    ref_rises = start + PERIOD * np.arange(cycles + 1)
    vco_rises = start + PERIOD / 16 * np.arange(-8, 16 * (cycles + 1)) + 3e-12
    fb_rises = ref_rises + 20e-12 - 2e-12 * np.arange(cycles + 1)
    ref = clock(time, ref_rises, PERIOD / 2)
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    clean = clock(time, fb_rises, 0.3 * PERIOD)
    swallowed = fb_rises.copy()
    swallowed[6:] += PERIOD / 16
    lost = clock(time, swallowed, 0.3 * PERIOD)
    for fb, expected in ((clean, 0), (lost, 1)):
        count = loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1])
        assert count == expected
        _, errors = loop.phase_errors(edges(time, ref), edges(time, fb), time[-1])
        if expected:
            with pytest.raises(SimError):
                loop.check_transistor_run(count, errors, 0.0)
        else:
            loop.check_transistor_run(count, errors, 0.0)


def test_error_that_leaves_the_band_fails_the_transistor_run():
    for start, settled in ((-13e-12, 7e-12), (13e-12, -7e-12)):
        path = settled + (start - settled) * np.exp(-np.arange(11) / 3)
        loop.check_transistor_run(0, path, settled)
        beyond = np.sign(settled - start)
        for cycle in (2, 9):
            inside = path.copy()
            inside[cycle] = settled + beyond * 4.5e-12
            loop.check_transistor_run(0, inside, settled)
            over = path.copy()
            over[cycle] = settled + beyond * 5.5e-12
            with pytest.raises(SimError):
                loop.check_transistor_run(0, over, settled)
            back = path.copy()
            back[cycle] = start - beyond * 5.5e-12
            with pytest.raises(SimError):
                loop.check_transistor_run(0, back, settled)
    with pytest.raises(SimError):
        loop.check_transistor_run(0, [5e-12], 0.0)
    with pytest.raises(SimError):
        loop.check_transistor_run(0, [5e-12, 4e-12], np.nan)


# count

def test_count_of_a_clean_run():
    time, ref_rises, fb_rises, vco_rises, _, _ = measured([0.0] * 24)
    assert loop.count_error(ref_rises, fb_rises, vco_rises, 16, time[-1]) == 0
    assert loop.count_error(ref_rises, fb_rises, vco_rises, 12, time[-1]) == 4


def test_count_error_extra_and_missing_vco_edges():
    start = 1e-9
    cases = (
        ([(10, 1)], 1),
        ([(10, -1)], 1),
        ([(10, 1), (14, -1), (14, -1)], 2),
        ([(10, -1), (10, -1), (14, 1)], 2),
        ([(14, 1), (10, -1), (10, -1)], 2),
        ([(10, 1), (10, 1), (14, -1)], 2),
    )
    for changes, expected in cases:
        moved = [(start + (cycle + 0.33) * PERIOD + 2 * PERIOD * index / 16, change)
                 for index, (cycle, change) in enumerate(changes)]
        time, ref_rises, fb_rises, vco_rises, _, _ = measured([0.0] * 24, vco_extra=moved)
        assert loop.count_error(ref_rises, fb_rises, vco_rises, 16, time[-1]) == expected


def test_swallowed_vco_pulse_fails_count():
    # the divider swallows one VCO cycle at cycle 5, so every later fb edge comes a VCO period late
    start = 1e-9
    cycles = 24
    time = np.arange(0, start + (cycles + 0.6) * PERIOD, STEP)
    vco_rises = start + PERIOD / 16 * np.arange(-8, 16 * (cycles + 1)) + 3e-12
    fb_rises = start + PERIOD * np.arange(cycles + 1) + 20e-12
    fb_rises[6:] += PERIOD / 16
    ref_rises = start + PERIOD * np.arange(cycles + 1)
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    fb = clock(time, fb_rises, 0.3 * PERIOD)
    ref = clock(time, ref_rises, PERIOD / 2)
    assert loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1]) == 1
    # the same run without the swallow passes
    fb = clock(time, start + PERIOD * np.arange(cycles + 1) + 20e-12, 0.3 * PERIOD)
    assert loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1]) == 0


def test_runt_fb_edge_fails_count():
    start = 1e-9
    runts = [(start + k * PERIOD + 0.3 * PERIOD + 100e-12, 30e-12) for k in range(24)]
    time, ref_rises, fb_rises, vco_rises, _, _ = measured([0.0] * 24, fb_extra=runts)
    assert fb_rises.size >= 2 * 24
    assert loop.fb_per_ref_error(ref_rises, fb_rises, time[-1]) == 1
    assert loop.count_error(ref_rises, fb_rises, vco_rises, 16, time[-1]) >= 1
    # one runt alone, early or late, is caught too
    for cycle in (3, 20):
        time, ref_rises, fb_rises, vco_rises, _, _ = measured([0.0] * 24, fb_extra=[runts[cycle]])
        assert loop.fb_per_ref_error(ref_rises, fb_rises, time[-1]) == 1
        assert loop.count_error(ref_rises, fb_rises, vco_rises, 16, time[-1]) >= 1


def test_missing_fb_edge_fails_count():
    time, ref_rises, fb_rises, vco_rises, _, _ = measured([0.0] * 24)
    gap = np.delete(fb_rises, 9)
    assert loop.fb_per_ref_error(ref_rises, gap, time[-1]) == 1
    assert loop.count_error(ref_rises, gap, vco_rises, 16, time[-1]) == 16


def test_count_ignores_vco_edges_astride_fb_edges():
    start = 1e-9
    cycles = 24
    time = np.arange(0, start + (cycles + 0.6) * PERIOD, STEP)
    ref_rises = start + PERIOD * np.arange(cycles + 1)
    vco_rises = start + PERIOD / 16 * np.arange(-8, 16 * (cycles + 1), dtype=float)
    # every VCO edge that meets an fb edge lands 0.3 ps before or after it, in turn
    on_fb = np.isclose(np.mod(vco_rises - start + PERIOD / 2, PERIOD), PERIOD / 2, atol=1e-15)
    vco_rises[on_fb] += np.where(np.arange(on_fb.sum()) % 2, 0.3e-12, -0.3e-12)
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    ref = clock(time, ref_rises, PERIOD / 2)
    fb = clock(time, ref_rises, 0.3 * PERIOD)
    assert loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1]) == 0
    # a VCO at 17/16 of the rate is caught at every fb edge
    fast = start + PERIOD / 17 * np.arange(-8, 17 * (cycles + 1)) + 0.4 * PERIOD / 17
    vco = clock(time, fast, PERIOD / 40, rise=2e-12)
    assert loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1]) == 1
    # 16.2 cycles a cycle rounds to 16 each time but slips four cycles over the run
    slow = start + PERIOD / 16.2 * np.arange(-8, 17 * (cycles + 1)) + 0.4 * PERIOD / 16.2
    vco = clock(time, slow, PERIOD / 40, rise=2e-12)
    assert loop.count_error(edges(time, ref), edges(time, fb), edges(time, vco), 16, time[-1]) == 1


# power

def test_power_is_time_weighted_over_the_last_cycles():
    rises = 1e-9 + PERIOD * np.arange(30)
    coarse = np.arange(0, 30 * PERIOD, 50e-12)
    dense = np.arange(28 * PERIOD, 29 * PERIOD, 1e-12)
    time = np.unique(np.concatenate([coarse, dense]))
    current = np.where(time < rises[-11], 20e-3, 10e-3)
    current[(time > 28.2 * PERIOD) & (time < 28.4 * PERIOD)] = 10e-3
    assert loop.power_mw(time, current, 0.7, rises) == pytest.approx(7.0, rel=0.01)
    assert loop.power_mw(time, 2 * current, 0.7, rises) == pytest.approx(14.0, rel=0.01)


def test_power_fails_on_zero_missing_or_reversed_current():
    rises = 1e-9 + PERIOD * np.arange(30)
    time = np.arange(0, 30 * PERIOD, 10e-12)
    for current in (np.zeros_like(time), -np.full_like(time, 5e-3), np.full_like(time, 1e-12), np.array([])):
        with pytest.raises(SimError):
            loop.power_mw(time, current, 0.7, rises)
    with pytest.raises(SimError):
        loop.power_mw(time, None, 0.7, rises)
    # the bench exits non-zero on it
    assert bench_main(lambda: loop.power_mw(time, np.zeros_like(time), 0.7, rises)) == 1


# settling, drift and extrapolation

def test_settling_time():
    rises = PERIOD * np.arange(120)
    errors = 5e-12 + 150e-12 * np.exp(-np.arange(120) / 10)
    assert loop.settling_ns(rises, errors) == pytest.approx(44 * 2.5, abs=0.1)
    with pytest.raises(SimError):
        loop.settling_ns(rises[:40], errors[:40])
    # against a static offset the run has not reached, it has not settled
    assert loop.settling_ns(rises, errors, final=5e-12) == pytest.approx(44 * 2.5, abs=0.1)
    with pytest.raises(SimError):
        loop.settling_ns(rises, errors, final=25e-12)
    assert loop.settling_ns(rises, errors + 20e-12, final=25e-12) == pytest.approx(44 * 2.5, abs=0.1)


def test_frequency_trend_known_and_signed():
    period = 156.25e-12
    count = np.arange(40)
    for rate in (2e5, -3e5):
        # frequency f0 (1 + rate t), so the periods shrink when it rises
        times = np.cumsum(period / (1 + rate * count * period))
        assert loop.frequency_trend(times, 3e-9) == pytest.approx(rate, rel=0.05)
    steady = period * count
    assert abs(loop.frequency_trend(steady, 3e-9)) < 1e-3
    with pytest.raises(SimError):
        loop.frequency_trend(steady[:5], 3e-9)
    with pytest.raises(SimError):
        loop.frequency_trend(steady[::-1], 3e-9)


def test_aitken_known_answers():
    tail = 0.5 + 0.2 * 0.6 ** np.arange(3)
    assert loop.aitken(tail) == pytest.approx(0.5, abs=1e-9)
    rising = 0.5 - 0.2 * 0.6 ** np.arange(3)
    assert loop.aitken(rising) == pytest.approx(0.5, abs=1e-9)
    assert loop.aitken([0.3, 0.31, 0.305]) == pytest.approx(0.305)
    assert loop.aitken([0.3, 0.3001, 0.3002], least=2e-4) == pytest.approx(0.3002)
    # a remainder that barely shrinks is capped at nine steps
    assert loop.aitken([0.0, 0.01, 0.02]) == pytest.approx(0.02 + 0.09)
    with pytest.raises(SimError):
        loop.aitken([0.1, np.nan, 0.2])
    with pytest.raises(SimError):
        loop.aitken([0.1, 0.2])


# one whole run

def test_figures_of_a_settling_run():
    errors = ringing(start=150e-12, settled=-12e-12, cycles=70, tau=6)
    time, ref, fb, _ = run(errors)
    ref_rises, fb_rises = edges(time, ref), edges(time, fb)
    # the VCO that the divider counts: sixteen cycles in every fb interval
    fb_times = np.concatenate([[fb_rises[0] - PERIOD], fb_rises, [fb_rises[-1] + PERIOD]])
    vco_rises = np.concatenate([np.linspace(a, b, 17)[:-1] for a, b in zip(fb_times[:-1], fb_times[1:])]) - 20e-12
    vco = clock(time, vco_rises, PERIOD / 40, rise=2e-12)
    current = pump_current(time, ref_rises, fb_rises, ICP, leak=ICP * 12e-12 / PERIOD)
    supply = np.full_like(time, 10e-3)
    for icp in (ICP, None):
        result = loop.figures(time, ref, fb, vco, current, supply, 0.7, 16, icp=icp)
        assert result["start_error_ps"] == pytest.approx(150, abs=0.5)
        assert result["lock_error_ps"] == pytest.approx(12, abs=0.3)
        assert result["settled_error_ps"] == pytest.approx(-12, abs=1.0)
        assert result["count_error"] == 0
        assert result["correction_sign"] == 1
        assert result["power_mw"] == pytest.approx(7.0, rel=1e-3)
    # a dead loop held 150 ps late with the pump leaking 1 nA
    held = run([150e-12] * 60)
    leak, supply = np.full_like(held[0], 1e-9), np.full_like(held[0], 10e-3)
    *_, held_errors = measured([150e-12] * 60)
    assert loop.lock_error_ps(held_errors) == pytest.approx(150, abs=0.5)
    # its charge never changes sign, so it has no static offset and no correction to judge
    for icp in (None, ICP):
        with pytest.raises(SimError):
            loop.figures(*held, leak, supply, 0.7, 16, icp=icp)


# garbled input

def test_garbled_inputs_fail():
    time, ref, fb, vco = run([20e-12] * 25)
    ref_rises, fb_rises, vco_rises = edges(time, ref), edges(time, fb), edges(time, vco)
    current = np.zeros_like(time)
    with pytest.raises(SimError):
        loop.phase_errors([1e-9], [1.1e-9])
    with pytest.raises(SimError):
        loop.phase_errors(ref_rises, [])
    with pytest.raises(SimError):
        loop.count_error(ref_rises, fb_rises, np.array([]), 16, time[-1])
    with pytest.raises(SimError):
        loop.count_error(ref_rises, fb_rises[:1], vco_rises, 16, time[-1])
    with pytest.raises(SimError):
        loop.lock_error_ps([10e-12] * 5)
    with pytest.raises(SimError):
        loop.lock_error_ps([10e-12] * 19 + [np.nan])
    with pytest.raises(SimError):
        loop.largest_error_ps([])
    paired, errors = loop.phase_errors(ref_rises, fb_rises, time[-1])
    with pytest.raises(SimError):
        loop.correction(time, current[:-5], paired, errors, 0.0, ICP)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(SimError):
        loop.correction(time, broken, paired, errors, 0.0, ICP)
    with pytest.raises(SimError):
        loop.correction(time, current, paired, errors, 0.0, 0.0)
    with pytest.raises(SimError):
        loop.correction(time, current, paired, errors[:5], 0.0, ICP)
    with pytest.raises(SimError):
        loop.correction(time[::-1], current, paired, errors, 0.0, ICP)
    supply = np.full_like(time, 1e-3)
    with pytest.raises(SimError):
        loop.figures(time, ref, np.zeros_like(fb), vco, current, supply, 0.7, 16, icp=ICP)
    with pytest.raises(SimError):
        loop.figures(time, ref, fb, vco, current[:-5], supply, 0.7, 16, icp=ICP)


# the ILFD probe deck

def load_bench():
    import importlib.util

    from rouqabench import sim
    spec = importlib.util.spec_from_file_location("loop_run", sim.ROOT / "benches" / "loop" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_load_is_the_buffer_first_stage(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = bench.buffer_inputs()
    devices = sorted(line.split()[0] for line in text.splitlines() if line.startswith("N"))
    assert devices == ["Nan_n", "Nan_p", "Nap_n", "Nap_p"]
    assert "Ccp " in text and "Rbn " in text and "Cw_bp " in text
    assert "Cw_cp " not in text and "Nout" not in text
    top, orphans = bench.drive_top(bench.PROBE_DROPS, buffer="outbuf_input")
    buffers = [line.split() for line in top.splitlines() if line.lower().startswith("xbuf")]
    assert len(buffers) == 6 and all(words[-1] == "outbuf_input" and len(words) == 6 for words in buffers)
    assert not any(line.lower().startswith(("xcal", "xpfd", "xpump", "xdivider")) for line in top.splitlines())
    assert {"xcore.i_tap", "xcore.div_in"} <= orphans
    # a netlist without the buffer cell cannot give the load
    other = tmp_path / "netlist.sp"
    other.write_text(".subckt vco a b\n.ends vco\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(other))
    with pytest.raises(SimError):
        bench.buffer_inputs()


def test_filter_values_from_the_cell(monkeypatch, tmp_path):
    bench = load_bench()
    from rouqabench import sim
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    where = sim.Corner("x", "tt", 0.7, 25, {"rscale": 0.8, "cscale": 1.2})
    r, c1, c2 = bench.filter_values(where)
    assert (r, c1, c2) == pytest.approx((8.9e3 * 0.8, 26e-12 * 1.2, 0.65e-12 * 1.2), rel=1e-9)
    netlist = tmp_path / "netlist.sp"
    good = (".subckt loopfilter vctrl vc1 vss\nR1 vctrl vc1 {2.5k*rscale}\nC1 vc1 vss {30p*cscale}\n"
            "C2 vctrl vss {500f*cscale}\n.ends loopfilter\n")
    netlist.write_text(good)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.filter_values(where) == pytest.approx((2.0e3, 36e-12, 0.6e-12), rel=1e-9)
    # a value it cannot read, a missing capacitor, a swapped scale or no cell at all fails
    for text in (good.replace("{30p*cscale}", "30p"), good.replace("C2 vctrl vss {500f*cscale}\n", ""),
                 good.replace("{2.5k*rscale}", "{2.5k*cscale}"), ".subckt vco a b\n.ends vco\n"):
        netlist.write_text(text)
        with pytest.raises(SimError):
            bench.filter_values(where)
