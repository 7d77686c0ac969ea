import importlib.util

import pytest

from rouqabench import sim
from rouqabench.sim import ROOT

spec = importlib.util.spec_from_file_location("rates_run", ROOT / "benches" / "rates" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

MID = 0.35


def fake_bank(band5_hz, gains):
    """A VCO deck stand-in: a geometric bank of 8.5 % a code, linear in vctrl with a gain a band (per volt,
    as a share of the band's frequency at vmid)."""
    def count(self, band, second, slowest, fastest):
        mid = band5_hz * 1.085 ** (5 - band)
        gain = gains.get(band, 0.45)
        return [mid, mid * (1 + gain * (second - MID))]
    return count


def landed(monkeypatch, tmp_path, band5_hz, gains=None):
    monkeypatch.setattr(bench.Landing, "count", fake_bank(band5_hz, gains or {}))
    entries, landing = bench.land(sim.corner("tt"), tmp_path, lambda function, items: list(map(function, items)))
    return entries, landing


def test_landing_follows_the_controller_at_each_rate(monkeypatch, tmp_path):
    entries, landing = landed(monkeypatch, tmp_path, 6.6e9)
    # 6.4 GHz: band 5 counts 66 and band 6 60, so band 5
    assert entries["3g2"]["pair"] == (5, 6)
    assert entries["3g2"]["band"] == 5
    assert entries["3g2"]["vctrl"] == pytest.approx(MID + (6.4 / 6.6 - 1) / 0.45, abs=1e-6)
    # 5.6 GHz: band 7 (5.606 GHz) counts 64 and band 8 59
    assert entries["2g8"]["pair"] == (7, 8)
    assert entries["2g8"]["band"] == 7
    assert entries["2g8"]["vctrl"] == pytest.approx(MID + (5.6e9 / (6.6e9 / 1.085 ** 2) - 1) / 0.45, abs=1e-6)
    # 4.8 GHz: band 8 counts 68 and band 9 63, so band 9
    assert entries["2g4"]["pair"] == (8, 9)
    assert entries["2g4"]["band"] == 9
    assert entries["2g4"]["vctrl"] == pytest.approx(MID + (4.8e9 / (6.6e9 / 1.085 ** 4) - 1) / 0.45, abs=1e-6)
    assert sorted(landing.counted) == [5, 6, 7, 8, 9]


def test_band_that_cannot_reach_the_target_gives_way_to_the_other(monkeypatch, tmp_path):
    # band 5 is nearer at vmid but tunes too little to reach 6.4 GHz inside the control range
    entries, _ = landed(monkeypatch, tmp_path, 6.6e9, {5: 0.05})
    assert entries["3g2"]["pair"] == (5, 6)
    assert entries["3g2"]["band"] == 6
    assert entries["3g2"]["vctrl"] == pytest.approx(MID + (6.4e9 / (6.6e9 / 1.085) - 1) / 0.45, abs=1e-6)


def test_rate_that_no_band_reaches_is_not_reached(monkeypatch, tmp_path):
    entries, _ = landed(monkeypatch, tmp_path, 6.6e9, {5: 0.05, 6: 0.05})
    assert "failure" in entries["3g2"]
    assert "vctrl" not in entries["3g2"]
    assert "failure" not in entries["2g4"]


def fake_run(monkeypatch, tmp_path, chain):
    """The bench's main around a landing stand-in and the given stand-in for the chain runs."""
    import sys

    from test_rates import chain_figures
    from rouqabench import rates

    class Counted:
        counted = {band: {"mid": 6.6e9 / 1.085 ** (band - 5)} for band in range(5, 10)}

    entries = {label: {"rate": rate, "pair": (band, band + 1), "band": band, "other": band + 1, "vctrl": 0.33}
               for (label, (rate, _)), band in zip(rates.RATES.items(), (9, 7, 5))}
    monkeypatch.setattr(bench, "land", lambda where, folder, pool: (entries, Counted()))
    monkeypatch.setattr(bench, "chain", chain)
    # the stand-ins write nothing, so the run folder stays empty
    monkeypatch.setattr(sys, "argv", ["run.py", "--corner", "tt", "--build", "build/rates_test"])
    return chain_figures


def test_chain_without_judgeable_edges_counts_as_not_reached(monkeypatch, tmp_path, capsys):
    from rouqabench import rates

    def chain(where, folder, entry, output, code):
        if entry["rate"] == 1:
            return {"step_ps": 2.0}, ["its edges cannot be judged (no clk_q edge)"]
        figures, failures = rates.chain_check(figures_of(entry["rate"], output), entry["rate"], output)
        figures["step_ps"] = 2.0
        return figures, failures

    figures_of = fake_run(monkeypatch, tmp_path, chain)
    assert sim.bench_main(bench.main) == 0
    out = capsys.readouterr().out
    assert "rates_reached = 2" in out
    assert "2g8: not reached, its edges cannot be judged" in out
    assert "reached_2g8 = 0" in out and "quad_3g2_deg = 90" in out


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    def chain(where, folder, entry, output, code):
        raise sim.SimError("rates: ngspice failed (1): Timestep too small")

    fake_run(monkeypatch, tmp_path, chain)
    assert sim.bench_main(bench.main) == 1
    assert "rates_reached" not in capsys.readouterr().out
