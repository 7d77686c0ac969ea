"""Charge-pump figures: current mismatch and spread, compliance, idle-node error, charge per cycle and release, seeded copies."""

import os
import re
import zlib
from pathlib import Path

import numpy as np

from .sim import ROOT, SimError


def _sweeps(vctrl, *columns):
    arrays = [np.asarray(x, dtype=float) for x in (vctrl, *columns)]
    if arrays[0].ndim != 1 or arrays[0].size == 0 or any(a.shape != arrays[0].shape for a in arrays):
        raise SimError("pump figures need equal, non-empty sweeps over vctrl")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise SimError("a pump sweep holds a value that is not finite")
    return arrays


def worst_mismatch(vctrl, i_up, i_dn):
    """Largest |i_up - i_dn| over the sweep, with the control voltage where it occurs."""
    vctrl, i_up, i_dn = _sweeps(vctrl, i_up, i_dn)
    gap = np.abs(i_up - i_dn)
    index = int(np.argmax(gap))
    return float(gap[index]), float(vctrl[index])


def compliance(vctrl, current, centre):
    """How far one current moves over the sweep, in percent of its value at centre: (lowest, highest).

    The sweep must reach centre from both sides, and the current must be positive there.
    """
    vctrl, current = _sweeps(vctrl, current)
    order = np.argsort(vctrl)
    vctrl, current = vctrl[order], current[order]
    if not vctrl[0] <= centre <= vctrl[-1]:
        raise SimError(f"the sweep {vctrl[0]:g} to {vctrl[-1]:g} V does not reach the centre {centre:g} V")
    middle = float(np.interp(centre, vctrl, current))
    if middle <= 0:
        raise SimError(f"no current at the centre of the sweep ({middle:.3g} A)")
    return 100 * (float(current.min()) / middle - 1), 100 * (float(current.max()) / middle - 1)


def idle_error(vctrl, v_idle):
    """Largest |v_idle - vctrl| over the sweep, signed, with the control voltage where it occurs."""
    vctrl, v_idle = _sweeps(vctrl, v_idle)
    error = v_idle - vctrl
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), float(vctrl[index])


def cycle_offset(charges, icp, tolerance):
    """Charge of the last cycle over Icp, in seconds of pump time.

    The last two cycles must agree within tolerance (seconds at Icp), so a run that is still
    drifting gives no figure.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < 2 or not np.all(np.isfinite(charges)):
        raise SimError("the charge per cycle needs two or more finite cycles")
    if not np.isfinite(icp) or icp <= 0:
        raise SimError(f"no pump current to scale the charge by ({icp!r})")
    last, before = charges[-1] / icp, charges[-2] / icp
    if abs(last - before) > tolerance:
        raise SimError(f"the charge per cycle has not settled: {before * 1e12:.3f} then {last * 1e12:.3f} ps")
    return float(last)


def release_kick(charges, held, tolerance):
    """Charge of the first cycle after release beyond the settled cycle charge, in coulombs.

    charges holds every cycle, the first `held` of them with the pump still held, so the first cycle
    after release is charges[held]. The last two cycles must agree within tolerance (coulombs), so a
    run still moving gives no figure.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or not np.all(np.isfinite(charges)):
        raise SimError("the release charge needs finite cycle charges")
    if held < 0 or charges.size < held + 3:
        raise SimError(f"the release charge needs three cycles after release, got {charges.size} "
                       f"cycles with {held} held")
    if abs(charges[-1] - charges[-2]) > tolerance:
        raise SimError(f"the cycle charge after release has not settled: {charges[-2] * 1e15:.4f} then "
                       f"{charges[-1] * 1e15:.4f} fC")
    return float(charges[held] - charges[-1])


def check_switched(upout_low, dnout_high, vdd, run):
    """Fail a run whose output switches were not both driven on in its last cycle.

    With equal up and dn pulses a pump that never closes its output switches, for example one stuck in
    hold, moves no net charge and would read as a perfect release. upout drives the PMOS switch (on
    when low) and dnout the NMOS switch (on when high).
    """
    if not all(np.isfinite(value) for value in (upout_low, dnout_high, vdd)) or vdd <= 0:
        raise SimError(f"{run}: no reading of the output switch drive")
    if upout_low > vdd / 2 or dnout_high < vdd / 2:
        raise SimError(f"{run}: the output switches were not driven on in the last cycle (upout down to "
                       f"{upout_low:.3f} V, dnout up to {dnout_high:.3f} V), so the pump did not leave hold")


def current_spread(values, nominal):
    """Lowest and highest current over the samples, and their standard deviation in percent of nominal."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise SimError("a current spread needs two or more finite samples")
    if not np.isfinite(nominal) or nominal <= 0:
        raise SimError(f"no nominal current to scale the spread by ({nominal!r})")
    return float(values.min()), float(values.max()), float(100 * np.std(values, ddof=1) / nominal)


def spread(values):
    """Median, worst (largest magnitude, signed) and rms of figures over mismatch samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise SimError("a spread needs one or more finite samples")
    worst = values[int(np.argmax(np.abs(values)))]
    return float(np.median(values)), float(worst), float(np.sqrt(np.mean(values ** 2)))


def cell_text(cell):
    """Netlist text holding the cell: signoff's netlist when it runs us, else the cell's file."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else ROOT / "circuits" / f"{cell}.sp"
    if not path.is_file():
        raise SimError(f"no netlist {path}")
    return path.read_text()


def device_offset(sample, sigma, device):
    """delvtrand of one device in one sample: the same device name and sample give the same value."""
    key = zlib.crc32(device.lower().encode())
    return float(sigma * np.random.default_rng([int(sample), key]).standard_normal())


def mismatched_copy(text, cell, new_name, sample, sigma):
    """The subcircuit cell from text, renamed, with delvtrand on every transistor line.

    Returns (subcircuit text, {device: offset}).
    """
    block = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not block:
        raise SimError(f"no subckt {cell} in the netlist")
    lines = block.group(0).splitlines()
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new_name}", lines[0], flags=re.I)
    lines[-1] = f".ends {new_name}"
    offsets = {}
    for index, line in enumerate(lines):
        if not re.match(r"^n\w*\s", line, re.I):
            continue
        if line.lstrip().startswith("+") or (index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")):
            raise SimError(f"{cell}: continued transistor line {line.split()[0]}")
        body, mark, comment = line.partition("$")
        if "delvtrand" in body.lower():
            raise SimError(f"{cell}: {line.split()[0]} already carries delvtrand")
        device = line.split()[0]
        offsets[device] = device_offset(sample, sigma, f"{cell}/{device}")
        lines[index] = f"{body.rstrip()} delvtrand={offsets[device]:.6g}" + (f" {mark}{comment}" if mark else "")
    if not offsets:
        raise SimError(f"{cell} holds no transistor line")
    return "\n".join(lines) + "\n", offsets


def settle_time(time, value, target, tolerance, start=0.0):
    """Time from start after which value stays within tolerance of target.

    A waveform that ends outside the band has not settled and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise SimError("settling needs matching, finite time and value arrays")
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        raise SimError(f"not settled: ends at {value[-1]:.4g} against {target:.4g} +- {tolerance:.3g}")
    last = np.nonzero(outside)[0]
    settled_at = time[last[-1] + 1] if last.size else time[0]
    return float(max(settled_at - start, 0.0))
