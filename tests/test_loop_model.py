import importlib.util

import numpy as np
import pytest

from rouqabench import loopmodel, sim
from rouqabench.sim import SimError

TT = sim.Corner("tt", "tt", 0.7, 25, {})
LOOP = dict(r=8.9e3, c1=26e-12, c2=0.65e-12, icp=23.85e-6, kvco=3.164e9, n=16)


def load(name):
    spec = importlib.util.spec_from_file_location(f"loop_{name}", sim.ROOT / "benches" / "loop" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(start=125e-12, cycles=40, pump_scale=1.0, kvco=LOOP["kvco"]):
    """A loop like the tt bench's: a straight tuning row and a flat pump at Icp."""
    volts = np.linspace(0.1, 0.6, 11)
    pump = np.full(13, LOOP["icp"] * pump_scale)
    return {"band": 5, "code": 15, "icp_code": 3, "vco_v": volts.tolist(),
            "vco_f": (6.4e9 + kvco * (volts - 0.2557)).tolist(), "vctrl": 0.2557,
            "pump_v": np.linspace(0.05, 0.65, 13).tolist(), "pump_dn": pump.tolist(), "vmid": 0.342,
            "filter": [LOOP["r"], LOOP["c1"], LOOP["c2"]], "edges": [7, 23], "pfd_reset": 38e-12,
            "errors": loopmodel.phase_step(**LOOP, start=start, cycles=cycles).tolist()}


def test_ilfd_window_ends_at_the_lock_edges():
    model = load("model")
    codes, free = model.ilfd_table(record(), 6.4e9)
    assert codes == [7, 23]
    assert free[0] * (1 + model.ILFD_RANGE) == pytest.approx(3.2e9)
    assert free[1] * (1 - model.ILFD_RANGE) == pytest.approx(3.2e9)
    with pytest.raises(SimError):
        model.ilfd_table({**record(), "edges": [23, 7]}, 6.4e9)


def test_pump_rows_keep_the_measured_code():
    model = load("model")
    rows = model.pump_rows(record())
    assert rows[3] == pytest.approx(np.full(13, LOOP["icp"]))
    assert rows[15] == pytest.approx(np.full(13, LOOP["icp"] * 60 / 24))
    assert rows[0] == pytest.approx(np.full(13, LOOP["icp"] * 15 / 24))


def test_model_follows_the_sampled_loop(tmp_path):
    # the model with a flat pump and a straight tuning row is the sampled linear loop
    model = load("model")
    found = record()
    modelled = model.trajectory(TT, found, tmp_path)
    assert modelled.size == len(found["errors"])
    assert modelled[0] == pytest.approx(125e-12, abs=0.5e-12)
    assert loopmodel.trajectory_error_pct(found["errors"], modelled) < 1.0


def test_twice_the_pump_or_gain_in_the_model_fails_the_row(tmp_path):
    model = load("model")
    measured = record()["errors"]
    doubled = model.trajectory(TT, record(pump_scale=2.0), tmp_path / "pump")
    assert loopmodel.trajectory_error_pct(measured, doubled) > 20
    steep = model.trajectory(TT, record(kvco=2 * LOOP["kvco"]), tmp_path / "kvco")
    assert loopmodel.trajectory_error_pct(measured, steep) > 20


def test_model_from_a_start_outside_half_a_period_fails(tmp_path):
    model = load("model")
    with pytest.raises(SimError):
        model.trajectory(TT, record(start=1.3e-9), tmp_path)
    # the testbench refuses it too
    source = (sim.ROOT / "benches" / "loop" / "step_tb.sv").read_text()
    assert "START_PS > -PERIOD_PS / 2 && START_PS < PERIOD_PS / 2" in source


def test_bench_ports_match_the_loop_top():
    bench = load("run")
    lines = (sim.ROOT / "circuits" / "rouqa_core.sp").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt rouqa_core "))
    ports = lines[first].split()[2:]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    wired = bench.CORE_PORTS.format(top="rouqa_core").replace("\n+", " ").split()[1:-1]
    assert len(wired) == len(ports)
    assert ports[ports.index("rst") + 1] == "pfd_clr"
    assert wired[ports.index("pfd_clr")] == "pfd_clr"
