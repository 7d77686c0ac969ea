import os

import pytest

from rouqabench import sim


def test_workers_follow_the_cores_found(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert sim.workers() == 2
    assert sim.workers(4) == 2
    assert sim.workers(1) == 1


def test_workers_never_zero(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    assert sim.workers(8) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert sim.workers(3) == 3
    assert sim.workers() == 8


def test_bench_folder_is_signoffs_when_it_runs_us(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sim.bench_folder("flow", "build/flow") == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sim.bench_folder("flow", "build/flow") == sim.ROOT / "build" / "flow"
    with pytest.raises(sim.SimError):
        sim.bench_folder("flow", "elsewhere")
