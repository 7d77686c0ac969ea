import numpy as np
import pytest

from rouqabench import rates
from rouqabench.sim import ROOT, SimError

CASES = ROOT / "tests" / "cases" / "rates"


def chain_figures(rate=2, output=3.2e9, vco_scale=1.0, i_scale=1.0, q_lag=0.25, swallow=False, fb_phase=0.4,
                  restart=1.25e-9, drift=0.0):
    """Measured edges of one chain run as the deck prints them.

    The VCO runs at twice output times vco_scale, clk_i at half the VCO times i_scale, and clk_q lags
    clk_i by q_lag of its period (plus drift of a period over each period). fb rises every M clk_i
    periods, fb_phase of a VCO period after a VCO crossing; swallow drops one VCO cycle from the
    first fb period.
    """
    ratio = 6 + rate
    vco_period = 1 / (2 * output * vco_scale)
    i_period = 2 * vco_period / i_scale
    vco = restart + 3e-12 + vco_period * np.arange(40)
    i_rise = restart + 11e-12 + i_period * np.arange(14)
    q_rise = i_rise + q_lag * i_period + drift * i_period * np.arange(14)
    first = vco[4] + fb_phase * vco_period
    second = first + (2 * ratio - (1 if swallow else 0)) * vco_period
    fb = [first, second, second + 2 * ratio * vco_period]
    figures = {}
    for stem, edges in (("fb", fb), ("vco", vco), ("i_rise", i_rise), ("q_rise", q_rise)):
        for index, edge in enumerate(edges, start=1):
            figures[f"{stem}{index}"] = float(edge)
    return figures


# the chain's checks

@pytest.mark.parametrize("rate, output", [(0, 2.4e9), (1, 2.8e9), (2, 3.2e9)])
def test_locked_chain_reaches_its_rate(rate, output):
    figures, failures = rates.chain_check(chain_figures(rate, output), rate, output)
    assert failures == []
    assert figures["count"] == 2 * (6 + rate)
    assert figures["count_i"] == 6 + rate
    assert figures["f_out_ghz"] == pytest.approx(output / 1e9, rel=1e-9)
    assert figures["f_vco_ghz"] == pytest.approx(2 * output / 1e9, rel=1e-9)
    assert figures["quad_deg"] == pytest.approx(90.0, abs=1e-6)
    assert figures["fb_period_ns"] == pytest.approx(2.5, rel=1e-9)
    assert figures["vco_drift_pct"] == pytest.approx(0.0, abs=1e-9)


def test_vco_drift_over_the_window_reads_back():
    figures = chain_figures()
    # the VCO period grows by 0.01 % a cycle from the first crossing on
    period = 1 / 6.4e9
    first = figures["vco1"]
    for index in range(1, 41):
        figures[f"vco{index}"] = first + period * sum(1.0001 ** k for k in range(index - 1))
    result, _ = rates.chain_check(figures, 2, 3.2e9)
    assert result["vco_drift_pct"] == pytest.approx(-0.01 * 12, rel=0.05)


def test_known_spacing_reads_back():
    figures, failures = rates.chain_check(chain_figures(q_lag=0.25 + 3 / 360), 2, 3.2e9)
    assert figures["quad_deg"] == pytest.approx(93.0, abs=1e-6)
    assert failures == []
    figures, failures = rates.chain_check(chain_figures(q_lag=0.25 - 5 / 360), 2, 3.2e9)
    assert figures["quad_deg"] == pytest.approx(85.0, abs=1e-6)
    assert any("clk_q follows clk_i" in failure for failure in failures)


def test_swapped_i_and_q_fail():
    figures, failures = rates.chain_check(chain_figures(q_lag=0.75), 2, 3.2e9)
    assert figures["quad_deg"] == pytest.approx(270.0, abs=1e-6)
    assert any("clk_q follows clk_i" in failure for failure in failures)


def test_swallowed_fb_pulse_fails():
    figures, failures = rates.chain_check(chain_figures(swallow=True), 2, 3.2e9)
    assert figures["count"] == 15
    assert any("15 VCO cycles" in failure for failure in failures)


def test_free_running_ilfd_fails():
    # the ILFD runs 3 % fast against half the VCO, so fb follows it and not the VCO
    figures = chain_figures(i_scale=1.03)
    ratio = 8
    i_period = 2 / (6.4e9 * 1.03)
    first = figures["i_rise3"] + 5e-12
    for index in range(3):
        figures[f"fb{index + 1}"] = first + index * ratio * i_period
    result, failures = rates.chain_check(figures, 2, 3.2e9)
    assert result["count_i"] == ratio
    assert any("not locked" in failure for failure in failures)
    assert any("clk_i runs at" in failure for failure in failures)


