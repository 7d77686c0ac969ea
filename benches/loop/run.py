#!/usr/bin/env python3
"""Closed loop at 3.2 GHz (N = 16) from a phase step, at one corner."""

import argparse
import importlib.util
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import loop, loopmodel, quadrature, sim, vco, wave
from rouqabench.sim import SimError
from rouqabench.pfd import overlap_width
from rouqabench.wave import crossings

PERIOD = 2.5e-9
N = 16
F_VCO = N / PERIOD
BANDS = 16
# pump code and divider select of the loop design (loopfilter)
ICP_CODE = 3
MSEL = 2

# cells of each deck
LOOP_CELLS = ["bias", "pfd", "chargepump", "loopfilter"]
DRIVE_CELLS = ["bias", "vco", "calpath", "ilfd", "outbuf", "loopfilter"]
ALL_CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "calpath", "ilfd", "outbuf", "divider"]
# The drive top is the loop top without these instances. It keeps the filter, because the ripple
# that the VCO sees on vctrl moves its frequency by up to 0.035 % (ff) against a stiff source.
DRIVE_DROPS = ("xpfd", "xpump", "xdivider")
# The ILFD probes drop the calibration path as well and load each ILFD output with the input stages of
# its three buffers alone, which holds about half the drive top's devices.
PROBE_CELLS = ["bias", "vco", "ilfd", "loopfilter"]
PROBE_DROPS = DRIVE_DROPS + ("xcal",)
INPUT_NETS = {"inp", "inn", "ap", "an", "bp", "bn", "vdd", "vss"}

# ILFD search, vctrl trim and settled start
DRIVE_STOP = 3.5e-9
DRIVE_WINDOW = 1.75e-9
EDGE_RESOLUTION = 4
TRIM_STOP = 4e-9
TRIM_TRIES = 6
# The trim aims inside this share of 6.4 GHz, which leaves room under the release limit of
# loop.RELEASE_DRIFT for the loop top, whose VCO ran within 0.001 % of the drive top's.
TRIM_TOLERANCE = 6e-5
SETTLE_CYCLES = 7
# A run started from DC values moves the slow nodes by up to 0.1 V a window, and a full remainder of
# such steps put band bank and buffer nodes past the rails, so each run carries them 0.1 V at most.
EXTRAPOLATION_LIMIT = 0.1
DRIFT_SPAN = 1.5e-9
# How much faster the settled drive top's VCO runs than the VCO testbench's tuning row at the same
# vctrl (model_scale_pct of earlier runs). The trim starts there, and elsewhere from an ILFD probe.
LOOP_TOP_OFFSET = {"tt": 1.18e-2, "ss": 0.23e-2, "ff": 0.18e-2}
# largest VCO frequency change over the transistor window, projected from the trend before release
DRIFT_LIMIT = 2e-4

# settling run
SETTLE_SHIFT = 120e-12
# The lock window must lie past the crossing of the static offset, which came 21 cycles after the
# start at tt, 17 at ff and 28 at ss. Each run leaves 6 to 7 cycles to spare at tt and ss.
SETTLE_STOP = {"ss": 135e-9}
# At ff the settling run with the clearing PFD stalled at 2 ps on a ref edge and ran through at 1.5 ps.
SETTLE_STEP = {"ff": 1.5e-12}

# transistor run: the pump holds, the PFD is cleared and the divider rests until RESTART, then the
# loop runs
RESTART = 2e-9
START_OFFSET = 20e-12
TRANSISTOR_CYCLES = 10
# the reference inverter's delay from the source's mid-swing, so the first ref edge lands where asked
DRIVER_DELAY = 20e-12

# Maximum steps of the decks that hold the VCO. At ff the drive top and the loop top stall on a
# tiny step at 2 and at 1.5 ps (on a band input or on ref, at -40 C) and run through at 1.2 ps.
# The ILFD probes only decide lock and run at 2.5 ps, and at 1.875 ps at ff.
CORE_STEP = {"ff": 1.2e-12}
PROBE_STEP = {"ff": 1.875e-12}

# Dynamic TSPC and PFD nodes have no DC path, so every deck with them carries a shunt. Breakpoints
# closer than 10 fs are merged, because a rounding clash between two of them stalls the run.
OPTIONS = ".options method=trap rshunt=1e10 minbreak=1e-14\n"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco_bench = _load("vco_bench", sim.ROOT / "benches" / "vco" / "run.py")
real_model = _load("loop_model_run", sim.ROOT / "benches" / "loop" / "model.py")


def core_step(where):
    return CORE_STEP.get(where.process, 2e-12)


def probe_step(where):
    return PROBE_STEP.get(where.process, 2.5e-12)


@dataclass
class Preset:
    band: int
    vctrl: float
    kvco: float
    volts: np.ndarray
    freqs: np.ndarray
    code: int = 0
    edges: tuple = (0, 0)


