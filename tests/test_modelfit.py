import numpy as np
import pytest

from rouqabench import modelfit
from rouqabench.sim import SimError

LEVELS = np.array([0.15, 0.25, 0.35, 0.45, 0.55])


def geometric_mids(top=9.6e9, ratio=1.08):
    return top / ratio ** np.arange(16)


# pump and VCO tables

def test_code_table_interpolates_between_measured_codes():
    rows = modelfit.code_table({0: [15e-6, 15e-6], 15: [60e-6, 61.5e-6]})
    assert rows.shape == (16, 2)
    assert rows[5, 0] == pytest.approx(30e-6)
    assert rows[10, 1] == pytest.approx(46e-6)


def test_code_table_keeps_a_measured_code_that_is_off_the_line():
    rows = modelfit.code_table({0: [15e-6], 3: [40e-6], 15: [60e-6]})
    assert rows[3, 0] == pytest.approx(40e-6)
    assert rows[2, 0] == pytest.approx(15e-6 + 2 / 3 * 25e-6)


def test_code_table_never_extrapolates():
    with pytest.raises(SimError):
        modelfit.code_table({0: [15e-6], 12: [51e-6]})
    with pytest.raises(SimError):
        modelfit.code_table({0: [15e-6], 15: [np.nan]})


def test_local_kvco_of_a_straight_row_is_its_slope():
    row = 5e9 + 3.1e9 * LEVELS
    assert modelfit.local_kvco(LEVELS, row) == pytest.approx(np.full(5, 3.1e9))


def test_local_kvco_follows_a_curved_row():
    row = 5e9 + 2e9 * LEVELS + 4e9 * LEVELS ** 2
    assert modelfit.local_kvco(LEVELS, row) == pytest.approx(2e9 + 8e9 * LEVELS)


def test_local_kvco_rejects_a_row_that_does_not_rise():
    with pytest.raises(SimError):
        modelfit.local_kvco(LEVELS, [6e9, 6.2e9, 6.1e9, 6.4e9, 6.6e9])


def test_vco_rows_shape_unmeasured_bands_from_the_nearest_tuned_one():
    tuned = {5: np.array([6.0, 6.3, 6.6, 6.9, 7.2]) * 1e9, 9: np.array([4.5, 4.7, 4.9, 5.1, 5.3]) * 1e9}
    mids = dict(enumerate(geometric_mids()))
    rows = modelfit.vco_rows(LEVELS, tuned, mids, 2)
    assert rows[5] == pytest.approx(tuned[5])
    assert rows[4] == pytest.approx(mids[4] * tuned[5] / 6.6e9)
    assert rows[8] == pytest.approx(mids[8] * tuned[9] / 4.9e9)
    assert rows[7] == pytest.approx(mids[7] * tuned[5] / 6.6e9)


def test_vco_rows_fail_without_every_band():
    mids = dict(enumerate(geometric_mids()))
    del mids[12]
    with pytest.raises(SimError):
        modelfit.vco_rows(LEVELS, {5: np.linspace(6e9, 7.2e9, 5)}, mids, 2)


def test_extend_to_rails_follows_the_end_slopes():
    rows = np.tile(5e9 + 3e9 * LEVELS, (16, 1))
    grid, extended = modelfit.extend_to_rails(LEVELS, rows, 0.7)
    assert grid[0] == 0 and grid[-1] == pytest.approx(0.7)
    assert extended[0, 0] == pytest.approx(5e9)
    assert extended[0, -1] == pytest.approx(5e9 + 3e9 * 0.7)


def test_extend_to_rails_fails_on_a_row_that_would_reach_zero():
    rows = np.tile(-1e9 + 30e9 * LEVELS, (16, 1))
    with pytest.raises(SimError):
        modelfit.extend_to_rails(LEVELS, rows, 0.7)


def test_vco_tc_sign_and_size():
    assert modelfit.vco_tc(6.77e9, 6.52e9, 6.6e9) == pytest.approx((6.52 - 6.77) / 6.6 / 150)
    assert modelfit.vco_tc(6.52e9, 6.77e9, 6.6e9) > 0


# band search and landing

def test_band_search_keeps_the_nearer_of_the_bracketing_bands():
    mids = geometric_mids()
    # just below band 5: band 5 is nearer
    assert modelfit.band_search(mids, mids[5] * 0.99) == (5, 5)
    # just above band 6: band 6 is nearer, although the search's result is band 5
    assert modelfit.band_search(mids, mids[6] * 1.01) == (6, 5)


