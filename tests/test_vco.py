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


def test_skew_sign_and_worst_pairing():
    period = 200e-12
    rises_p = np.arange(5) * period
    falls_p = rises_p + period / 2
    falls_n = rises_p + 2e-12
    rises_n = falls_p - 5e-12
    assert vco.skew(rises_p, falls_p, rises_n, falls_n, period) == pytest.approx(-5e-12)
    assert vco.skew(falls_p, rises_p, falls_n, rises_n, period) == pytest.approx(-5e-12)
    rises_n = falls_p + 1e-12
    assert vco.skew(rises_p, falls_p, rises_n, falls_n, period) == pytest.approx(2e-12)


def test_skew_without_partner_fails():
    period = 200e-12
    rises_p = np.arange(5) * period
    with pytest.raises(SimError):
        vco.skew(rises_p, rises_p + 100e-12, rises_p + 100e-12, rises_p + 90e-12, period)
    with pytest.raises(SimError):
        vco.skew(rises_p[:1], rises_p[:1], rises_p, rises_p, period)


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
