"""The real-number loop model run from a loop run's own characterisation and start."""

from pathlib import Path

import numpy as np

from rouqabench import loop, rnm
from rouqabench.sim import SimError

HERE = Path(__file__).resolve().parent
TESTBENCH = HERE / "step_tb.sv"
PERIOD = 2.5e-9
F_VCO = 16 / PERIOD
MSEL = 2
# Lock range of the ILFD table, the same share on both sides. The free-running frequencies put the
# window's ends at the lock edges found under VCO drive.
ILFD_RANGE = 0.2
# Slip does not enter the phase of the loop model, so the plan's threshold stands in.
SLIP_WIDTH = 100e-12


def pump_rows(record):
    """Up and down currents for every pump code. The loop's code is measured and the other codes
    follow it by the DAC's 15 uA + 3 uA a code, so that the file is whole. Up follows down, because
    this pump trims its up source to the down source while it switches."""
    measured = np.asarray(record["pump_dn"], dtype=float)
    used = 15e-6 + 3e-6 * record["icp_code"]
    return {code: measured * (15e-6 + 3e-6 * code) / used for code in range(16)}


def ilfd_table(record, f_vco):
    """Free-running frequencies at the two lock edges that put the lock window exactly there."""
    low, high = record["edges"]
    if not 0 <= low < high:
        raise SimError(f"ILFD lock edges {low} and {high} do not make a window")
    return [low, high], [f_vco / 2 / (1 + ILFD_RANGE), f_vco / 2 / (1 - ILFD_RANGE)]


def params(where, record):
    rows = pump_rows(record)
    codes, free = ilfd_table(record, F_VCO)
    resistor, c1, c2 = record["filter"]
    # only the loop's band is characterised; the others repeat it so that the file is whole
    return {
        "corner": where.name, "vdd": where.vdd, "temp": where.temp, "r": resistor, "c1": c1, "c2": c2,
        "vmid": record["vmid"], "vctrl_start": record["vctrl"], "vc1_start": record["vctrl"],
        "pump_v": record["pump_v"], "pump_up": rows, "pump_dn": rows,
        "vco_v": record["vco_v"], "vco_f": {band: record["vco_f"] for band in range(16)}, "vco_tc": 0.0,
        "ilfd_code": codes, "ilfd_free": free, "ilfd_lock": [ILFD_RANGE, ILFD_RANGE],
        "pfd_reset": record["pfd_reset"], "pfd_slip": SLIP_WIDTH,
    }


def edges(figures, name):
    """Edge times printed as name_0, name_1 and so on, in order."""
    times, index = [], 0
    while f"{name}_{index}" in figures:
        times.append(figures[f"{name}_{index}"])
        index += 1
    return np.asarray(times)


def trajectory(where, record, folder):
    """The model's t(fb) - t(ref) at each of the record's cycles, from the record's first error."""
    cycles = len(record["errors"])
    if not abs(record["errors"][0]) < PERIOD / 2:
        raise SimError(f"a start of {record['errors'][0] * 1e12:.4g} ps is not within half a reference period")
    folder = Path(folder)
    path = rnm.write_params(folder / "loop.params", params(where, record),
                            f"loop model at {where.name}, from the loop bench's own characterisation")
    settings = {"BAND": record["band"], "CODE": record["code"], "ICP": record["icp_code"], "MSEL": MSEL,
                "CYCLES": cycles, "START_PS": f"{record['errors'][0] * 1e12:.6f}",
                "PERIOD_PS": f"{PERIOD * 1e12:.6f}"}
    result = rnm.run(rnm.model_sources(controller=False) + [TESTBENCH], "loop_step_tb", folder, path,
                     parameters=settings, name="step", need=("model_cycles",))
    ref_rises, fb_rises = edges(result.figures, "ref"), edges(result.figures, "fb")
    if ref_rises.size < cycles or fb_rises.size < cycles:
        raise SimError(f"the model run gave {ref_rises.size} ref and {fb_rises.size} fb edges, {cycles} needed")
    _, errors = loop.phase_errors(ref_rises, fb_rises, fb_rises[-1] + PERIOD / 2)
    if errors.size < cycles:
        raise SimError(f"the model run paired {errors.size} cycles, {cycles} needed")
    return errors[:cycles]
