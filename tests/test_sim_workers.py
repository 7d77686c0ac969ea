import os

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
