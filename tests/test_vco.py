import numpy as np
import pytest

from rouqabench import vco
from rouqabench.sim import SimError

VOLTS = [0.15, 0.25, 0.35, 0.45, 0.55]


def linear_table(bottoms, span=0.2):
    """Bands whose frequency rises linearly by span (a fraction) over the control range."""
    rows = []
    for bottom in bottoms:
        rows.append([bottom * (1 + span * (v - 0.15) / 0.4) for v in VOLTS])
    return vco.Table(VOLTS, range(len(bottoms)), rows)


def test_overlap_known_and_gap_negative():
    # band 1 tops at 5.5 GHz, band 0 starts at 5.0 GHz: 10% overlap
    table = vco.Table(VOLTS, [0, 1], [np.linspace(5.0e9, 6.0e9, 5), np.linspace(4.5e9, 5.5e9, 5)])
    assert vco.overlaps_pct(table)[(0, 1)] == pytest.approx(10.0)
    gap = vco.Table(VOLTS, [0, 1], [np.linspace(5.0e9, 6.0e9, 5), np.linspace(4.0e9, 4.9e9, 5)])
    assert vco.overlaps_pct(gap)[(0, 1)] == pytest.approx(-2.0)


def test_least_overlap_found_in_either_position():
    low_first = vco.Table(VOLTS, [0, 1, 2], [np.linspace(6.0e9, 7.2e9, 5), np.linspace(5.0e9, 6.06e9, 5),
                                             np.linspace(4.0e9, 5.5e9, 5)])
    values = vco.overlaps_pct(low_first)
    assert min(values, key=values.get) == (0, 1)
    low_last = vco.Table(VOLTS, [0, 1, 2], [np.linspace(6.0e9, 7.2e9, 5), np.linspace(5.0e9, 6.6e9, 5),
                                            np.linspace(4.0e9, 5.05e9, 5)])
    values = vco.overlaps_pct(low_last)
    assert min(values, key=values.get) == (1, 2)


def test_steps_and_fine_range():
    table = linear_table([6.0e9, 5.0e9])
    assert vco.steps_pct(table, 0.35)[(0, 1)] == pytest.approx(20.0)
    assert vco.fine_ranges_pct(table)[0] == pytest.approx(20.0)


def test_local_kvco_of_a_parabola_is_exact_at_the_ends():
    volts = np.array(VOLTS)
    freq = 5e9 + 2e9 * volts + 4e9 * volts ** 2
    table = vco.Table(volts, [0, 1], [freq, freq * 0.9])
    assert vco.local_kvco(table, 0) == pytest.approx(2e9 + 8e9 * volts)
    ratios = vco.kvco_ratios(table, 0, 0.35)
    assert ratios[0] == pytest.approx((2 + 8 * 0.15) / (2 + 8 * 0.35))
    assert ratios[-1] > 1 > ratios[0]


def test_falling_tuning_is_rejected():
    table = vco.Table(VOLTS, [0, 1], [np.linspace(6e9, 5e9, 5), np.linspace(5e9, 4e9, 5)])
    with pytest.raises(SimError):
        vco.kvco_ratios(table, 0, 0.35)
    with pytest.raises(SimError):
        vco.landing(table, 5.5e9, 0.35)


def test_worst_ratio_in_both_orders():
    assert vco.worst([0.8, 1.1, 1.4]) == pytest.approx(1.4)
    assert vco.worst([1.4, 1.1, 0.6]) == pytest.approx(0.6)
    assert vco.worst([1.2, 0.8]) == pytest.approx(0.8)
    with pytest.raises(SimError):
        vco.worst([])


def test_landing_prefers_the_band_nearest_mid():
    table = linear_table([6.0e9, 5.6e9, 5.2e9])
    band, volt, slope = vco.landing(table, 6.1e9, 0.35)
    # band 1 reaches 6.1 GHz at 0.328 V, band 0 at 0.183 V
    assert band == 1
    assert volt == pytest.approx(0.15 + 0.4 * (6.1 / 5.6 - 1) / 0.2)
    assert slope == pytest.approx(5.6e9 * 0.2 / 0.4)
    with pytest.raises(SimError):
        vco.landing(table, 8e9, 0.35)


def square_edges(period, count, high, delay=0.0):
    """Rise and fall times of a square wave that rises at delay + k*period and stays high for high."""
    rises = delay + np.arange(count) * period
    return rises, rises + high


def complement(period, count, high_p, high_n, delay):
    """vp, and a vn that rises half a period after vp's rise plus delay."""
    rises_p, falls_p = square_edges(period, count, high_p)
    rises_n, falls_n = square_edges(period, count + 1, high_n, period / 2 + delay - period)
    return rises_p[1:-1], falls_p[1:-1], rises_n, falls_n


