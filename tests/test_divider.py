import re

import numpy as np
import pytest

from rouqabench import divider, sim
from rouqabench.sim import SimError

RATE = 6.4e9


def fake_lock(monkeypatch, low_pct, high_pct):
    """Lock exactly while the injection lies within low_pct..high_pct of the rate."""
    def locked(where, folder, code, injection_hz):
        offset = (injection_hz / RATE - 1) * 100
        return low_pct <= offset <= high_pct
    monkeypatch.setattr(divider, "is_locked", locked)


def test_range_known(monkeypatch):
    fake_lock(monkeypatch, -18.3, 11.2)
    (low, low_capped), (high, high_capped) = divider.lock_range(None, "unused", 20, RATE)
    assert -18.3 <= low <= -18.3 + 1.0
    assert 11.2 - 1.0 <= high <= 11.2
    assert not low_capped and not high_capped


def test_range_sides_not_swapped(monkeypatch):
    fake_lock(monkeypatch, -5.5, 30.0)
    (low, _), (high, _) = divider.lock_range(None, "unused", 20, RATE)
    assert low == pytest.approx(-5.0, abs=1.0)
    assert high == pytest.approx(30.0, abs=1.0)
    fake_lock(monkeypatch, -30.0, 5.5)
    (low, _), (high, _) = divider.lock_range(None, "unused", 20, RATE)
    assert low == pytest.approx(-30.0, abs=1.0)
    assert high == pytest.approx(5.0, abs=1.0)


def test_range_capped(monkeypatch):
    fake_lock(monkeypatch, -90, 90)
    (low, low_capped), (high, high_capped) = divider.lock_range(None, "unused", 20, RATE)
    assert (low, high) == (-64.0, 64.0)
    assert low_capped and high_capped


def test_range_never_locked_is_zero(monkeypatch):
    fake_lock(monkeypatch, 1, -1)
    (low, _), (high, _) = divider.lock_range(None, "unused", 20, RATE)
    assert low == 0 and high == 0


def fake_edges(monkeypatch, first, last):
    monkeypatch.setattr(divider, "is_locked", lambda where, folder, code, hz: first <= code <= last)