class Clock:
    """CPU seconds of ngspice children, by part."""

    def __init__(self):
        self.parts = {}
        self.mark = self.now()

    @staticmethod
    def now():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    def book(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.mark
        self.mark = now


def column(data, name):
    if name not in data:
        raise SimError(f"the run saved no vector {name}")
    return data[name]


# VCO band and tuning row

def band_search(where, folder):
    """Band codes either side of 6.4 GHz at mid-range vctrl, by a binary search on counted frequency.

    Frequency falls as the code rises, so the search finds the last code still at or above 6.4 GHz.
    Returns the codes that bracket 6.4 GHz (one of them may be off the table's end), the counts so
    far and the counting function.
    """
    counted = {}

    def count(band):
        if band not in counted:
            # the VCO testbench's own step for the band, which only counts cycles here
            step = vco_bench.timing(band, where)[2]
            _, _, counted[band] = vco_bench.run_fixed(where, band, where.vdd / 2, folder, f"band{band}", step)
        return counted[band]

    fast, slow = -1, BANDS
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if count(middle) >= F_VCO:
            fast = middle
        else:
            slow = middle
    return [band for band in (fast, slow) if 0 <= band < BANDS], counted, count


def characterise_vco(where, folder):
    """Band and vctrl for 6.4 GHz from one tuning row of the VCO testbench.

    The band is the one of the bracketing pair whose count at mid-range vctrl is nearer 6.4 GHz on a
    ratio scale, so its landing vctrl is the one nearer mid-range.
    """
    bands, counted, count = band_search(where, folder)
    for band in bands:
        count(band)
    band = min(bands, key=lambda code: abs(np.log(counted[code] / F_VCO)))
    place = folder / f"row{band}"
    sim.run(vco_bench.tuning_deck(where, [band]), place, "tuning")
    row = np.asarray(vco_bench.window_frequencies(sim.read_wrdata(place / f"band{band}.txt"), where, band))
    volts = np.asarray(vco_bench.control_levels(where))
    if not np.all(np.diff(row) > 0):
        raise SimError(f"band {band}: tuning is not monotonic")
    if not row[0] <= F_VCO <= row[-1]:
        raise SimError(f"band {band} tunes {row[0] / 1e9:.3f} to {row[-1] / 1e9:.3f} GHz, short of 6.4 GHz")
    volt = float(np.interp(F_VCO, row, volts))
    slope = float(np.interp(volt, volts, np.gradient(row, volts, edge_order=2)))
    return Preset(band, volt, slope, volts, row), counted


# pump current

def pump_deck(where, preset):
    """Bias and pump at the preset vctrl with static up and dn: held, up alone, then dn alone."""
    vdd = f"{where.vdd:g}"
    text = f"* pump current at the lock point, {where.name}\n" + sim.header(where) + sim.netlist(["bias", "chargepump"])
    text += "Vdd vdd 0 {vdd}\n" + codes(preset)
    text += "Vhold hold 0 {vdd}\nVup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    text += "Xbias en_bias ibcp ibdiv vmid vdd 0 bias\n"
    text += "Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ibcp pumpout vctrl vdd 0 chargepump\n"
    text += f"Vsense pumpout vctrl 0\nVctrl vctrl 0 {preset.vctrl:.5f}\n" + OPTIONS
    steps = ["op", "print all",
             "alter vhold 0", f"alter vup {vdd}", "alter vupb 0", "op", "let pump_up = i(vsense)", "print pump_up",
             "alter vup 0", f"alter vupb {vdd}", f"alter vdn {vdd}", "alter vdnb 0", "op",
             "let pump_dn = -i(vsense)", "print pump_dn"]
    return text + sim.control(*steps) + ".end\n"


def pump_state(where, preset, folder):
    """Icp at the lock vctrl, the static up current, and the held pump's operating point.

    Icp is the down current, which the pump's code sets. A pump that trims its up source to the down
    source while idle has no static up current of meaning, so up is only printed.
    """
    run = sim.run(pump_deck(where, preset), folder, "pump")
    up, down = run["pump_up"], run["pump_dn"]
    if not (up > 0 and down > 0):
        raise SimError(f"pump sources {up * 1e6:.3g} uA up and sinks {down * 1e6:.3g} uA down at the lock vctrl")
    state = {"xcore." + name: value for name, value in run.figures.items() if name.startswith("xpump.")}
    state["xcore.ibcp"] = run["ibcp"]
    if len(state) < 10:
        raise SimError("pump operating point: node voltages missing from the log")
    return down, up, state


PUMP_GRID = 13


def pump_row(where, preset, folder):
    """Down current of the pump against vctrl at the loop's code, and vmid, for the real-number model.

    The grid runs from 50 mV above ground to 50 mV below vdd. Up is not swept, because the pump
    trims its up source to the down source only while it switches.
    """
    low, high = 0.05, where.vdd - 0.05
    text = f"* pump current against vctrl, {where.name}\n" + sim.header(where) + sim.netlist(["bias", "chargepump"])
    text += "Vdd vdd 0 {vdd}\n" + codes(preset)
    text += "Vhold hold 0 0\nVup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 {vdd}\nVdnb dnb 0 0\n"
    text += "Xbias en_bias ibcp ibdiv vmid vdd 0 bias\n"
    text += "Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ibcp pumpout vctrl vdd 0 chargepump\n"
    text += f"Vsense pumpout vctrl 0\nVctrl vctrl 0 {preset.vctrl:.5f}\n" + OPTIONS
    steps = ["op", "let vmid_level = v(vmid)", "print vmid_level", f"dc vctrl {low:.6f} {high + 1e-6:.6f} {(high - low) / (PUMP_GRID - 1):.7f}",
             "let sunk = -i(vsense)", "wrdata pumprow.txt sunk"]
    run = sim.run(text + sim.control(*steps) + ".end\n", folder, "pumprow")
    data = run.wave("pumprow")
    volts, current = data.get("v-sweep", data.get("vctrl")), data.get("sunk")
    if volts is None or current is None or volts.size != PUMP_GRID:
        raise SimError(f"pump sweep: {PUMP_GRID} points of the down current not written")
    if not np.all(np.diff(volts) > 0) or not np.all(current > 0):
        raise SimError("pump sweep: the grid does not ascend or the down current is not positive")
    return volts, current, run["vmid_level"]


# divider rest state

def divider_state(where, clock_high, folder):
    """The divider's nodes in rst with its clock running, at a point where div_in is high or low.

    The counter's dynamic nodes have no DC value, and an operating point can leave fb high, which the
    PFD takes for an edge. A short run of the divider alone in rst gives the rest state, taken in the
    middle of the last clock phase that matches div_in at the start of the loop top.
    """
    text = f"* divider at rest, {where.name}\n" + sim.header(where) + sim.netlist(["divider"])
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n" + level("msel1", MSEL >> 1 & 1) + level("msel0", MSEL & 1)
    text += level("rst", 1)
    # div_in at 3.2 GHz through a driver like the calibration path's output stage
    clock = PERIOD / 8
    text += (f"Vclk clksrc 0 pulse({{vdd}} 0 0 20p 20p {clock / 2 - 20e-12:.6e} {clock:.6e})\n"
             "Nclkn div_in clksrc 0 0 nmos_lvt l=20n nfin=3\nNclkp div_in clksrc bench bench pmos_lvt l=20n nfin=3\n")
    text += "Xdivider div_in msel1 msel0 rst fb vdd 0 divider\n" + OPTIONS
    stop = 8 * clock
    text += sim.control("save all", f"tran 1p {stop:.6e} 0 {core_step(where):g}", "wrdata rest.txt all") + ".end\n"
    data = sim.run(text, folder, "rest").wave("rest")
    time = data["time"]
    # div_in is high in the first half of each clock period
    centre = stop - clock + (0.27 if clock_high else 0.77) * clock
    index = int(np.searchsorted(time, centre))
    if (column(data, "div_in")[index] > where.vdd / 2) != clock_high:
        raise SimError("divider rest run: div_in is not in the expected phase")
    state = {("xcore." + name if name != "fb" else name): float(value[index]) for name, value in data.items()
             if (name.startswith("xdivider.") and "#" not in name) or name == "fb"}
    if not state.get("fb", where.vdd) < 0.1 * where.vdd:
        raise SimError("the divider does not rest with fb low in rst")
    return state


# deck parts

def reference(first):
    """400 MHz square through an inverter built like the kit's INVx1, on the bench supply.

    ref stays low until its first rising edge at first, or for the whole run with None.
    """
    if first is None:
        source = "{vdd}"
    else:
        source = f"pulse({{vdd}} 0 {first - DRIVER_DELAY:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})"
    return (f"Vrefsrc refsrc 0 {source}\n"
            "Nrefn ref refsrc 0 0 nmos_rvt l=20n nfin=3\n"
            "Nrefp ref refsrc bench bench pmos_rvt l=20n nfin=3\n")


def level(name, value, through="10k"):
    """A static code or control input from the bench supply through a source resistor."""
    volts = "{vdd}" if value else "0"
    return f"V{name}src {name}src 0 {volts}\nR{name} {name}src {name} {through}\n"


def step(name, before, after, at):
    """A control input that changes once, with a 30 ps edge, through a source resistor."""
    low, high = ("{vdd}" if before else "0"), ("{vdd}" if after else "0")
    return (f"V{name}src {name}src 0 pwl(0 {low} {at:.6e} {low} {at + 30e-12:.6e} {high})\n"
            f"R{name} {name}src {name} 1k\n")


def codes(preset):
    text = ""
    for bit in range(4):
        text += level(f"band{bit}", preset.band >> bit & 1)
        text += level(f"icp{bit}", ICP_CODE >> bit & 1)
    for bit in range(6):
        text += level(f"dac{bit}", preset.code >> bit & 1)
    text += level("msel1", MSEL >> 1 & 1) + level("msel0", MSEL & 1)
    text += level("cal_sel", 0) + level("cal_en", 0) + level("preset", 0) + level("en_bias", 1)
    return text


CORE_PORTS = ("Xcore ref en_bias en_vco en_ilfd band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0\n"
              "+ icp3 icp2 icp1 icp0 msel1 msel0 cal_sel cal_en hold preset rst pfd_clr\n"
              "+ clk_i clk_ib clk_q clk_qb fb slip vctrl vdd 0 {top}\n")
LOADS = "".join(f"Cload_{name} {name} 0 20f\n" for name in ("clk_i", "clk_ib", "clk_q", "clk_qb"))


def drive_top(drops=DRIVE_DROPS, name="rouqa_drive", buffer="outbuf"):
    """The loop top without the instances drops, and the nets that only those instances drove.

    Those nets float in the reduced top, so their values there are no starting state for the loop.
    With another buffer subcircuit, every buffer instance loses its output and uses that one.
    """
    text = (sim.ROOT / "circuits" / "rouqa_core.sp").read_text()
    kept, dropped, kept_nets, dropped_nets = [], set(), set(), set()
    skipping = False
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = word in drops
        if skipping:
            dropped.add(word)
            dropped_nets.update(words[1:-1])
            continue
        if word.startswith("x") and words[-1].lower() == "outbuf" and buffer != "outbuf":
            dropped_nets.add(words[3])
            words = words[:3] + words[4:-1] + [buffer]
            line = " ".join(words)
        if word.startswith("x"):
            kept_nets.update(words[1:-1])
        kept.append(line)
    if dropped != set(drops):
        raise SimError(f"the loop top lacks {', '.join(sorted(set(drops) - dropped))}")
    body = "\n".join(kept)
    body, count = re.subn(r"^\.subckt\s+rouqa_core\b", f".subckt {name}", body, flags=re.M | re.I)
    body, ends = re.subn(r"^\.ends\s+rouqa_core\b", f".ends {name}", body, flags=re.M | re.I)
    if count != 1 or ends != 1:
        raise SimError("the loop top has no single rouqa_core subcircuit")
    orphans = {f"xcore.{net.lower()}" for net in dropped_nets - kept_nets}
    return body + "\n", orphans


def subckt_body(cell):
    """What follows ".subckt cell" up to its .ends, from the netlist that the bench simulates."""
    given = os.environ.get("SIGNOFF_NETLIST")
    text = Path(given).read_text() if given else (sim.ROOT / "circuits" / f"{cell}.sp").read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.M | re.I | re.S)
    if not found:
        raise SimError(f"no {cell} subcircuit in the netlist")
    return found.group(1)