def test_band_search_at_the_ends_of_the_bank():
    mids = geometric_mids()
    assert modelfit.band_search(mids, mids[0] * 1.2) == (0, 0)
    assert modelfit.band_search(mids, mids[15] * 0.8) == (15, 15)


def test_band_search_rejects_a_bank_that_does_not_fall_with_code():
    mids = geometric_mids()
    mids[[7, 8]] = mids[[8, 7]]
    with pytest.raises(SimError):
        modelfit.band_search(mids, 6e9)


def test_selection_span_is_bounded_by_the_neighbour_midpoints_and_the_drift():
    mids = geometric_mids()
    low, high = modelfit.selection_span(mids, 5, 0.0)
    assert low == pytest.approx((mids[5] + mids[6]) / 2)
    assert high == pytest.approx((mids[5] + mids[4]) / 2)
    wide = modelfit.selection_span(mids, 5, 0.04)
    assert wide[0] == pytest.approx(low * 0.96) and wide[1] == pytest.approx(high * 1.04)


def test_span_volts_and_over_span():
    row = 5e9 + 3e9 * LEVELS
    bottom, top = modelfit.span_volts(LEVELS, row, 5.9e9, 6.2e9, (0.15, 0.55))
    assert bottom == pytest.approx(0.3) and top == pytest.approx(0.4)
    values = np.array([1.0, 2.0, 5.0, 3.0, 2.5])
    assert modelfit.over_span(LEVELS, values, 0.3, 0.4) == pytest.approx((3.5, 5.0))
    assert modelfit.over_span(LEVELS, values[::-1], 0.3, 0.4) == pytest.approx((3.5, 5.0))


def test_span_volts_clips_to_the_control_range_and_fails_outside_it():
    row = 5e9 + 3e9 * LEVELS
    assert modelfit.span_volts(LEVELS, row, 5.0e9, 5.6e9, (0.2, 0.5)) == pytest.approx((0.2, 0.2))
    with pytest.raises(SimError):
        modelfit.span_volts(LEVELS, row, 8e9, 9e9, (0.15, 0.55))


def test_scaled_mids_interpolate_the_measured_ratios():
    mids = geometric_mids()
    scaled = modelfit.scaled_mids(mids, {5: mids[5] * 1.1, 12: mids[12] * 1.1 ** 2})
    assert scaled[0] == pytest.approx(mids[0] * 1.1)
    assert scaled[5] == pytest.approx(mids[5] * 1.1)
    assert scaled[8] == pytest.approx(mids[8] * 1.1 ** (1 + 3 / 7))
    assert scaled[15] == pytest.approx(mids[15] * 1.21)


def test_scaled_mids_fail_without_a_measured_band():
    with pytest.raises(SimError):
        modelfit.scaled_mids(geometric_mids(), {})


# ILFD and PFD

def test_lock_fractions_from_known_edges():
    codes = [4, 8, 12, 16]
    free = [2.0e9, 3.0e9, 3.6e9, 4.0e9]
    low, high = modelfit.lock_fractions(codes, free, 5, 15, 3.2e9)
    slowest = np.interp(4.5, codes, free)
    fastest = np.interp(15.5, codes, free)
    assert high == pytest.approx(3.2e9 / slowest - 1)
    assert low == pytest.approx(1 - 3.2e9 / fastest)


def test_lock_fractions_fail_on_swapped_or_unbracketing_edges():
    codes, free = [4, 8, 12, 16], [2.0e9, 3.0e9, 3.6e9, 4.0e9]
    with pytest.raises(SimError):
        modelfit.lock_fractions(codes, free, 15, 5, 3.2e9)
    with pytest.raises(SimError):
        modelfit.lock_fractions(codes, free, 13, 15, 3.2e9)


def test_slip_width_lies_between_the_last_clear_and_the_first_set_pulse():
    widths = [86e-12, 106e-12, 116e-12, 126e-12, 136e-12]
    assert modelfit.slip_width(widths, [0, 0, 0, 0.7, 0.7], 0.7) == pytest.approx(121e-12)