def test_slow_beat_of_the_ilfd_fails_on_its_phase_drift():
    # 0.5 % off half the VCO: every period within 1 %, but the phase drifts by 4 % of a period
    figures = chain_figures(i_scale=1.005)
    figures.update({f"fb{index + 1}": figures["vco5"] + 60e-12 + index * 2.5e-9 for index in range(3)})
    _, failures = rates.chain_check(figures, 2, 3.2e9)
    assert any("not locked" in failure for failure in failures)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_vco_off_by_a_factor_of_two_fails(scale):
    figures = chain_figures(vco_scale=scale, i_scale=1.0)
    _, failures = rates.chain_check(figures, 2, 3.2e9)
    assert any("the VCO runs at" in failure for failure in failures)


def test_vco_outside_the_landing_tolerance_fails():
    _, failures = rates.chain_check(chain_figures(vco_scale=1.015), 2, 3.2e9)
    assert any("the VCO runs at" in failure for failure in failures)
    _, failures = rates.chain_check(chain_figures(vco_scale=1.005), 2, 3.2e9)
    assert failures == []


def test_spacing_that_still_moves_fails():
    figures, failures = rates.chain_check(chain_figures(drift=0.004), 2, 3.2e9)
    assert figures["settle_deg"] > rates.SETTLE_TOLERANCE_DEG
    assert any("moves by" in failure for failure in failures)


def test_wrong_divider_ratio_fails():
    # the divider set for 3.2 GHz (M = 8) while the rate asks 2.8 GHz (M = 7)
    figures = chain_figures(rate=2, output=2.8e9)
    _, failures = rates.chain_check(figures, 1, 2.8e9)
    assert any("16 VCO cycles" in failure for failure in failures)


@pytest.mark.parametrize("phase", [0.0, 0.001, 0.999, 0.5])
def test_count_does_not_flip_on_an_fb_edge_at_a_vco_crossing(phase):
    figures, failures = rates.chain_check(chain_figures(fb_phase=phase), 2, 3.2e9)
    assert figures["count"] == 16
    assert failures == []


def test_counted_cycles_known_answer_and_drift():
    crossings = 1e-9 * np.arange(50)
    assert rates.counted_cycles([2.3e-9, 18.3e-9, 34.3e-9], crossings) == [16, 16]
    # an edge stream that slips by half a cycle moves a border across a crossing
    assert rates.counted_cycles([2.3e-9, 18.8e-9, 35.3e-9], crossings) != [16, 16]


def test_counted_cycles_needs_crossings_around_the_edges():
    crossings = 1e-9 * np.arange(10)
    with pytest.raises(SimError):
        rates.counted_cycles([2.3e-9, 18.3e-9], crossings)
    with pytest.raises(SimError):
        rates.counted_cycles([2.3e-9], crossings)


# missing or garbled deck output

def test_missing_second_fb_edge_fails():
    figures = chain_figures()
    for index in (2, 3):
        del figures[f"fb{index}"]
    with pytest.raises(SimError, match="fb"):
        rates.chain_check(figures, 2, 3.2e9)


def test_missing_vco_edges_fail():
    figures = {key: value for key, value in chain_figures().items() if not key.startswith("vco")}
    with pytest.raises(SimError, match="vco"):
        rates.chain_check(figures, 2, 3.2e9)


def test_vco_edges_that_stop_before_the_window_ends_fail():
    figures = chain_figures()
    for index in range(19, 41):
        figures.pop(f"vco{index}", None)
    with pytest.raises(SimError, match="cover"):
        rates.chain_check(figures, 2, 3.2e9)


def test_garbled_edges_fail():
    figures = chain_figures()
    figures["i_rise4"] = figures["i_rise2"]
    with pytest.raises(SimError, match="not finite and rising"):
        rates.chain_check(figures, 2, 3.2e9)
    figures = chain_figures()
    figures["vco7"] = float("nan")
    with pytest.raises(SimError, match="not finite and rising"):
        rates.chain_check(figures, 2, 3.2e9)


def test_no_such_rate_fails():
    with pytest.raises(SimError):
        rates.chain_check(chain_figures(), 3, 3.6e9)


# band search as the controller runs it

def band_table(top, ratio=1.085):
    return {band: top / ratio ** band for band in range(16)}


def test_band_count_is_the_window_count():
    assert rates.band_count(6.4e9, 6.4e9) == 64
    assert rates.band_count(6.39e9, 6.4e9) == 63
    assert rates.band_count(12.8e9, 6.4e9) == 128
    with pytest.raises(SimError):
        rates.band_count(float("nan"), 6.4e9)


