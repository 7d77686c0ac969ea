"""Output buffer testbench: offset parameters on the cell, case parameters and the figures the deck prints."""

import math
import re
from pathlib import Path

from . import sim
from .divbuf import logical_lines
from .sim import SimError

DECK = sim.ROOT / "benches" / "outbuf" / "outbuf.sp"

# Figures the deck prints for one case; times in ps, capacitance in fF, power in mW.
FIGURES = ("delay_rise_ps", "delay_fall_ps", "period_ps", "duty_pct", "power_mw", "cin_ff",
           "out_low", "out_high", "in_low", "in_high", "in_rise_ps", "in_fall_ps")
# A full-swing output reaches within this fraction of vdd of either rail.
RAIL_MARGIN = 0.1


def _block(text, cell):
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise SimError(f"{len(starts)} definitions of subckt {cell} in the netlist")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        word = lines[stop].split()[0].lower()
        if word == ".subckt":
            raise SimError(f"subckt {cell} holds a nested subckt; the offset copy handles flat cells only")
        if word == ".ends":
            return lines[start], lines[start + 1:stop]
    raise SimError(f"subckt {cell} has no .ends")


def offset_cell(text, cell="outbuf", name=None):
    """A copy of a flat cell whose every transistor carries delvtrand={dvt_<device>}.

    Returns the copy's text (renamed to name when given) and the device names in netlist order.
    """
    header, body = _block(text, cell)
    devices = []
    out = []
    for line in body:
        word = line.split()[0]
        if word[0] in "xX":
            raise SimError(f"instance {word} in {cell}: the offset copy handles flat cells only")
        if word[0] in "nN":
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise SimError(f"device {word} already carries an offset")
            devices.append(word.lower())
            line += f" delvtrand={{dvt_{word.lower()}}}"
        out.append(line)
    if not devices:
        raise SimError(f"no transistors in {cell}")
    if len(set(devices)) != len(devices):
        raise SimError(f"a device name repeats in {cell}")
    if name:
        header = re.sub(rf"^\.subckt\s+{cell}", f".subckt {name}", header, flags=re.I)
    closing = f".ends {name or cell}"
    return "\n".join([header, *out, closing]) + "\n", devices


def case_params(devices, offsets, values):
    """Parameter lines of one case: an offset for every device (zero unless given) and the bench values."""
    unknown = sorted(set(offsets) - set(devices))
    if unknown:
        raise SimError(f"offsets on devices the cell does not have: {', '.join(unknown)}")
    lines = [f".param dvt_{device}={offsets.get(device, 0.0):g}" for device in devices]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def figures(found, vdd, period=None):
    """The case figures from what the deck printed, checked for a working buffer.

    found maps names to values (a sim.Run's figures). period, when given, is the expected
    output period in seconds (the divider's locked period); 1 % off fails.
    """
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimError(f"the deck printed no {', '.join(missing)}")
    values = {name: float(found[name]) for name in FIGURES}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise SimError(f"non-finite {', '.join(bad)}")
    if not values["period_ps"] > 0:
        raise SimError(f"period {values['period_ps']} ps")
    if period is not None and abs(values["period_ps"] * 1e-12 / period - 1) > 0.01:
        raise SimError(f"output period {values['period_ps']:.2f} ps, expected {period * 1e12:.2f} ps")
    # the deck starts each edge search an eighth of a period early, so a delay near that would pair
    # an output edge with the input edge before it
    for name in ("delay_rise_ps", "delay_fall_ps"):
        if not 0 < values[name] < values["period_ps"] / 4:
            raise SimError(f"{name} = {values[name]:.3f} ps lies outside a quarter period")
    if values["out_low"] > RAIL_MARGIN * vdd or values["out_high"] < (1 - RAIL_MARGIN) * vdd:
        raise SimError(f"output swings only {values['out_low']:.3f} to {values['out_high']:.3f} V")
    if not 0 < values["duty_pct"] < 100:
        raise SimError(f"duty {values['duty_pct']} %")
    if not values["power_mw"] > 0 or not values["cin_ff"] > 0:
        raise SimError(f"power {values['power_mw']} mW, input capacitance {values['cin_ff']} fF")
    if not values["in_high"] > values["in_low"]:
        raise SimError("no input swing")
    return values


def shift(nominal, moved):
    """Move of the rising and falling output edges of a case against the nominal case, in ps."""
    return {"rise": moved["delay_rise_ps"] - nominal["delay_rise_ps"],
            "fall": moved["delay_fall_ps"] - nominal["delay_fall_ps"]}


def root_sum(values):
    values = [float(value) for value in values]
    if not values:
        raise SimError("no shifts to sum")
    if not all(math.isfinite(value) for value in values):
        raise SimError("a shift is not finite")
    return math.sqrt(sum(value * value for value in values))


def run_case(where, folder, cell_text, devices, offsets, drive_text, values, period=None):
    """One run of the buffer deck: writes its included files into folder and returns the checked figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(sim.header(where))
    (folder / "cells.sp").write_text(cell_text)
    (folder / "case.sp").write_text(case_params(devices, offsets, values))
    (folder / "drive.sp").write_text(drive_text)
    run = sim.run(DECK.read_text(), folder, "outbuf")
    return figures(run.figures, where.vdd, period)