def test_slip_width_fails_on_a_flag_that_never_sets_or_clears_again():
    widths = [86e-12, 106e-12, 116e-12, 126e-12]
    for slips in ([0, 0, 0, 0], [0.7, 0.7, 0.7, 0.7], [0, 0.7, 0, 0.7]):
        with pytest.raises(SimError):
            modelfit.slip_width(widths, slips, 0.7)
    with pytest.raises(SimError):
        modelfit.slip_width(widths[:3], [0, 0.7, 0.7, 0.7], 0.7)


def _window(low, high):
    return lambda code: low <= code <= high


@pytest.mark.parametrize("guess", [14, 17, 19, 20, 25, 40])
def test_walk_edge_finds_the_high_edge_from_any_guess(guess):
    assert modelfit.walk_edge(_window(5, 19), 10, guess, +1, limit=12) == (19, False)


@pytest.mark.parametrize("guess", [1, 4, 5, 6, 9])
def test_walk_edge_finds_the_low_edge_from_any_guess(guess):
    assert modelfit.walk_edge(_window(5, 19), 10, guess, -1, limit=12) == (5, False)


@pytest.mark.parametrize("guess, direction, edge", [(19, +1, 19), (20, +1, 19), (5, -1, 5), (4, -1, 5)])
def test_walk_edge_takes_two_tests_from_a_guess_on_or_just_past_the_edge(guess, direction, edge):
    tested = []
    window = _window(5, 19)

    def locked(code):
        tested.append(code)
        return window(code)

    assert modelfit.walk_edge(locked, 10, guess, direction, limit=2) == (edge, False)
    assert sorted(tested) == sorted({edge, edge + direction})


def test_walk_edge_reports_a_window_that_reaches_the_end_of_the_range():
    assert modelfit.walk_edge(_window(5, 63), 10, 40, +1, limit=12) == (63, True)


def test_walk_edge_fails_on_an_unlocked_start_or_too_many_tests():
    with pytest.raises(SimError):
        modelfit.walk_edge(_window(20, 30), 10, 12, +1)
    with pytest.raises(SimError):
        modelfit.walk_edge(_window(5, 63), 10, 11, +1, limit=3)


# loop cases

def test_response_at_the_design_point_has_unit_gain():
    case = modelfit.response(8.9e3, 26e-12, 0.65e-12, 24e-6, 3.12e9, 16)
    assert case["gain"] == pytest.approx(1.0)
    assert 8e6 < case["bw_mhz"] * 1e6 < 11e6
    assert case["peaking_db"] < 1.0


