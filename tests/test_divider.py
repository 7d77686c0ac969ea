import pytest

from rouqabench import divider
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
