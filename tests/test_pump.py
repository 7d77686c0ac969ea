import numpy as np
import pytest

from rouqabench.pump import (cell_text, check_switched, compliance, current_spread, cycle_offset, device_offset, idle_error,
                             mismatched_copy, release_kick, settle_time, spread, worst_mismatch)
from rouqabench.sim import SimError


def test_mismatch_worst_point_both_orders():
    vctrl = np.array([0.15, 0.35, 0.55])
    up = np.array([30e-6, 30e-6, 24e-6])
    dn = np.array([26e-6, 30e-6, 30e-6])
    assert worst_mismatch(vctrl, up, dn) == pytest.approx((6e-6, 0.55))
    assert worst_mismatch(vctrl[::-1], up[::-1], dn[::-1]) == pytest.approx((6e-6, 0.55))
    assert worst_mismatch(vctrl, dn, up) == pytest.approx((6e-6, 0.55))


def test_mismatch_rejects_bad_sweeps():
    with pytest.raises(SimError):
        worst_mismatch([0.15, 0.35], [1e-6], [1e-6, 2e-6])
    with pytest.raises(SimError):
        worst_mismatch([0.15], [np.nan], [1e-6])
    with pytest.raises(SimError):
        worst_mismatch([], [], [])


def test_compliance_of_a_known_droop():
    vctrl = np.array([0.15, 0.25, 0.35, 0.45, 0.55])
    current = np.array([27e-6, 29e-6, 30e-6, 30.6e-6, 31.2e-6])
    low, high = compliance(vctrl, current, 0.35)
    assert (low, high) == pytest.approx((-10.0, 4.0))
    # the same sweep in the other order, and a centre between points
    assert compliance(vctrl[::-1], current[::-1], 0.35) == pytest.approx((-10.0, 4.0))
    assert compliance(vctrl, current, 0.30)[0] == pytest.approx(100 * (27 / 29.5 - 1))


def test_compliance_rejects_a_dead_or_short_sweep():
    vctrl = [0.15, 0.35, 0.55]
    with pytest.raises(SimError):
        compliance(vctrl, [0.0, 0.0, 0.0], 0.35)
    with pytest.raises(SimError):
        compliance(vctrl, [1e-6, 1e-6, 1e-6], 0.6)
    with pytest.raises(SimError):
        compliance(vctrl, [1e-6, np.inf, 1e-6], 0.35)


def test_idle_error_signed_worst_both_orders():
    vctrl = np.array([0.15, 0.35, 0.55])
    assert idle_error(vctrl, vctrl + [0.002, -0.005, 0.001]) == pytest.approx((-0.005, 0.35))
    assert idle_error(vctrl, vctrl + [0.006, -0.005, 0.001]) == pytest.approx((0.006, 0.15))
    assert idle_error(vctrl[::-1], (vctrl + [0.006, -0.005, 0.001])[::-1]) == pytest.approx((0.006, 0.15))
    with pytest.raises(SimError):
        idle_error(vctrl, [0.15, 0.35])


def test_cycle_offset_scales_by_icp_and_keeps_the_sign():
    # 24 uA for 2 ps is 48 aC
    assert cycle_offset([40e-18, 47.9e-18, 48e-18], 24e-6, 0.2e-12) == pytest.approx(2e-12)
    assert cycle_offset([-48e-18, -48e-18], 24e-6, 0.2e-12) == pytest.approx(-2e-12)
    assert cycle_offset([48e-18, 48e-18], 48e-6, 0.2e-12) == pytest.approx(1e-12)


def test_cycle_offset_refuses_a_drifting_or_garbled_run():
    with pytest.raises(SimError):
        cycle_offset([0.0, 24e-18], 24e-6, 0.2e-12)
    with pytest.raises(SimError):
        cycle_offset([48e-18], 24e-6, 0.2e-12)
    with pytest.raises(SimError):
        cycle_offset([48e-18, np.nan], 24e-6, 0.2e-12)
    with pytest.raises(SimError):
        cycle_offset([48e-18, 48e-18], 0.0, 0.2e-12)