@pytest.mark.parametrize("first,last", [(7, 18), (23, 34), (1, 62)])
def test_edges_known(monkeypatch, first, last):
    fake_edges(monkeypatch, first, last)
    (low, low_found), (high, high_found) = divider.lock_edges(None, "unused", RATE, (first + last) // 2)
    assert (low, high) == (first, last)
    assert low_found and high_found


def test_edge_at_the_end_of_the_codes(monkeypatch):
    fake_edges(monkeypatch, 0, 40)
    (low, low_found), (high, high_found) = divider.lock_edges(None, "unused", RATE, 20)
    assert (low, low_found) == (0, False)
    assert (high, high_found) == (40, True)


def test_unlocked_start_fails(monkeypatch):
    fake_edges(monkeypatch, 30, 40)
    with pytest.raises(SimError):
        divider.lock_edges(None, "unused", RATE, 10)


def test_start_code_from_curve():
    codes = (0, 16, 32, 48, 63)
    free = [0.5e9, 2.5e9, 3.5e9, 4.3e9, 4.8e9]
    assert divider.start_code(codes, free, 3.0e9) == 24
    with pytest.raises(SimError):
        divider.start_code(codes, free[::-1], 3.0e9)


# measurements on divider waveforms

class FakeRun:
    def __init__(self, data, folder="fake"):
        self.data = data
        self.folder = folder

    def wave(self, stem):
        return self.data


def outputs(amplitude=0.25, output_hz=RATE / 2, q_lag_deg=90.0, stop=14e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase_i = 2 * np.pi * output_hz * time
    phase_q = phase_i - np.radians(q_lag_deg)
    common = 0.3
    return {"time": time,
            "v(ip)": common + amplitude * np.sin(phase_i), "v(in)": common - amplitude * np.sin(phase_i),
            "v(qp)": common + amplitude * np.sin(phase_q), "v(qn)": common - amplitude * np.sin(phase_q)}


def test_locked_run_known():
    assert divider.locked_run(FakeRun(outputs()), RATE)


def test_locked_run_rejects_a_still_ring():
    # crossings on a few millivolts, at exactly the right rate, are not a divider at work
    assert not divider.locked_run(FakeRun(outputs(amplitude=0.003)), RATE)


def test_locked_run_rejects_a_beat():
    assert not divider.locked_run(FakeRun(outputs(output_hz=RATE / 2 * 1.03)), RATE)


def test_locked_run_rejects_too_few_edges():
    assert not divider.locked_run(FakeRun(outputs(stop=8e-9)), RATE)


def test_swing_known():
    assert divider.differential_swing(FakeRun(outputs(amplitude=0.2))) == pytest.approx(0.8, rel=1e-3)


def test_spacings_known():
    assert divider.spacings(FakeRun(outputs(q_lag_deg=80.0)), RATE) == pytest.approx([80, 100, 80, 100], abs=0.05)


def test_spacings_q_leading_is_not_quadrature():
    # Q ahead of I by 90 degrees puts QB where Q should be
    found = divider.spacings(FakeRun(outputs(q_lag_deg=-90.0)), RATE)
    assert found == pytest.approx([270, 270, 270, 270], abs=0.05)


def test_spacings_of_an_unlocked_run_fail():
    with pytest.raises(SimError):
        divider.spacings(FakeRun(outputs(amplitude=0.003)), RATE)


def test_root_sum_known():
    shifts = {"Na": [3.0, 0.0, -1.0, 0.0], "Nb": [4.0, 0.0, 1.0, 0.0], "Nc": [0.0, 0.5, 0.0, 0.0]}
    sigma, spacing, largest, shift = divider.root_sum(shifts)
    assert sigma == pytest.approx(5.0)
    assert spacing == 0
    assert (largest, shift) == ("Nb", 4.0)


def test_root_sum_largest_in_either_order():
    first = {"Na": [0.0, -2.0, 0.0, 0.0], "Nb": [1.0, 0.0, 0.0, 0.0]}
    second = dict(reversed(list(first.items())))
    for shifts in (first, second):
        sigma, spacing, largest, shift = divider.root_sum(shifts)
        assert (spacing, largest, shift) == (1, "Na", -2.0)
        assert sigma == pytest.approx(2.0)


@pytest.mark.parametrize("shifts", [{}, {"Na": [1.0, 2.0, 3.0]}, {"Na": [1.0, np.nan, 0.0, 0.0]}])
def test_root_sum_garbled_fails(shifts):
    with pytest.raises(SimError):
        divider.root_sum(shifts)


CELL = """* test cell
.subckt ilfd a b vdd vss
Nx1 a b vdd vdd pmos_lvt l=20n nfin=2 $ first
Nx2 b a vss vss nmos_lvt l=20n nfin=2
C1 a vss 1f
.ends ilfd
.subckt other a vss
Ny1 a a vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def test_cell_devices_known():
    assert divider.cell_devices(CELL) == ["Nx1", "Nx2"]
    assert divider.cell_devices(CELL, "other") == ["Ny1"]


def test_cell_devices_missing_fails():
    with pytest.raises(SimError):
        divider.cell_devices(CELL, "outbuf")
    with pytest.raises(SimError):
        divider.cell_devices(".subckt ilfd a vss\nC1 a vss 1f\n.ends ilfd\n")


def test_offset_all_every_device_and_seeded():
    text = divider.offset_all(CELL, "ilfd", 0.015, 3)
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    assert len(values) == 2 and "Ny1 a a vss vss nmos_lvt l=20n nfin=1\n" in text
    assert "$ first" in text
    assert text == divider.offset_all(CELL, "ilfd", 0.015, 3)
    assert text != divider.offset_all(CELL, "ilfd", 0.015, 4)
    assert all(abs(v) < 0.1 for v in values) and values[0] != values[1]


def test_drive_levels_and_phases():
    where = sim.Corner("ss", "ss", 0.665, 110.0, {})
    text, gates = divider.drive(where, RATE, skew=2e-12)
    assert gates == "vp vn"
    period = 1 / RATE
    sp = re.search(r"^vsp sp 0 pulse\((\S+) \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", text, re.M)
    sn = re.search(r"^vsn sn 0 pulse\((\S+) \{vdd\} (\S+) ", text, re.M)
    assert float(sp.group(1)) == pytest.approx(divider.TAP_LOW_V["ss"])
    assert float(sp.group(2)) == 0.0
    assert float(sn.group(2)) == pytest.approx(period / 2 + 2e-12)
    rise, fall, width = (float(sp.group(k)) for k in (3, 4, 5))
    # high for half a period at mid-swing
    assert rise / 2 + width + fall / 2 == pytest.approx(period / 2)
    assert float(sp.group(6)) == pytest.approx(period)


def test_drive_unknown_corner_fails():
    with pytest.raises(SimError):
        divider.drive(sim.Corner("tt", "nokit", 0.7, 25.0, {}), RATE)


def test_start_code_skips_a_still_ring():
    codes = (0, 16, 32, 48, 63)
    assert divider.start_code(codes, [0.0, 2.0e9, 3.0e9, 3.5e9, 3.8e9], 2.5e9) == 24
    with pytest.raises(SimError):
        divider.start_code(codes, [0.0, 2.0e9, 0.0, 3.5e9, 3.8e9], 2.5e9)
    with pytest.raises(SimError):
        divider.start_code(codes, [0.0, 0.0, 0.0, 0.0, 3.8e9], 2.5e9)


# edge search from a guess

def counting_edges(monkeypatch, first, last):
    calls = []

    def locked(where, folder, code, hz):
        calls.append(code)
        return first <= code <= last
    monkeypatch.setattr(divider, "is_locked", locked)
    return calls


@pytest.mark.parametrize("guess", [3, 9, 12, 13, 20, 40])
def test_find_edge_high_from_any_guess(monkeypatch, guess):
    counting_edges(monkeypatch, 5, 12)
    assert divider.find_edge(None, "unused", RATE, 8, guess, +1) == (12, True)


@pytest.mark.parametrize("guess", [0, 2, 5, 6, 7, 30])
def test_find_edge_low_from_any_guess(monkeypatch, guess):
    counting_edges(monkeypatch, 5, 12)
    assert divider.find_edge(None, "unused", RATE, 8, guess, -1) == (5, True)


def test_find_edge_good_guess_is_cheap(monkeypatch):
    calls = counting_edges(monkeypatch, 5, 12)
    divider.find_edge(None, "unused", RATE, 8, 12, +1)
    assert sorted(calls) == [12, 13]


def test_find_edge_at_the_end_of_the_codes(monkeypatch):
    counting_edges(monkeypatch, 0, 40)
    assert divider.find_edge(None, "unused", RATE, 20, 5, -1) == (0, False)
    counting_edges(monkeypatch, 10, 63)
    assert divider.find_edge(None, "unused", RATE, 20, 50, +1) == (63, False)


def test_find_edge_run_count_is_bounded(monkeypatch):
    calls = counting_edges(monkeypatch, 5, 60)
    edge, found = divider.find_edge(None, "unused", RATE, 6, 7, +1, limit=3)
    assert len(calls) == 3 and not found and edge < 60


def test_code_at_and_free_at():
    codes = (2, 4, 8, 16)
    free = [1.0e9, 2.0e9, 3.0e9, 4.0e9]
    assert divider.code_at(codes, free, 2.5e9) == pytest.approx(6.0)
    assert divider.free_at(codes, free, 12) == pytest.approx(3.5e9)
    with pytest.raises(SimError):
        divider.code_at(codes, free[::-1], 2.5e9)


# symmetry of the cell

RING = """.subckt ilfd vp vn ip in qp qn vdd vss
Na ip qp top vdd pmos_lvt l=20n nfin=4
Nb in qn top vdd pmos_lvt l=20n nfin=4
Nc qn ip top vdd pmos_lvt l=20n nfin=4
Nd qp in top vdd pmos_lvt l=20n nfin=4
Nj1 ip vp in vss nmos_lvt l=20n nfin=2
Nj2 qp vn qn vss nmos_lvt l=20n nfin=2
Nt top vss vdd vdd pmos_lvt l=20n nfin=8
.ends ilfd
"""


def test_orbits_known():
    groups = divider.orbits(RING)
    assert ["Na", "Nd", "Nb", "Nc"] in groups
    assert ["Nj1", "Nj2"] in groups
    assert ["Nt"] in groups
    assert divider.injectors(RING) == ["Nj1", "Nj2"]


def test_orbits_of_the_cell():
    # the sensitivity runs take one device an orbit, so the cell must keep its quarter turn
    text = (sim.ROOT / "circuits" / "ilfd.sp").read_text()
    groups = divider.orbits(text)
    injectors = divider.injectors(text)
    assert len(injectors) == 2 and sorted(injectors) in [sorted(group) for group in groups]
    ring = [group for group in groups if group[0].startswith(("Nfi", "Nli", "Nfq", "Nlq"))]
    assert ring and all(len(group) == 4 for group in ring)


def test_orbits_of_an_asymmetric_cell_fail():
    with pytest.raises(SimError):
        divider.orbits(RING.replace("Nd qp in top vdd pmos_lvt l=20n nfin=4", "Nd qp in top vdd pmos_lvt l=20n nfin=5"))


def test_orbit_shifts_turned_and_fixed():
    groups = [["Na", "Nd", "Nb", "Nc"], ["Nj1", "Nj2"], ["Nt"]]
    shifts = divider.orbit_shifts(groups, {"Na": [1.0, -2.0, 0.5, 0.5], "Nj1": [0.3, -0.3, 0.3, -0.3]})
    assert list(shifts["Nd"]) == [0.5, 1.0, -2.0, 0.5]
    assert list(shifts["Nj2"]) == [-0.3, 0.3, -0.3, 0.3]
    assert not np.any(shifts["Nt"])
    sigma, *_ = divider.root_sum(shifts)
    assert sigma == pytest.approx(np.sqrt(1 + 4 + 0.25 + 0.25 + 2 * 0.09))
    with pytest.raises(SimError):
        divider.orbit_shifts(groups, {"Na": [1.0, -1.0, 0.0, 0.0]})


# buffer view

def test_buffer_view_ignores_a_dc_shift():
    data = outputs(q_lag_deg=90.0)
    data["v(ip)"] = data["v(ip)"] + 0.05
    # the differential crossings move, the AC-coupled ones do not
    assert divider.spacings(FakeRun(data), RATE)[0] != pytest.approx(90.0, abs=1.0)
    assert divider.buffer_spacings(FakeRun(data), RATE) == pytest.approx([90, 90, 90, 90], abs=0.05)


def test_buffer_view_averages_the_two_halves():
    data = outputs(q_lag_deg=90.0)
    late = 4e-12
    time = data["time"]
    data["v(ip)"] = 0.3 + 0.25 * np.sin(2 * np.pi * RATE / 2 * (time - late))
    degrees = late * RATE / 2 * 360
    found = divider.buffer_spacings(FakeRun(data), RATE)
    # both edges of ip are late, so I and IB move by half of it
    assert found == pytest.approx([90 - degrees / 2, 90 + degrees / 2] * 2, abs=0.05)


def test_buffer_view_of_a_flat_output_fails():
    data = outputs()
    data["v(qn)"] = np.full_like(data["time"], 0.3)
    with pytest.raises(SimError):
        divider.buffer_edges(FakeRun(data))


def test_range_fast_known_and_capped(monkeypatch):
    fake_lock(monkeypatch, -10.6, 23.0)
    (low, low_capped), (high, high_capped) = divider.lock_range_fast(None, "unused", 20, RATE)
    assert -10.6 <= low <= -10.6 + 1.5
    assert 23.0 - 1.5 <= high <= 23.0
    assert not low_capped and not high_capped
    fake_lock(monkeypatch, -60, 60)
    (low, low_capped), (high, high_capped) = divider.lock_range_fast(None, "unused", 20, RATE)
    assert (low, high) == (-48.0, 48.0) and low_capped and high_capped
