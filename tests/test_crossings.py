import importlib.util

import numpy as np
import pytest

from rouqabench import divider, sim
from rouqabench.sim import SimError

spec = importlib.util.spec_from_file_location("crossings", sim.ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture
def restored(monkeypatch):
    monkeypatch.setattr(sim, "corner", sim.corner)


def test_crossing_values():
    cold = crossings.crossing_corner("ss_cold")
    assert (cold.name, cold.process, cold.vdd, cold.temp) == ("ss_cold", "ss", 0.665, -40)
    assert (cold.rscale, cold.cscale, cold.cwire) == (1.2, 1.2, 0.18e-15)
    hot = crossings.crossing_corner("ff_hot_low")
    assert (hot.process, hot.vdd, hot.temp, hot.rscale) == ("ff", 0.665, 110, 0.8)
    high = crossings.crossing_corner("ff_rc_high")
    assert (high.process, high.vdd, high.temp, high.cscale) == ("ff", 0.735, -40, 1.2)
    # the rest of the row is the process corner's own
    assert cold.mismatch_samples == sim.corner("ss").mismatch_samples
    assert cold.wire_div == 1


def test_unknown_crossing():
    with pytest.raises(SimError):
        crossings.crossing_corner("ss_hot_high")


def test_bench_sees_crossing(restored):
    crossings.use_crossing("tt_cold")
    asked = sim.corner(None)
    assert (asked.name, asked.temp, asked.process) == ("tt_cold", -40, "tt")
    doubled = sim.corner(None, {"wire_div": 2})
    assert doubled.wire_div == 2 and doubled.temp == -40
    assert sim.corner(None).wire_div == 1
    assert sim.corner("ss").temp == 110
    assert sim.corner("tt_cold", {"temp": 110}).temp == 110


def test_tap_level_of_process(restored):
    crossings.use_crossing("ss_cold")
    assert divider.tap_low(sim.corner()) == divider.TAP_LOW_V["ss"]
    crossings.use_crossing("ff_hot_low")
    assert divider.tap_low(sim.corner()) == divider.TAP_LOW_V["ff"]


def test_figures():
    text = "# note\nf_min_ghz = 1.84\nband_6g4 = 7\nvctrl_6g4_v = 0.2956\nerror: none here\n"
    assert crossings.figures_of(text) == {"f_min_ghz": 1.84, "band_6g4": 7, "vctrl_6g4_v": 0.2956}
    with pytest.raises(SimError):
        crossings.figures_of("f_min_ghz = 1.8x4\n")


def test_landing(tmp_path):
    with pytest.raises(SimError):
        crossings.landing(tmp_path, "ss_cold")
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "vco.out").write_text("# exit 1\nf_min_ghz = 2.1\n")
    with pytest.raises(SimError):
        crossings.landing(tmp_path, "ss_cold")
    (tmp_path / "ss_cold" / "vco.out").write_text("vctrl_5g6_v = 0.21\nvctrl_6g4_v = 0.3312\n")
    assert crossings.landing(tmp_path, "ss_cold") == 0.3312


class Ring:
    """A free-running ILFD output of one frequency, as run_divider would give it."""

    def __init__(self, hz, swing=0.46):
        self.time = np.linspace(0, divider.SETTLE_S + 6e-9, 24001)
        self.diff = swing / 2 * np.sin(2 * np.pi * hz * self.time + 0.3)

    def wave(self, stem):
        return {"time": self.time, "v(ip)": self.diff / 2, "v(in)": -self.diff / 2}


def free(monkeypatch, ring):
    monkeypatch.setattr(divider, "run_divider", lambda *args, **kwargs: ring)
    return divider.free_running_hz(None, "unused", 2)


def test_slow_free_ring(monkeypatch):
    # one period in the window at the cold slow crossing, several at the process corners
    assert free(monkeypatch, Ring(0.2067e9)) == pytest.approx(0.2067e9, rel=1e-3)
    assert free(monkeypatch, Ring(1.53e9)) == pytest.approx(1.53e9, rel=1e-3)
    assert free(monkeypatch, Ring(1.53e9, swing=0.02)) == 0.0
    with pytest.raises(SimError):
        free(monkeypatch, Ring(0.1e9))


def test_table(tmp_path):
    for where, status, value in (("tt", 0, "0.2553"), ("ss_cold", 1, "0.3784")):
        (tmp_path / where).mkdir()
        (tmp_path / where / "chargepump.out").write_text(
            f"# scripts/crossings.py run chargepump {where} at abc1234, exit {status}, 222 CPU s, 230 s\n"
            f"landing_v = {value}\ni_up_ua_c0_v150 = 12.1\n")
    text = crossings.tables(tmp_path, ["chargepump", "ilfd"], ["tt", "ss", "ss_cold"], skip=r"i_up_.*")
    assert "| Figure | tt | ss_cold |" in text
    assert "| landing_v | 0.2553 | 0.3784 |" in text
    assert "exit 1, 222 s, abc1234" in text
    assert "i_up_ua" not in text and "ilfd" not in text