def buffer_inputs():
    """The buffer's first stage alone, as the load that the ILFD sees, taken from the buffer cell."""
    lines = []
    for line in subckt_body("outbuf").splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "ncr":
            continue
        nets = words[1:5] if words[0][0].lower() == "n" else words[1:3]
        if set(net.lower() for net in nets) <= INPUT_NETS:
            lines.append(line)
    if sum(line[0].lower() == "n" for line in lines) < 4:
        raise SimError("the buffer's first stage was not found")
    return ".subckt outbuf_input inp inn vdd vss\n" + "\n".join(lines) + "\n.ends outbuf_input\n"


def initial(values):
    items = [f"v({node})={value:.7g}" for node, value in sorted(values.items())]
    return "".join(".ic " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


def drive_deck(where, preset, vctrl, stop, max_step, state=None, nodes=(), probe=False):
    """VCO, ILFD, bias, calibration path, buffers and filter at a fixed vctrl, from an operating point.

    Every node of state is held while the operating point is found. Without a state the two rings are
    held off balance, so they start at once and every bias node starts at its DC value. With stop None
    the deck prints the operating point alone.
    """
    text = f"* VCO driving the ILFD, {where.name}\n" + sim.header(where)
    if probe:
        text += sim.netlist(PROBE_CELLS) + buffer_inputs() + drive_top(PROBE_DROPS, buffer="outbuf_input")[0]
    else:
        text += sim.netlist(DRIVE_CELLS) + drive_top()[0]
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n" + reference(None) + codes(preset)
    text += level("en_vco", 1) + level("en_ilfd", 1) + level("hold", 1) + level("rst", 1) + level("pfd_clr", 1)
    # vctrl is held at DC only, and the filter sets its impedance as in the loop
    text += f"Vctrl vctrlsrc 0 {vctrl:.6f}\nRctrl vctrlsrc vctrl 100k\n"
    text += CORE_PORTS.format(top="rouqa_drive") + LOADS
    start = state or {"xcore.vp": where.vdd, "xcore.vn": 0.0, "xcore.ip": where.vdd, "xcore.in": 0.0}
    text += initial({**start, "vctrl": vctrl, "xcore.vc1": vctrl})
    text += OPTIONS
    if stop is None:
        return text + sim.control("op", "print all") + ".end\n"
    saved = " ".join(["v(xcore.vp) v(xcore.vn) v(xcore.ip) v(xcore.in)"]
                     + [f"v({node})" for node in nodes if node not in RINGS])
    steps = [f"save {saved}", f"tran 1p {stop:.6e} 0 {max_step:g}", f"wrdata drive.txt {saved}"]
    return text + sim.control(*steps) + ".end\n"


RINGS = ("xcore.vp", "xcore.vn", "xcore.ip", "xcore.in")


def drive_nodes(where, preset, folder, probe=False):
    """Nodes of the drive top (or the probe deck) that also start the loop top, from its operating point."""
    deck = drive_deck(where, preset, preset.vctrl, None, core_step(where), probe=probe)
    try:
        run = sim.run(deck, folder, "nodes")
    except SimError:
        # With a 3-fin ILFD injector the ff operating point failed in every stepping method after
        # the first Newton attempt, and went through when gmin stepping starts at once.
        if "could not be simulated" not in (Path(folder) / "nodes.log").read_text():
            raise
        run = sim.run(deck.replace(OPTIONS, OPTIONS.rstrip() + " noopiter\n"), folder, "nodes")
    orphans = drive_top(PROBE_DROPS, buffer="outbuf_input")[1] if probe else drive_top()[1]
    nodes = sorted(name for name in run.figures if name.startswith("xcore.") and name not in orphans)
    if len(nodes) < 50 or not set(RINGS) <= set(nodes):
        raise SimError("drive top operating point: node voltages missing from the log")
    return nodes


@dataclass
class Drive:
    locked: bool
    vco_hz: float
    settled_hz: float
    trend: float
    state: dict


def extrapolated(data, rises, cycles, vdd):
    """Node voltages at the end of a run, with the slow drift of every node carried to its end value.

    Three windows of whole VCO cycles give three mean voltages a node, and a node that still moves by
    more than 0.2 mV a window is shifted by the remainder of its steps, by EXTRAPOLATION_LIMIT at most
    and never past the rails. The VCO band bank holds nodes that settle with time constants of 5 to
    40 ns, so a run started from DC values drifts in frequency for about 60 ns (1.3 % at tt).
    """
    bounds = rises[-3 * cycles - 1::cycles]
    if bounds.size != 4:
        raise SimError("too few VCO cycles to carry the node drift forward")
    time = data["time"]
    spans = [(time >= begin) & (time <= end) for begin, end in zip(bounds[:-1], bounds[1:])]
    state = {}
    for name, value in data.items():
        if name == "time":
            continue
        means = [np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]) for inside in spans]
        shift = np.clip(loop.aitken(means, 2e-4) - means[2], -EXTRAPOLATION_LIMIT, EXTRAPOLATION_LIMIT)
        state[name[2:-1]] = float(np.clip(value[-1] + shift, min(value[-1], 0.0), max(value[-1], vdd)))
    rates = cycles / np.diff(bounds)
    return state, loop.aitken(rates, 2e-5 * F_VCO)