def test_bracket_finds_the_pair_and_asks_for_missing_bands():
    table = band_table(10e9)
    known = {band: table[band] for band in (5, 6)}
    # 6.4 GHz lies between bands 5 (6.65 GHz) and 6 (6.13 GHz)
    assert rates.bracket(known, 6.4e9) == ((5, 6), [])
    assert rates.bracket({5: table[5]}, 6.4e9) == (None, [6])
    assert rates.bracket({6: table[6]}, 6.4e9) == (None, [5])
    assert rates.bracket({8: table[8], 9: table[9]}, 6.4e9) == (None, [7])


def test_bracket_at_the_ends_of_the_bank():
    slow = band_table(3e9)
    assert rates.bracket({14: slow[14], 15: slow[15]}, 0.8e9) == ((15, None), [])
    assert rates.bracket({0: slow[0]}, 6.4e9) == (None, [1])
    assert rates.bracket({0: slow[0], 1: slow[1]}, 6.4e9) == ((0, 1), [])


def test_bracket_rejects_bands_out_of_order():
    with pytest.raises(SimError, match="fall with the code"):
        rates.bracket({5: 6.0e9, 6: 6.8e9}, 6.4e9)


def test_band_choice_keeps_the_nearer_count_in_either_order():
    # counts 67 and 62 against 64: the slower band is nearer
    known = {5: 6.72e9, 6: 6.233e9}
    assert rates.band_choice((5, 6), known, 6.4e9) == (6, 5)
    # counts 65 and 60: the faster band is nearer
    known = {5: 6.51e9, 6: 6.0e9}
    assert rates.band_choice((5, 6), known, 6.4e9) == (5, 6)


def test_band_choice_tie_keeps_the_band_counted_last():
    # counts 66 and 62 tie at two; the binary search counted the odd band last
    known = {4: 6.62e9, 5: 6.22e9}
    assert rates.band_choice((4, 5), known, 6.4e9) == (5, 4)
    known = {5: 6.62e9, 6: 6.22e9}
    assert rates.band_choice((5, 6), known, 6.4e9) == (5, 6)


def test_band_choice_of_a_lone_last_band():
    assert rates.band_choice((15, None), {15: 5.25e9}, 4.8e9) == (15, None)


def test_band_guess_and_expected_frequency():
    table = band_table(10e9)
    assert rates.band_guess({8: table[8]}, 6.4e9) == 5
    assert rates.band_guess({8: table[8]}, 20e9) == 0
    assert rates.band_guess({8: table[8]}, 1e9) == 15
    assert rates.expected_frequency({8: table[8]}, 5) == pytest.approx(table[5])
    with pytest.raises(SimError):
        rates.band_guess({}, 6.4e9)


def test_landing_known_answer_and_range():
    points = [(0.35, 6.72e9), (0.25, 6.42e9)]
    assert rates.landing(points, 6.4e9, 0.15, 0.55) == pytest.approx(0.25 - 0.02 / 3 / 1.0, rel=1e-6)
    assert rates.landing(points, 8e9, 0.15, 0.55) is None
    assert rates.landing(points, 5e9, 0.15, 0.55) is None
    with pytest.raises(SimError, match="does not rise"):
        rates.landing([(0.35, 6.4e9), (0.25, 6.5e9)], 6.45e9, 0.15, 0.55)
    with pytest.raises(SimError):
        rates.landing([(0.35, 6.4e9), (0.35, 6.5e9)], 6.45e9, 0.15, 0.55)


# the controller's preset table

def test_preset_table_reads_the_generated_table():
    table = rates.preset_table(ROOT / "rtl" / "rouqa_tables.sv")
    assert len(table) == 48
    assert all(0 <= code < 64 for code in table.values())


def test_preset_table_known_entries():
    table = rates.preset_table(CASES / "preset_table.sv")
    assert table[(0, 0)] == 10
    assert table[(2, 5)] == 16
    assert table[(1, 15)] == 8


# each case edits one line of the known table: an entry left out, a code garbled, an entry given twice
BROKEN_TABLES = {
    "missing": ("      {2'd1, 4'd7}: return 6'd10;\n", ""),
    "garbled": ("{2'd2, 4'd9}: return 6'd13;", "{2'd2, 4'd9}: return 6'dx3;"),
    "repeated": ("      {2'd0, 4'd3}: return 6'd10;\n",
                 "      {2'd0, 4'd3}: return 6'd10;\n      {2'd0, 4'd3}: return 6'd11;\n"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_TABLES))
def test_preset_table_missing_garbled_or_repeated_entry_fails(case, tmp_path):
    text = (CASES / "preset_table.sv").read_text()
    old, new = BROKEN_TABLES[case]
    assert text.count(old) == 1
    path = tmp_path / "table.sv"
    path.write_text(text.replace(old, new))
    with pytest.raises(SimError):
        rates.preset_table(path)


def test_preset_table_missing_file_fails():
    with pytest.raises(SimError):
        rates.preset_table(CASES / "no_such_file.sv")