def test_spread_worst_keeps_sign_in_both_orders():
    values = [1.0, -3.0, 2.0]
    assert spread(values) == pytest.approx((1.0, -3.0, np.sqrt(14 / 3)))
    assert spread(values[::-1])[1] == -3.0
    assert spread([3.0, -1.0])[1] == 3.0
    with pytest.raises(SimError):
        spread([])
    with pytest.raises(SimError):
        spread([1.0, np.nan])


CELL = """* a cell
.subckt amp in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2 $ pull-down
N2 out in vdd vdd pmos_lvt l=20n nfin=2
R1 out vss 1k
.ends amp
.subckt other a b
N9 a b b b nmos_lvt l=20n nfin=1
.ends other
"""


def test_mismatched_copy_offsets_every_transistor_of_the_cell_only():
    text, offsets = mismatched_copy(CELL, "amp", "amp_s3", 3, 0.015)
    assert text.splitlines()[0].startswith(".subckt amp_s3 in out vdd vss")
    assert text.splitlines()[-1] == ".ends amp_s3"
    assert set(offsets) == {"N1", "N2"}
    assert "N9" not in text and "R1 out vss 1k" in text
    assert f"delvtrand={offsets['N1']:.6g} $ pull-down" in text
    assert offsets["N1"] == device_offset(3, 0.015, "amp/N1")
    # fixed seeds: the same sample gives the same offsets, another sample others
    assert mismatched_copy(CELL, "amp", "x", 3, 0.015)[1] == offsets
    assert mismatched_copy(CELL, "amp", "x", 4, 0.015)[1] != offsets


def test_device_offsets_have_the_asked_sigma():
    values = np.array([device_offset(sample, 0.015, "amp/N1") for sample in range(2000)])
    assert np.std(values) == pytest.approx(0.015, rel=0.08)
    assert abs(np.mean(values)) < 0.002