def test_response_bandwidth_grows_with_loop_gain():
    low = modelfit.response(8.9e3, 26e-12, 0.65e-12, 12e-6, 3.12e9, 16)
    high = modelfit.response(8.9e3, 26e-12, 0.65e-12, 48e-6, 3.12e9, 16)
    assert high["bw_mhz"] > 1.5 * low["bw_mhz"]
    assert low["peaking_db"] > high["peaking_db"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_worst_in_either_order(order):
    cases = [{"bw_mhz": 9.0, "peaking_db": 0.7, "gain": 1.0},
             {"bw_mhz": 5.5, "peaking_db": 1.4, "gain": 0.62},
             {"bw_mhz": 14.0, "peaking_db": 0.5, "gain": 1.4}][::order]
    found = modelfit.extremes(cases)
    assert found == {"bw_min_mhz": 5.5, "bw_max_mhz": 14.0, "peaking_db": 1.4,
                     "loop_gain_min": 0.62, "loop_gain_max": 1.4}


def test_extremes_fail_on_no_case_or_a_missing_figure():
    with pytest.raises(SimError):
        modelfit.extremes([])
    with pytest.raises(SimError):
        modelfit.extremes([{"bw_mhz": np.nan, "peaking_db": 0.7, "gain": 1.0}])
    with pytest.raises(KeyError):
        modelfit.extremes([{"bw_mhz": 9.0, "gain": 1.0}])


@pytest.mark.parametrize("order", [1, -1])
def test_pump_ratios_take_both_sides_in_either_order(order):
    samples = {"up": [28e-6, 31e-6, 30e-6][::order], "dn": [29e-6, 27e-6, 33e-6][::order]}
    assert modelfit.pump_ratios(samples, {"up": 30e-6, "dn": 30e-6}) == pytest.approx((0.9, 1.1))


def test_pump_ratios_fail_on_a_zero_nominal_or_one_sample():
    with pytest.raises(SimError):
        modelfit.pump_ratios({"up": [1e-6, 2e-6], "dn": [1e-6, 2e-6]}, {"up": 0.0, "dn": 1e-6})
    with pytest.raises(SimError):
        modelfit.pump_ratios({"up": [1e-6], "dn": [1e-6]}, {"up": 1e-6, "dn": 1e-6})


# cell and table readers

FILTER = """* loopfilter
.subckt loopfilter vctrl vc1 vss
R1 vctrl vc1 {8.9k*rscale}
C1 vc1 vss {26p*cscale}
C2 vctrl vss {0.65p*cscale}
.ends loopfilter
"""


def test_filter_values():
    assert modelfit.filter_values(FILTER) == pytest.approx((8.9e3, 26e-12, 0.65e-12))


def test_filter_values_fail_on_an_unscaled_or_missing_element():
    with pytest.raises(SimError):
        modelfit.filter_values(FILTER.replace("{26p*cscale}", "26p"))
    with pytest.raises(SimError):
        modelfit.filter_values(FILTER.replace("loopfilter", "other"))


def table_text(codes):
    lines = ["package rouqa_tables;", "  function automatic logic [3:0] icp_code(input logic [3:0] band);",
             "    case (band)"]
    lines += [f"      4'd{band}: return 4'd{code};" for band, code in enumerate(codes)]
    lines += ["      default: return 4'd0;", "    endcase", "  endfunction", "endpackage"]
    return "\n".join(lines)


def test_icp_table_reads_every_band():
    codes = [6, 4, 4, 4, 5, 3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 2]
    assert modelfit.icp_table(table_text(codes)) == codes
    assert modelfit.icp_table(table_text(codes).replace("4'd6;", "4'h6;")) == codes


def test_icp_table_fails_on_a_missing_band_or_a_garbled_entry():
    codes = [6, 4, 4, 4, 5, 3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 2]
    with pytest.raises(SimError):
        modelfit.icp_table(table_text(codes).replace("      4'd9: return 4'd3;\n", ""))
    with pytest.raises(SimError):
        modelfit.icp_table(table_text(codes).replace("return 4'd3;", "return 4'dz;", 1))
    with pytest.raises(SimError):
        modelfit.icp_table(table_text(codes[:15] + [16]))
    with pytest.raises(SimError):
        modelfit.icp_table("package rouqa_tables; endpackage")


def params(**changes):
    values = {
        "corner": "tt", "vdd": 0.7, "temp": 25, "r": 8.9e3, "c1": 26e-12, "c2": 0.65e-12, "vmid": 0.35,
        "vctrl_start": 0.0, "vc1_start": 0.0, "pump_v": LEVELS, "pump_up": np.full((16, 5), 30e-6),
        "pump_dn": np.full((16, 5), 30e-6), "vco_v": LEVELS, "vco_f": np.tile(5e9 + 3e9 * LEVELS, (16, 1)),
        "vco_tc": -2.5e-4, "ilfd_code": [4, 8, 63], "ilfd_free": [2e9, 3e9, 4.8e9], "ilfd_lock": (0.2, 0.5),
        "pfd_reset": 40e-12, "pfd_slip": 121e-12}
    values.update(changes)
    return values


def test_params_text_holds_every_key_and_row():
    text = modelfit.params_text(params())
    keys = [line.split()[0] for line in text.splitlines()]
    for key in ("corner", "vdd", "temp", "r", "c1", "c2", "vmid", "vctrl_start", "vc1_start", "pump_v", "vco_v",
                "vco_tc", "ilfd_code", "ilfd_free", "ilfd_lock", "pfd_reset", "pfd_slip"):
        assert keys.count(key) == 1
    for key in ("pump_up", "pump_dn", "vco_f"):
        assert keys.count(key) == 16
    assert "vco_f 15 5.45e+09 5.75e+09 6.05e+09 6.35e+09 6.65e+09" in text
    assert "r 8900\n" in text


def test_params_text_fails_on_bad_values():
    with pytest.raises(SimError):
        modelfit.params_text(params(vco_v=np.linspace(0, 0.7, 25), vco_f=np.full((16, 25), 5e9)))
    with pytest.raises(SimError):
        modelfit.params_text(params(pump_up=np.full((15, 5), 30e-6)))
    with pytest.raises(SimError):
        modelfit.params_text(params(r=np.nan))
    with pytest.raises(SimError):
        modelfit.params_text(params(pfd_slip=0.0))
    with pytest.raises(SimError):
        modelfit.params_text(params(ilfd_free=[3e9, 2e9, 4.8e9]))


def test_interpolated_mids_are_log_linear_between_measured_bands():
    mids = geometric_mids()
    found = modelfit.interpolated_mids({0: mids[0], 5: mids[5], 15: mids[15]})
    assert found == pytest.approx(mids)
    bent = modelfit.interpolated_mids({0: 9e9, 10: 4e9, 15: 2e9})
    assert bent[5] == pytest.approx(6e9)


def test_interpolated_mids_need_both_ends_and_a_falling_bank():
    with pytest.raises(SimError):
        modelfit.interpolated_mids({0: 9e9, 10: 4e9})
    with pytest.raises(SimError):
        modelfit.interpolated_mids({0: 9e9, 10: 4e9, 15: 5e9})


def test_bands_to_measure_are_the_kept_bands_and_their_neighbours():
    mids = geometric_mids()
    measured = {0: 1, 5: 1, 10: 1, 15: 1}
    assert modelfit.bands_to_measure(mids, measured, [mids[7] * 0.995]) == [6, 7, 8]
    assert modelfit.bands_to_measure(mids, measured, [mids[0] * 1.5]) == [1]


def test_offset_bank_scales_every_band_and_nothing_else():
    text = modelfit.params_text(params())
    moved = modelfit.offset_bank(text, 1.02)
    for before, after in zip(text.splitlines(), moved.splitlines()):
        if before.startswith("vco_f "):
            old, new = [float(word) for word in before.split()[2:]], [float(word) for word in after.split()[2:]]
            assert new == pytest.approx([value * 1.02 for value in old], rel=1e-5)
        else:
            assert before == after


def test_offset_bank_fails_on_a_missing_band():
    text = modelfit.params_text(params())
    with pytest.raises(SimError):
        modelfit.offset_bank(text.replace("vco_f 7 ", "# vco_f 7 "), 1.02)


PFD_WIRING = {"ref": "ref", "fb": "fb", "clr": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
              "slip": "slip", "vdd": "vddp", "vss": "0"}


def test_instance_line_follows_the_cell_port_order():
    old = ".subckt pfd ref fb up upb dn dnb slip vdd vss\n.ends pfd\n"
    new = ".subckt pfd ref fb clr up upb dn dnb slip vdd vss\n.ends pfd\n"
    assert modelfit.instance_line(old, "Xpfd", "pfd", PFD_WIRING) == "Xpfd ref fb up upb dn dnb slip vddp 0 pfd\n"
    assert modelfit.instance_line(new, "Xpfd", "pfd", PFD_WIRING) == "Xpfd ref fb 0 up upb dn dnb slip vddp 0 pfd\n"


def test_instance_line_fails_on_an_unknown_port_or_cell():
    with pytest.raises(SimError):
        modelfit.instance_line(".subckt pfd ref fb rst up upb dn dnb slip vdd vss\n", "Xpfd", "pfd", PFD_WIRING)
    with pytest.raises(SimError):
        modelfit.instance_line(".subckt other a b\n", "Xpfd", "pfd", PFD_WIRING)


# Kvco spread record

SPREAD = "# corner lowest highest\ntt 0.84 1.15\nss 0.85 1.17  # hot\n"


def test_kvco_spread_reads_its_corner():
    assert modelfit.kvco_spread(SPREAD, "ss") == pytest.approx((0.85, 1.17))
    assert modelfit.kvco_spread(SPREAD, "tt") == pytest.approx((0.84, 1.15))


@pytest.mark.parametrize("text", ["tt 1.15 0.84\n", "tt 0.84\n", "tt low 1.15\n", "tt 0.84 1.15\ntt 0.8 1.2\n",
                                  "tt 0 1.15\n", "tt nan 1.15\n"])
def test_kvco_spread_fails_on_a_garbled_or_swapped_line(text):
    with pytest.raises(SimError):
        modelfit.kvco_spread(text, "tt")


def test_kvco_spread_fails_on_a_missing_corner():
    with pytest.raises(SimError):
        modelfit.kvco_spread(SPREAD, "ff")
    with pytest.raises(SimError):
        modelfit.kvco_spread("", "tt")