def test_tap_timing_reads_a_known_delay_of_either_sign():
    period = 156e-12
    for delay in (3e-12, -2e-12):
        found = vco.tap_timing(*complement(period, 12, period / 2, period / 2, delay))
        assert found["offset"] == pytest.approx(delay, abs=1e-16)
        assert found["offset_rise"] == pytest.approx(delay, abs=1e-16)
        assert found["offset_fall"] == pytest.approx(delay, abs=1e-16)
        assert found["high_p"] == pytest.approx(period / 2)
        assert found["high_n"] == pytest.approx(period / 2)
        assert found["period"] == pytest.approx(period)


def test_tap_timing_reads_a_duty_difference_as_high_times_not_as_offset():
    period = 156e-12
    # vn high 4 ps longer, centred on the same point: its rise 2 ps early and its fall 2 ps late
    found = vco.tap_timing(*complement(period, 12, period / 2, period / 2 + 4e-12, -2e-12))
    assert found["high_n"] - found["high_p"] == pytest.approx(4e-12)
    assert found["offset"] == pytest.approx(0.0, abs=1e-16)
    assert found["offset_rise"] == pytest.approx(-2e-12)
    assert found["offset_fall"] == pytest.approx(2e-12)
    # vp high 3 ps longer by a late fall alone: its centre moves 1.5 ps, so vn sits 1.5 ps early
    found = vco.tap_timing(*complement(period, 12, period / 2 + 3e-12, period / 2, 0.0))
    assert found["high_p"] - found["high_n"] == pytest.approx(3e-12)
    assert found["offset"] == pytest.approx(-1.5e-12)


def test_tap_timing_fails_on_missing_or_unpaired_edges():
    period = 156e-12
    rises_p, falls_p, rises_n, falls_n = complement(period, 12, period / 2, period / 2, 0.0)
    with pytest.raises(SimError):
        vco.tap_timing(rises_p[:1], falls_p[:1], rises_n, falls_n)
    with pytest.raises(SimError):
        # vn in phase with vp has no edge near half a period later
        vco.tap_timing(rises_p, falls_p, rises_p, falls_p)
    with pytest.raises(SimError):
        vco.tap_timing(rises_p, falls_p[::2], rises_n, falls_n)


def test_ends_give_overlap_and_reject_a_falling_band():
    ends = vco.Ends([0.15, 0.55], [0, 1, 2], [6.0e9, 5.0e9, 4.0e9], [7.2e9, 6.6e9, 5.05e9])
    values = vco.overlaps_pct(ends)
    assert values[(0, 1)] == pytest.approx(10.0)
    assert values[(1, 2)] == pytest.approx(1.0)
    with pytest.raises(SimError):
        vco.Ends([0.15, 0.55], [0, 1], [6.0e9, 5.0e9], [5.9e9, 6.0e9])
    with pytest.raises(SimError):
        vco.Ends([0.15, 0.55], [0, 1], [6.0e9, np.nan], [7.0e9, 6.0e9])
    with pytest.raises(SimError):
        vco.Ends([0.15, 0.55], [0, 2], [6.0e9, 5.0e9], [7.0e9, 6.0e9])


def test_landing_guess_prefers_the_band_nearest_mid():
    ends = vco.Ends([0.15, 0.55], [0, 1, 2], [6.0e9, 5.6e9, 5.2e9], [7.2e9, 6.72e9, 6.24e9])
    band, volt = vco.landing_guess(ends, 6.1e9, 0.35)
    assert band == 1
    assert volt == pytest.approx(0.15 + 0.4 * 0.5 / 1.12)
    with pytest.raises(SimError):
        vco.landing_guess(ends, 8e9, 0.35)


def test_drift_free_landing_removes_a_linear_drift_of_either_sign():
    def row(volt):
        return 6.0e9 + 3.0e9 * (volt - 0.25)

    for drift in (0.0, 4e6, -7e6):
        freqs = [row(0.25), row(0.30) + drift, row(0.25) + 2 * drift]
        volt, slope, found = vco.drift_free_landing(0.25, 0.30, freqs, 6.06e9 + drift)
        assert slope == pytest.approx(3.0e9)
        assert found == pytest.approx(drift, abs=1.0)
        assert volt == pytest.approx(0.27)
    # the plain two-point slope would read the drift as gain
    freqs = [row(0.25), row(0.30) + 4e6, row(0.25) + 8e6]
    assert (freqs[1] - freqs[0]) / 0.05 == pytest.approx(3.08e9)