def test_cell_text_finds_the_pump_and_refuses_a_missing_cell(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ".subckt chargepump " in cell_text("chargepump")
    with pytest.raises(SimError):
        cell_text("nokit")


def test_mismatched_copy_refuses_missing_or_offset_cells():
    with pytest.raises(SimError):
        mismatched_copy(CELL, "nocell", "x", 0, 0.015)
    with pytest.raises(SimError):
        mismatched_copy(CELL.replace("nfin=2 $", "nfin=2 delvtrand=0.01 $"), "amp", "x", 0, 0.015)
    with pytest.raises(SimError):
        mismatched_copy(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty", "x", 0, 0.015)


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.35 * (1 - np.exp(-time / 5e-9))
    # 0.35 exp(-t/tau) = 1 mV at t = tau ln(350)
    assert settle_time(time, value, 0.35, 1e-3) == pytest.approx(5e-9 * np.log(350), abs=0.05e-9)
    assert settle_time(time, value, 0.35, 1e-3, start=10e-9) == pytest.approx(5e-9 * np.log(350) - 10e-9, abs=0.05e-9)


def test_settle_from_above_and_below_agree():
    time = np.linspace(0, 100e-9, 10001)
    rising = 0.35 * (1 - np.exp(-time / 8e-9))
    falling = 0.35 + 0.35 * np.exp(-time / 8e-9)
    assert settle_time(time, rising, 0.35, 2e-3) == pytest.approx(settle_time(time, falling, 0.35, 2e-3), abs=0.02e-9)


def test_unsettled_or_garbled_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimError):
        settle_time(time, 0.35 * (1 - np.exp(-time / 20e-9)), 0.35, 1e-3)
    with pytest.raises(SimError):
        settle_time(time, np.full_like(time, np.nan), 0.35, 1e-3)
    with pytest.raises(SimError):
        settle_time(time[:5], np.zeros(4), 0.35, 1e-3)


def test_release_kick_is_the_first_cycle_beyond_the_settled_one():
    # two held cycles, then a first cycle 0.3 fC above the settled -0.12 fC
    charges = [1e-19, -2e-19, 0.18e-15, -0.115e-15, -0.12e-15, -0.12e-15]
    assert release_kick(charges, 2, 0.02e-15) == pytest.approx(0.30e-15)
    # the sign follows the charge: a first cycle below the settled one reads negative
    dropped = [0.0, 0.0, -0.42e-15, -0.125e-15, -0.12e-15, -0.12e-15]
    assert release_kick(dropped, 2, 0.02e-15) == pytest.approx(-0.30e-15)
    # with no held cycle the first cycle is the first after release
    assert release_kick([0.05e-15, 0.012e-15, 0.01e-15], 0, 0.02e-15) == pytest.approx(0.04e-15)
    assert release_kick([0.0, 0.05e-15, 0.012e-15, 0.01e-15], 1, 0.02e-15) == pytest.approx(0.04e-15)


def test_release_kick_refuses_a_moving_short_or_garbled_run():
    with pytest.raises(SimError):
        release_kick([0.0, 0.0, 0.3e-15, 0.2e-15, 0.1e-15], 2, 0.02e-15)
    with pytest.raises(SimError):
        release_kick([0.0, 0.0, 0.3e-15, 0.1e-15], 2, 0.02e-15)
    with pytest.raises(SimError):
        release_kick([0.0, 0.0, np.nan, 0.1e-15, 0.1e-15], 2, 0.02e-15)
    with pytest.raises(SimError):
        release_kick([0.3e-15, 0.1e-15, 0.1e-15], -1, 0.02e-15)
    with pytest.raises(SimError):
        release_kick([0.3e-15, 0.1e-15], 0, 0.02e-15)


def test_current_spread_of_known_samples_in_both_orders():
    values = [22e-6, 26e-6, 24e-6]
    low, high, sigma = current_spread(values, 24e-6)
    assert (low, high) == pytest.approx((22e-6, 26e-6))
    # sample standard deviation 2 uA is 8.33 % of 24 uA, and half that of 48 uA
    assert sigma == pytest.approx(100 * 2 / 24)
    assert current_spread(values[::-1], 24e-6) == pytest.approx((low, high, sigma))
    assert current_spread(values, 48e-6)[2] == pytest.approx(100 * 2 / 48)


def test_current_spread_refuses_missing_or_garbled_samples():
    with pytest.raises(SimError):
        current_spread([24e-6], 24e-6)
    with pytest.raises(SimError):
        current_spread([], 24e-6)
    with pytest.raises(SimError):
        current_spread([24e-6, np.nan], 24e-6)
    with pytest.raises(SimError):
        current_spread([22e-6, 26e-6], 0.0)


@pytest.mark.parametrize("cell", ["chargepump", "bias"])
def test_every_transistor_of_the_real_cells_gets_its_own_offset(cell, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text, offsets = mismatched_copy(cell_text(cell), cell, f"{cell}_s0", 0, 0.015)
    devices = [line for line in text.splitlines() if line.lower().startswith("n")]
    assert len(devices) == len(offsets) > 10
    assert all("delvtrand=" in line for line in devices)
    # parallel lines are separate devices with separate offsets
    assert len(set(offsets.values())) == len(offsets)


def test_switch_drive_of_a_released_pump_passes():
    check_switched(0.02, 0.69, 0.7, "release")


def test_pump_stuck_in_hold_fails_either_switch():
    with pytest.raises(SimError, match="did not leave hold"):
        check_switched(0.70, 0.69, 0.7, "release")
    with pytest.raises(SimError, match="did not leave hold"):
        check_switched(0.02, 0.01, 0.7, "release")


def test_switch_drive_missing_reading_fails():
    with pytest.raises(SimError, match="no reading"):
        check_switched(float("nan"), 0.69, 0.7, "release")