def drive_run(where, preset, vctrl, nodes, folder, stop=DRIVE_STOP, state=None, max_step=None, probe=False):
    """The ILFD at the preset's code under transistor VCO drive: lock, VCO frequency and end state.

    The VCO tap swings from its starved ground (about 0.25 V) to vdd, not rail to rail, so the
    injector never turns fully off and the lock range differs from a rail-to-rail drive. The edges
    are therefore found with the real VCO.
    """
    run = simulate(lambda step: drive_deck(where, preset, vctrl, stop, step, state, nodes, probe), folder, "drive",
                   max_step or core_step(where))
    data = run.wave("drive")
    time = data["time"]
    start = stop - DRIVE_WINDOW
    rises = crossings(time, column(data, "v(xcore.vp)") - column(data, "v(xcore.vn)"), 0.0, "rise")
    vco_hz = wave.frequency(time, data["v(xcore.vp)"] - data["v(xcore.vn)"], 0.0, start)
    outputs = wave.window(crossings(time, column(data, "v(xcore.ip)") - column(data, "v(xcore.in)"), 0.0, "rise"),
                          start)
    locked = outputs.size >= 4 and quadrature.lock_state(outputs, vco_hz, least=4)["locked"]
    cycles = min(SETTLE_CYCLES, (rises.size - 2) // 3)
    end, settled_hz = extrapolated({name: column(data, name) for name in ["time"] + [f"v({node})" for node in nodes]},
                                   rises, cycles, where.vdd)
    return Drive(locked, vco_hz, settled_hz, loop.frequency_trend(rises, DRIFT_SPAN), end)


def ilfd_window(where, preset, nodes, folder):
    """Low and high lock edges in tail code under VCO drive, each to within EDGE_RESOLUTION codes.

    A binary search finds a locked code: an unlocked ILFD that runs fast needs a lower code. Each
    edge is then halved between a locked and an unlocked code, the two edges side by side.
    """
    probes = {}

    def check(codes_):
        todo = [code for code in dict.fromkeys(codes_) if code not in probes]
        with ThreadPoolExecutor(sim.workers(2)) as pool:
            found = pool.map(lambda code: drive_run(where, replace(preset, code=code), preset.vctrl, nodes,
                                                    folder / f"code{code}", max_step=probe_step(where), probe=True),
                             todo)
            probes.update(zip(todo, found))

    low, high = 0, 63
    seed = None
    while low <= high:
        code = (low + high) // 2
        check([code])
        if probes[code].locked:
            seed = code
            break
        if ilfd_fast(probes[code], where, folder / f"code{code}"):
            high = code - 1
        else:
            low = code + 1
    if seed is None:
        raise SimError(f"the ILFD locks to the VCO at none of the codes {sorted(probes)}")

    def bounds():
        lower = max([code for code in probes if code < seed and not probes[code].locked], default=-1)
        upper = min([code for code in probes if code > seed and not probes[code].locked], default=64)
        low = min(code for code in probes if lower < code <= seed and probes[code].locked)
        high = max(code for code in probes if seed <= code < upper and probes[code].locked)
        return lower, low, high, upper

    while True:
        lower, low, high, upper = bounds()
        trials = []
        if low - lower > EDGE_RESOLUTION and low > 0:
            trials.append((low + lower) // 2)
        if upper - high > EDGE_RESOLUTION and high < 63:
            trials.append((high + upper + 1) // 2)
        trials = [code for code in trials if code not in probes]
        if not trials:
            break
        check(trials)
    lower, low, high, upper = bounds()
    return low, high, probes


def ilfd_fast(probe, where, folder):
    """Whether an unlocked ILFD runs faster than half the VCO, from its saved outputs."""
    data = sim.read_wrdata(folder / "drive.txt")
    time = data["time"]
    start = time[-1] - DRIVE_WINDOW
    outputs = wave.window(crossings(time, data["v(xcore.ip)"] - data["v(xcore.in)"], 0.0, "rise"), start)
    if outputs.size < 3:
        raise SimError(f"the ILFD does not run at code probe {folder.name}")
    return (outputs.size - 1) / (outputs[-1] - outputs[0]) > probe.vco_hz / 2


def settle_and_trim(where, preset, nodes, start, folder):
    """Settled VCO state and the vctrl that holds the drive top's VCO near 6.4 GHz.

    Each run starts from the previous one's extrapolated end state (the first from start, an ILFD
    probe), and vctrl takes a Newton step on the local Kvco toward the frequency the VCO is drifting
    to. The first vctrl comes from the tuning row and the known offset of the loop top where there is
    one, since the probe deck's lighter load and unsettled band bank put it 0.27 % off at tt. The trim
    is met when the frequency and where it drifts to are within TRIM_TOLERANCE and the drift is under
    DRIFT_LIMIT.
    """
    if where.process in LOOP_TOP_OFFSET:
        vctrl = preset.vctrl - LOOP_TOP_OFFSET[where.process] * F_VCO / preset.kvco
    else:
        vctrl = preset.vctrl - (start.settled_hz - F_VCO) / preset.kvco
    state = start.state
    for attempt in range(TRIM_TRIES):
        found = drive_run(where, preset, vctrl, nodes, folder / f"trim{attempt}", TRIM_STOP, state)
        if not found.locked:
            raise SimError(f"the ILFD does not lock at code {preset.code} with vctrl {vctrl:.4f} V")
        errors = (found.vco_hz / F_VCO - 1, found.settled_hz / F_VCO - 1)
        drift = found.trend * TRANSISTOR_CYCLES * PERIOD
        print(f"# trim {attempt}: vctrl {vctrl:.5f} V, VCO {found.vco_hz / 1e9:.5f} GHz, drifting to "
              f"{found.settled_hz / 1e9:.5f} GHz, {drift * 100:+.4f} % over a window")
        if max(abs(error) for error in errors) <= TRIM_TOLERANCE and abs(drift) <= DRIFT_LIMIT:
            return replace(preset, vctrl=vctrl), found, attempt + 1
        vctrl -= (found.settled_hz - F_VCO) / preset.kvco
        state = found.state
    raise SimError(f"vctrl trim left the VCO {errors[0] * 100:+.4f} % off 6.4 GHz, drifting to "
                   f"{errors[1] * 100:+.4f} % and by {drift * 100:+.4f} % over a window, after {TRIM_TRIES} runs "
                   f"(tolerance {TRIM_TOLERANCE * 100:g} %, {DRIFT_LIMIT * 100:g} %)")


# settling run

def oscillator(preset, phase):
    """VCO and the divide-by-16 chain as one phase integrator, fitted to the tuning row of the band.

    The integrator holds only the excess phase in cycles, so it stays small over a long run. It is
    off at the operating point, where any vctrl away from the lock point would wind it up.
    """
    table = ", ".join(f"{volt:.5f}, {freq:.6e}" for volt, freq in zip(preset.volts, preset.freqs))
    theta = f"(6.283185307179586 * ({F_VCO:.6e} * time + v(excess)))"
    return ("* oscillator and dividers fitted to the VCO testbench\n"
            f"Bfreq 0 excess I = 1e-9 * (pwl(v(vctrl), {table}) - {F_VCO:.6e}) * u(time - 1e-12)\n"
            "Cphase excess 0 1e-9\nRphase excess 0 1e12\n"
            f"Bfb fbsrc 0 V = 0.5 * {{vdd}} * (1 - tanh(20 * sin({theta} / {N} - {phase:.6f})))\n"
            "* fb through the same driver as ref, so the PFD sees like edges on both inputs\n"
            "Nfbn fb fbsrc 0 0 nmos_rvt l=20n nfin=3\nNfbp fb fbsrc bench bench pmos_rvt l=20n nfin=3\n")


def settling_deck(where, preset, stop, max_step):
    """Transistor bias, PFD, pump and filter around the fitted oscillator, fb lagging ref."""
    # fb rises when the divided phase crosses a whole cycle; the first ref edge at 1 ns leads it
    first_fb = 1e-9 + SETTLE_SHIFT
    phase = 2 * np.pi * (F_VCO * first_fb / N)
    text = f"* closed loop settling run, {where.name}\n" + sim.header(where) + sim.netlist(LOOP_CELLS)
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n" + reference(1e-9)
    text += codes(preset) + level("hold", 0) + level("pfd_clr", 0)
    text += "Xbias en_bias ibcp ibdiv vmid vdd 0 bias\n"
    text += "Xpfd ref fb pfd_clr up upb dn dnb slip vdd 0 pfd\n"
    text += "Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ibcp pumpout vc1 vdd 0 chargepump\n"
    text += "Vsense pumpout vctrl 0\n"
    text += "Xfilter vctrl vc1 0 loopfilter\n"
    text += oscillator(preset, phase)
    # the PFD starts idle, both edges unseen
    idle = {"vctrl": preset.vctrl, "vc1": preset.vctrl, "excess": 0.0, "up": 0.0, "dn": 0.0, "xpfd.bu": where.vdd,
            "xpfd.bd": where.vdd}
    text += initial(idle)
    text += OPTIONS + f".tran 1p {stop:.6e} 0 {max_step:g}\n"
    saved = "v(ref) v(fb) v(vctrl) i(vsense) v(up) v(dn)"
    text += sim.control(f"save {saved}", "run", f"wrdata settling.txt {saved}") + ".end\n"
    return text


def simulate(deck, folder, name, max_step):
    """Run deck(max_step); a run stalled on a tiny time step is run once more at half the step.

    The OSDI devices now and then stall trap integration at the coarse step (seen at ff in the
    ILFD probes), so one retry is allowed for that error alone.
    """
    try:
        return sim.run(deck(max_step), folder, name)
    except SimError as error:
        if "Timestep too small" not in str(error):
            raise
        # A run started from a carried state can fail at its first time point when Newton's first
        # operating point lands the free output nets badly. It runs through with gmin stepping.
        if "initial timepoint" in (Path(folder) / f"{name}.log").read_text():
            return sim.run(deck(max_step).replace(OPTIONS, OPTIONS.rstrip() + " noopiter\n"), folder, name)
        return sim.run(deck(max_step / 2), folder, name)


def edges(time, value, where):
    return crossings(time, value, where.vdd / 2, "rise")


def settling_time(paired, errors, settled):
    """Settling to within 2 ps of the static offset, or None when the run ends first; a figure of the
    README, not of a row."""
    try:
        return loop.settling_ns(paired, errors, final=settled)
    except SimError:
        return None


def settling_run(where, preset, icp, folder, stop):
    run = simulate(lambda max_step: settling_deck(where, preset, stop, max_step), folder, "settling",
                   SETTLE_STEP.get(where.process, 2e-12))
    data = run.wave("settling")
    time = data["time"]
    ref_rises = edges(time, column(data, "v(ref)"), where)
    fb_rises = edges(time, column(data, "v(fb)"), where)
    paired, errors = loop.phase_errors(ref_rises, fb_rises, time[-1])
    current = column(data, "i(vsense)")
    charges = loop.cycle_charges(time, current, paired)
    settled = loop.zero_charge_error(errors, charges)
    turn = loop.last_sign_change(charges)
    if turn >= errors.size - loop.LOCK_CYCLES:
        raise SimError(f"the settling run crosses its static offset at cycle {turn + 1} of {errors.size}, so its "
                       f"last {loop.LOCK_CYCLES} cycles do not lie past it: run it longer")
    result = {
        "tail_error_ps": loop.lock_error_ps(errors),
        "residual_ps": loop.residual_ps(errors, settled),
        "crossing_cycle": turn + 1,
        "start_error_ps": loop.start_error_ps(errors),
        "settled_error_ps": settled * 1e12,
        "mean_error_ps": loop.settled_error(errors) * 1e12,
        "settling_ns": settling_time(paired, errors, settled),
        "fb_per_ref": loop.fb_per_ref_error(ref_rises, fb_rises, time[-1]),
        "overlap": overlap_width(time, column(data, "v(up)"), column(data, "v(dn)"), where.vdd / 2,
                                 paired[0] - PERIOD / 2, paired[-1] + PERIOD / 2),
    }
    result.update(loop.correction(time, current, paired, errors, settled, icp))
    return result, errors, (paired, errors, time, column(data, "v(vctrl)"))


# transistor run

def core_deck(where, preset, state, first_ref, stop, max_step):
    """The whole transistor loop from the drive top's operating point, the pump held until RESTART.

    rst frees the divider and pfd_clr the PFD at RESTART, as the controller does around a divider
    restart. The first ref edge comes at first_ref (none with None), and ref stays low before it.
    """
    text = f"* closed loop on transistors, {where.name}\n" + sim.header(where) + sim.netlist(ALL_CELLS)
    text += sim.include("circuits/rouqa_core.sp")
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n" + reference(first_ref) + codes(preset)
    text += level("en_vco", 1) + level("en_ilfd", 1)
    text += step("rst", 1, 0, RESTART) + step("hold", 1, 0, RESTART) + step("pfd_clr", 1, 0, RESTART)
    text += CORE_PORTS.format(top="rouqa_core") + LOADS
    start = {**state, "vctrl": preset.vctrl, "xcore.vc1": preset.vctrl, "xcore.xpfd.bu": where.vdd,
             "xcore.xpfd.bd": where.vdd}
    text += initial(start) + OPTIONS + f".tran 1p {stop:.6e} 0 {max_step:g}\n"
    # the pump current is what the filter capacitors take, since the VCO gate draws none
    saved = ("v(ref) v(fb) v(xcore.vp) v(xcore.vn) v(vctrl) i(vdd) @c.xcore.xfilter.c1[i] @c.xcore.xfilter.c2[i] "
             "v(xcore.up) v(xcore.dn)")
    text += sim.control(f"save {saved}", "run", f"wrdata core.txt {saved}") + ".end\n"
    return text


def vco_rises(data):
    return crossings(data["time"], column(data, "v(xcore.vp)") - column(data, "v(xcore.vn)"), 0.0, "rise")


def hold_figures(data):
    """fb drift a reference cycle over the last DRIFT_SPAN before RESTART, with the pump held, and the
    VCO's projected frequency change over the window."""
    rises = vco_rises(data)
    drift = loop.release_drift(rises, RESTART, DRIFT_SPAN, N, PERIOD)
    trend = loop.frequency_trend(wave.window(rises, RESTART - DRIFT_SPAN, RESTART), DRIFT_SPAN)
    return drift, trend * TRANSISTOR_CYCLES * PERIOD


def core_run(where, preset, state, wanted, folder, cycles=TRANSISTOR_CYCLES):
    """The transistor loop released with fb at the error wanted, for a number of reference cycles.

    A first run with the pump held and ref quiet finds the first fb edge after the divider restart,
    which does not depend on ref while the pump holds. The second run puts the first ref edge so that
    this fb edge meets it at the wanted error. A PFD that has seen a lone edge pairs every later fb
    edge with the wrong ref edge, so ref stays quiet until that first pair, and pfd_clr holds the PFD
    idle through the divider's start, whose operating point can put an fb edge into it. A VCO
    outside TRIM_TOLERANCE in the first run gets one Newton step on vctrl.
    """
    for attempt in range(2):
        # the divider's first edge comes 0.5 to 0.65 ns after the restart
        probe = simulate(lambda max_step: core_deck(where, preset, state, None, RESTART + PERIOD / 2, max_step),
                         folder / f"hold{attempt}", "core", core_step(where))
        data = probe.wave("core")
        drift, trend = hold_figures(data)
        print(f"# hold run {attempt}: vctrl {preset.vctrl:.5f} V, fb drift {drift * 1e12:+.4f} ps a cycle")
        if abs(drift) <= TRIM_TOLERANCE * PERIOD:
            break
        preset = replace(preset, vctrl=preset.vctrl + drift / PERIOD * F_VCO / preset.kvco)
    if abs(trend) > DRIFT_LIMIT:
        raise SimError(f"the loop top's VCO moves {trend * 100:+.4f} % over the window before release, "
                       f"against {DRIFT_LIMIT * 100:g} %")
    level = where.vdd / 2
    fb_rises = edges(data["time"], column(data, "v(fb)"), where)
    if np.any(fb_rises <= RESTART):
        raise SimError("hold run: fb rises while the divider rests")
    fb_rises = fb_rises[fb_rises > RESTART]
    if fb_rises.size < 1:
        raise SimError("hold run: fb does not rise within half a reference period of the divider restart")
    first = float(fb_rises[0]) - wanted
    stop = first + (cycles + 0.6) * PERIOD
    run = simulate(lambda max_step: core_deck(where, preset, state, first, stop, max_step), folder / "loop",
                   "core", core_step(where))
    data = run.wave("core")
    at = np.searchsorted(data["time"], RESTART)
    if column(data, "v(xcore.up)")[at] > level or column(data, "v(xcore.dn)")[at] > level:
        raise SimError("the PFD is not idle when the pump is released")
    return data, preset


def filter_values(where):
    """R, C1 and C2 of the loop filter cell at the corner, from the netlist that the bench simulates."""
    suffixes = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    values = {}
    for line in subckt_body("loopfilter").splitlines():
        words = line.split()
        if len(words) != 4 or words[0].lower() not in ("r1", "c1", "c2"):
            continue
        value = re.fullmatch(r"\{([0-9.]+(?:e[-+]?\d+)?)(meg|[kmunpf]?)\*(rscale|cscale)\}", words[3].lower())
        if not value or words[0].lower() in values:
            raise SimError(f"loopfilter: cannot read {line.strip()!r}")
        number, suffix, scale = value.groups()
        if scale != ("rscale" if words[0].lower() == "r1" else "cscale"):
            raise SimError(f"loopfilter: {words[0]} scales with {scale}")
        values[words[0].lower()] = float(number) * suffixes[suffix] * float(getattr(where, scale))
    if set(values) != {"r1", "c1", "c2"}:
        raise SimError(f"loopfilter: R1, C1 and C2 not all found ({', '.join(sorted(values)) or 'none'})")
    return values["r1"], values["c1"], values["c2"]


def core_figures(where, data, settled, icp, loop_model):
    """Figures of the transistor run; loop_model gives the linear model's error at each cycle from a start."""
    time = data["time"]
    rises = vco_rises(data)
    drift = loop.release_drift(rises, RESTART, DRIFT_SPAN, N, PERIOD)
    ref_rises = edges(time, column(data, "v(ref)"), where)
    ref_rises = ref_rises[ref_rises > RESTART]
    fb_rises = edges(time, column(data, "v(fb)"), where)
    fb_rises = fb_rises[fb_rises > RESTART]
    paired, errors = loop.phase_errors(ref_rises, fb_rises, time[-1])
    if paired.size < TRANSISTOR_CYCLES + 1:
        raise SimError(f"the transistor run holds {paired.size - 1} reference cycles, {TRANSISTOR_CYCLES} needed")
    current = column(data, "@c.xcore.xfilter.c1[i]") + column(data, "@c.xcore.xfilter.c2[i]")
    window = loop.WINDOW_CYCLES
    predicted = loop_model(errors[0] - settled, window)[-1]
    result = {
        "release_drift": drift,
        "count_error": loop.count_error(ref_rises, fb_rises, rises, N, time[-1]),
        "power_mw": loop.power_mw(time, -column(data, "i(vdd)"), where.vdd, paired),
        "start_error_ps": errors[0] * 1e12,
        "end_error_ps": errors[window - 1] * 1e12,
        "model_end_error_ps": (settled + predicted) * 1e12,
    }
    result.update(loop.correction(time, current, paired, errors, settled, icp, predicted=predicted, drift=drift))
    return result, errors


@dataclass
class Characterised:
    preset: Preset
    trimmed: Preset
    fitted: Preset
    drive: Drive
    icp: float
    kvco: float
    pump_ic: dict
    filter: tuple


def characterise(where, folder, clock):
    """Band, tuning row, ILFD code, trimmed vctrl, pump current and filter of the loop at this corner."""
    resistor, capacitor, shunt = filter_values(where)
    preset, counted = characterise_vco(where, folder / "vco")
    clock.book("vco")
    nodes = drive_nodes(where, preset, folder / "nodes")
    probe_nodes = drive_nodes(where, preset, folder / "probe_nodes", probe=True)
    low, high, probes = ilfd_window(where, preset, probe_nodes, folder / "ilfd")
    preset = replace(preset, code=(low + high) // 2, edges=(low, high))
    clock.book("ilfd")
    start = probes[min(probes, key=lambda code: (not probes[code].locked, abs(code - preset.code)))]
    trimmed, drive, runs = settle_and_trim(where, preset, nodes, start, folder / "trim")
    clock.book("trim")
    icp, pump_up, pump_ic = pump_state(where, trimmed, folder / "pump")
    clock.book("pump")
    # The tuning row of the VCO testbench is measured before the band bank settles, so the model is
    # scaled to the settled drive top's 6.4 GHz at the trimmed vctrl. The pump then works at the
    # transistor loop's own control voltage, and the linear model takes the local gain there.
    scale = F_VCO / float(np.interp(trimmed.vctrl, preset.volts, preset.freqs))
    slope = np.gradient(preset.freqs, preset.volts, edge_order=2)
    kvco = scale * float(np.interp(trimmed.vctrl, preset.volts, slope))
    fitted = replace(trimmed, freqs=preset.freqs * scale, kvco=kvco)

    print("# characterisation at this corner (schematic)")
    print("# bands counted at mid-range vctrl (GHz): "
          + ", ".join(f"{band}: {hz / 1e9:.4f}" for band, hz in sorted(counted.items())))
    print(f"band = {preset.band}")
    show("vctrl_preset_v", preset.vctrl)
    show("kvco_ghz_per_v", preset.kvco / 1e9)
    print("# ILFD probes under VCO drive (code: locked): "
          + ", ".join(f"{code}: {int(probe.locked)}" for code, probe in sorted(probes.items())))
    print(f"ilfd_code = {preset.code}")
    print(f"ilfd_lock_low_code = {low}")
    print(f"ilfd_lock_high_code = {high}")
    show("vctrl_trimmed_v", trimmed.vctrl)
    show("vco_drive_ghz", drive.vco_hz / 1e9, 7)
    print(f"trim_runs = {runs}")
    show("model_scale_pct", (scale - 1) * 100)
    show("kvco_lock_ghz_per_v", kvco / 1e9)
    show("icp_ua", icp * 1e6)
    show("filter_r_kohm", resistor / 1e3)
    show("filter_c1_pf", capacitor * 1e12)
    show("filter_c2_pf", shunt * 1e12)

    return Characterised(preset, trimmed, fitted, drive, icp, kvco, pump_ic, (resistor, capacitor, shunt))


def start_state(where, found, folder):
    """Node voltages that start the loop top: the drive top, the held pump and the divider at rest."""
    rest = divider_state(where, found.drive.state["xcore.div_in"] > where.vdd / 2, folder / "divider")
    return {**found.drive.state, **found.pump_ic, **rest}


def plot(trace, path, title, offset):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paired, errors, time, vctrl = trace
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(paired * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhline(offset * 1e12, color="gray", linestyle="--", linewidth=1, label="static offset")
    top.legend(loc="upper right")
    top.set_ylabel("t(fb) - t(ref) (ps)")
    top.grid(True, alpha=0.3)
    top.set_title(title)
    # one point a reference cycle, so the pump ripple does not hide the settling
    bins = np.floor(time / PERIOD).astype(int)
    counts = np.bincount(bins)
    keep = counts > 0
    mean_time = np.bincount(bins, time)[keep] / counts[keep]
    mean_vctrl = np.bincount(bins, vctrl)[keep] / counts[keep]
    bottom.plot(mean_time * 1e9, mean_vctrl * 1e3)
    bottom.set_ylabel("vctrl, cycle mean (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits file; signoff's when it runs the bench")
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--stop", type=float, help="length of the settling run (s), by default the corner's")
    parser.add_argument("--plot", help="PNG of the settling run's phase error and vctrl")
    parser.add_argument("--build", help="run folder under build/loop, by default the corner and wire multiplier")
    args = parser.parse_args()

    where = sim.corner(args.corner, {"wire_div": args.wire_div} if args.wire_div else None)
    folder = sim.ROOT / "build" / "loop" / (args.build or f"{where.name}_wire{where.wire_div:g}")
    stop = args.stop or SETTLE_STOP.get(where.process, 120e-9)
    clock = Clock()
    found = characterise(where, folder, clock)
    resistor, capacitor, shunt = found.filter
    trimmed, fitted, icp, kvco = found.trimmed, found.fitted, found.icp, found.kvco

    settle, settle_errors, trace = settling_run(where, fitted, icp, folder / "settling", stop)
    clock.book("settling")
    settled = settle["settled_error_ps"] * 1e-12
    print(f"# settling run of {stop * 1e9:g} ns: transistor bias, pfd, chargepump and loopfilter around the")
    print("# oscillator and dividers fitted to the VCO testbench at this corner (schematic and fitted model)")
    show("start_error_ps", settle["start_error_ps"])
    show("static_offset_ps", settle["settled_error_ps"])
    print(f"settle_crossing_cycle = {settle['crossing_cycle']}")
    show("settle_tail_error_ps", settle["tail_error_ps"])
    show("mean_error_ps", settle["mean_error_ps"])
    show("settle_residual_ps", settle["residual_ps"])
    if settle["settling_ns"] is None:
        print("# the settling run ends before the error stays within 2 ps of its static offset")
    else:
        show("settling_ns", settle["settling_ns"])
    show("settle_charge_share", settle["charge_share"])
    show("settle_move_share", settle["move_share"])
    print(f"settle_correction_sign = {settle['correction_sign']}")

    volts, sunk, vmid = pump_row(where, trimmed, folder / "pumprow")
    record = {"band": fitted.band, "code": fitted.code, "icp_code": ICP_CODE, "vco_v": fitted.volts.tolist(),
              "vco_f": fitted.freqs.tolist(), "vctrl": fitted.vctrl, "pump_v": volts.tolist(),
              "pump_dn": sunk.tolist(), "vmid": vmid, "filter": list(found.filter), "edges": list(fitted.edges),
              "pfd_reset": settle["overlap"], "errors": settle_errors.tolist()}
    modelled = real_model.trajectory(where, record, folder / "model")
    clock.book("model")
    print("# the real-number loop model (rouqa_loop_model) from the settling run's start, with the pump row, tuning")
    print("# row, filter and PFD overlap of this bench's own characterisation (model against the settling run)")
    show("rnm_pfd_reset_ps", settle["overlap"] * 1e12)
    show("rnm_start_error_ps", modelled[0] * 1e12)
    show("rnm_end_error_ps", modelled[-1] * 1e12)
    show("model_error_pct", loopmodel.trajectory_error_pct(settle_errors, modelled))

    state = start_state(where, found, folder)
    wanted = settled - START_OFFSET * (1 if settled > 0 else -1)
    data, released = core_run(where, trimmed, state, wanted, folder / "transistors")
    clock.book("transistors")
    loop_model = lambda offset, cycles: loopmodel.phase_step(resistor, capacitor, shunt, icp, kvco, N, offset,
                                                             cycles, PERIOD)
    core, core_errors = core_figures(where, data, settled, icp, loop_model)
    print(f"# transistor run: every block on transistors, {TRANSISTOR_CYCLES} reference cycles aimed to start at "
          f"{wanted * 1e12:.1f} ps (schematic); the model's end error is the linear model's from the same start")
    show("vctrl_release_v", released.vctrl)
    show("release_drift_ps", core["release_drift"] * 1e12)
    show("release_drift_pct", core["release_drift"] / PERIOD * 100)
    print(f"count_error = {core['count_error']}")
    show("transistor_start_error_ps", core["start_error_ps"])
    show("transistor_end_error_ps", core["end_error_ps"])
    show("model_end_error_ps", core["model_end_error_ps"])
    show("transistor_charge_share", core["charge_share"])
    show("transistor_model_share", core["model_share"])
    print(f"transistor_correction_sign = {core['correction_sign']}")
    show("power_mw", core["power_mw"])
    for part, seconds in clock.parts.items():
        print(f"cpu_{part}_s = {seconds:.0f}")
    print(f"cpu_s = {sum(clock.parts.values()):.0f}")
    if args.plot:
        plot(trace, args.plot, f"Settling run, {where.name}, 3.2 GHz (fitted oscillator, transistor pump)", settled)

    # the transistor run guards the lock figure
    loop.check_release_drift(core["release_drift"], PERIOD)
    loop.check_transistor_run(core["count_error"], core_errors, settled)
    print("# figures of the two runs together")
    show("lock_error_ps", loop.lock_figure_ps(settle_errors, settled))
    print(f"correction_sign = {min(core['correction_sign'], settle['correction_sign'])}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