def test_drift_free_landing_fails_outside_falling_or_garbled():
    with pytest.raises(SimError):
        vco.drift_free_landing(0.25, 0.30, [6.0e9, 6.15e9, 6.0e9], 6.2e9)
    with pytest.raises(SimError):
        vco.drift_free_landing(0.25, 0.30, [6.0e9, 5.9e9, 6.0e9], 5.95e9)
    with pytest.raises(SimError):
        vco.drift_free_landing(0.25, 0.30, [6.0e9, np.nan, 6.0e9], 6.05e9)
    with pytest.raises(SimError):
        vco.drift_free_landing(0.30, 0.25, [6.0e9, 6.15e9, 6.0e9], 6.05e9)


def test_garbled_tables_fail():
    with pytest.raises(SimError):
        vco.Table(VOLTS[:2], [0, 1], [[1e9, 2e9], [1e9, 2e9]])
    with pytest.raises(SimError):
        vco.Table(VOLTS, [0, 1], [np.linspace(5e9, 6e9, 5)])
    with pytest.raises(SimError):
        vco.Table(VOLTS, [0, 2], [np.linspace(5e9, 6e9, 5)] * 2)
    with pytest.raises(SimError):
        vco.Table(VOLTS, [0, 1], [np.linspace(5e9, 6e9, 5), [4e9, np.nan, 4.5e9, 4.6e9, 4.7e9]])
    with pytest.raises(SimError):
        vco.Table(VOLTS[::-1], [0, 1], [np.linspace(5e9, 6e9, 5)] * 2)


def test_hold_margin_known_and_worst_found_in_either_position():
    # fine ranges 20, 20 and 18 %, steps at 0.35 V of 9.09 and 11.01 %
    ends = vco.Ends([0.15, 0.55], [0, 1, 2], [6.0e9, 5.5e9, 5.0e9], [7.2e9, 6.6e9, 5.9e9])
    fine, step, less, ratio = vco.hold_margin(ends, 0.35)
    assert fine == pytest.approx(18.0)
    assert step == pytest.approx(100 * (6.05 / 5.45 - 1))
    assert less == pytest.approx(fine - step)
    assert ratio == pytest.approx(step / fine)
    # the narrow band and the large step moved to the fast end
    ends = vco.Ends([0.15, 0.55], [0, 1, 2], [6.0e9, 5.4e9, 5.0e9], [7.08e9, 6.48e9, 6.0e9])
    fine, step, _, _ = vco.hold_margin(ends, 0.35)
    assert fine == pytest.approx(18.0)
    assert step == pytest.approx(100 * (6.54 / 5.94 - 1))


def test_hold_margin_from_ends_agrees_with_a_straight_table():
    table = linear_table([6.0e9, 5.5e9, 5.0e9], span=0.18)
    ends = vco.Ends([0.15, 0.55], table.bands, table.freqs[:, 0], table.freqs[:, -1])
    assert vco.hold_margin(ends, 0.35) == pytest.approx(vco.hold_margin(table, 0.35))
    assert vco.hold_margin(table, 0.35)[0] == pytest.approx(18.0)


def test_hold_margin_rejects_a_reversed_bank():
    ends = vco.Ends([0.15, 0.55], [0, 1], [5.0e9, 6.0e9], [6.0e9, 7.2e9])
    with pytest.raises(SimError):
        vco.hold_margin(ends, 0.35)


def test_drift_known_of_either_sign_and_missing_input_fails():
    assert vco.drift_pct(6.4e9, 6.272e9) == pytest.approx(-2.0)
    assert vco.drift_pct(6.272e9, 6.4e9) == pytest.approx(100 * (6.4 / 6.272 - 1))
    for cold, hot in ((np.nan, 6.4e9), (6.4e9, 0.0), (-6.4e9, 6.4e9), (6.4e9, None)):
        with pytest.raises((SimError, TypeError)):
            vco.drift_pct(cold, hot)


def test_hold_room_takes_the_drift_twice_whatever_its_sign():
    assert vco.hold_room_pct(6.75, -1.57) == pytest.approx(3.61)
    assert vco.hold_room_pct(6.75, 1.57) == pytest.approx(3.61)
    assert vco.hold_room_pct(5.0, -4.0) == pytest.approx(-3.0)


@pytest.mark.parametrize("values", [(float("nan"), 1.0), (6.0, float("inf")), (None, 1.0)])
def test_hold_room_fails_on_a_missing_figure(values):
    with pytest.raises((SimError, TypeError)):
        vco.hold_room_pct(*values)
