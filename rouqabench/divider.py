"""Testbench decks and lock searches for the injection-locked divider and its output buffers."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import quadrature, sim, wave

# Rates of the divider at 6.4, 5.6 and 4.8 GHz injection.
RATES_HZ = (6.4e9, 5.6e9, 4.8e9)
SETTLE_S = 6e-9
WINDOW_CYCLES = 16
CODES = 64

# The bias block sinks 20 uA at tt, proportional to vdd/R, through an NMOS mirror.
def reference_current(where):
    return 20e-6 * (where.vdd / 0.7) / where.rscale


def netlist_text(cells):
    """Cell text, so a bench can edit one device line in a copy."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    parts = []
    for cell in cells:
        path = sim.ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise sim.SimError(f"no circuit circuits/{cell}.sp")
        parts.append(path.read_text())
    return "\n".join(parts)


def offset_device(text, cell, device, delvt):
    """The netlist with delvtrand added to one device line of one cell."""
    block = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise sim.SimError(f"no subckt {cell} in the netlist")
    body, count = re.subn(rf"^({device}\s[^$\n]*?)(\s*\$.*)?$", rf"\1 delvtrand={delvt:g}\2", block.group(0),
                          count=1, flags=re.M | re.I)
    if count != 1:
        raise sim.SimError(f"no device {device} in {cell}")
    return text[:block.start()] + body + text[block.end():]


def drive(injection_hz, inject=True):
    """VCO tap model: opposite square waves through kit-sized inverters into the tap load."""
    period = 1 / injection_hz
    edge = 25e-12
    lines = [
        f"vsp sp 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge} {period})",
        f"vsn sn 0 pulse({{vdd}} 0 0 {edge} {edge} {period / 2 - edge} {period})",
        "Ntap1p tapp sp vdd vdd pmos_rvt l=20n nfin=3",
        "Ntap1n tapp sp 0 0 nmos_rvt l=20n nfin=3",
        "Ntap2p tapn sn vdd vdd pmos_rvt l=20n nfin=3",
        "Ntap2n tapn sn 0 0 nmos_rvt l=20n nfin=3",
        # stands for the VCO stage load, which slows the tap edges to about 25 ps
        "Ctapp tapp 0 {4f*cscale}",
        "Ctapn tapn 0 {4f*cscale}",
    ]
    return "\n".join(lines) + "\n", ("tapp tapn" if inject else "0 0")


def codes_text(code, en=1):
    if not 0 <= code < CODES:
        raise sim.SimError(f"code {code} outside 0..{CODES - 1}")
    lines = [f"ven en 0 {{vdd*{en}}}"]
    for bit in range(5, -1, -1):
        level = (code >> bit) & 1
        lines.append(f"vdac{bit} dac{bit}s 0 {{vdd*{level}}}")
        lines.append(f"rdac{bit} dac{bit}s dac{bit} 10k")
    return "\n".join(lines) + "\n"


# Lumped load of the four buffer inputs on each divider output: coupling cap, self-biased
# inverter and the next inverter, each four times one buffer's.
LUMPED = """.subckt inputs4 in vdd vss
C1 in a {40f*cscale}
R1 a b {50k*rscale}
N1 b a vdd vdd pmos_lvt l=20n nfin=8
N2 b a vss vss nmos_lvt l=20n nfin=8
N3 c b vdd vdd pmos_lvt l=20n nfin=8
N4 c b vss vss nmos_lvt l=20n nfin=8
.ends inputs4
"""

BUFFERS = """Xout_i ip in out_i vddbuf 0 outbuf
Xout_ib in ip out_ib vddbuf 0 outbuf
Xout_q qp qn out_q vddbuf 0 outbuf
Xout_qb qn qp out_qb vddbuf 0 outbuf
Xtap_i ip in tap_i vddbuf 0 outbuf
Xdum_ib in ip dum_ib vddbuf 0 outbuf
Xdum_q qp qn dum_q vddbuf 0 outbuf
Xdum_qb qn qp dum_qb vddbuf 0 outbuf
""" + "".join(f"Cload_{name} {name} 0 20f\n" for name in
              ("out_i", "out_ib", "out_q", "out_qb", "tap_i", "dum_ib", "dum_q", "dum_qb"))


def deck(where, code, injection_hz, stop, probes, buffers=False, inject=True, cells_text=None,
         folder=None, step=3e-12):
    """One divider run: VCO-like drive, code, and either the eight real buffers or their lumped inputs."""
    source, gates = drive(injection_hz, inject)
    if cells_text is not None:
        path = Path(folder) / "cells.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cells_text)
        cells = f".include {path.resolve()}\n"
    else:
        cells = sim.netlist(["ilfd", "outbuf"] if buffers else ["ilfd"])
    loads = BUFFERS if buffers else LUMPED + "".join(f"Xload_{n} {n} vdd 0 inputs4\n" for n in ("ip", "in", "qp", "qn"))
    text = f"* Rouqa divider testbench, code {code}, injection {injection_hz / 1e9:g} GHz\n"
    text += sim.header(where) + cells
    text += "vdd vdd 0 {vdd}\nvdddiv vdddiv 0 {vdd}\nvddbuf vddbuf 0 {vdd}\n"
    text += f"iref vdd nref {reference_current(where):.6g}\n"
    text += "Nbias_ref nref nref 0 0 nmos_lvt l=40n nfin=2\nNbias_out ib nref 0 0 nmos_lvt l=40n nfin=2\n"
    text += codes_text(code) + source
    text += f"Xdiv {gates} dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn vdddiv 0 ilfd\n"
    text += loads
    # a short kick so a free-running ring never waits on its metastable point
    text += "ikick 0 ip pulse(0 50u 20p 10p 10p 60p 1)\n"
    text += f".tran {step:g} {stop:g}\n.options method=trap\n"
    text += sim.control("run", "wrdata wave.txt " + " ".join(probes))
    return text


def run_divider(where, folder, code, injection_hz, inject=True, stop=None, buffers=False, probes=None,
                cells_text=None, step=2.5e-12):
    out_hz = injection_hz / 2
    stop = stop or SETTLE_S + (WINDOW_CYCLES + 2) / out_hz
    probes = probes or ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vdddiv)"]
    try:
        return sim.run(deck(where, code, injection_hz, stop, probes, buffers, inject, cells_text, folder, step),
                       folder, "divider")
    except sim.SimError as error:
        # The OSDI devices now and then stall trap at a coarse step; one retry at 1 ps is allowed
        # for that error alone.
        if "Timestep too small" not in str(error) or step <= 1e-12:
            raise
        return sim.run(deck(where, code, injection_hz, stop, probes, buffers, inject, cells_text, folder, 1e-12),
                       folder, "divider")


def differential_edges(run, plus="v(ip)", minus="v(in)", start=SETTLE_S):
    data = run.wave("wave")
    return wave.window(wave.crossings(data["time"], data[plus] - data[minus], 0.0, "rise"), start)


def free_running_hz(where, folder, code):
    # The window reaches down to about 0.25 GHz, which code 0 needs at ss.
    run = run_divider(where, folder, code, RATES_HZ[0], inject=False, stop=SETTLE_S + 6e-9)
    data = run.wave("wave")
    return wave.frequency(data["time"], data["v(ip)"] - data["v(in)"], 0.0, start=SETTLE_S / 2)


def is_locked(where, folder, code, injection_hz):
    edges = differential_edges(run_divider(where, folder, code, injection_hz))
    # a stalled or much slower output leaves too few edges, and it is not locked either
    if edges.size < WINDOW_CYCLES + 1:
        return False
    return quadrature.lock_state(edges[:WINDOW_CYCLES + 1], injection_hz, least=WINDOW_CYCLES)["locked"]


def start_code(codes, free_hz, target_hz):
    """Code whose free-running frequency meets the target, from the measured curve."""
    if np.any(np.diff(free_hz) <= 0):
        raise sim.SimError("free-running frequency does not rise with code")
    return int(round(np.interp(target_hz, free_hz, codes)))


def free_curve(where, folder, codes):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda code: free_running_hz(where, Path(folder) / f"free{code}", code), codes))


def search_edge(where, folder, injection_hz, locked_code, unlocked_code, steps=6):
    """Last locked code between a locked and an unlocked code, by a fixed number of halvings.

    Returns (edge, resolved): resolved is False when the fixed count ran out first.
    """
    good, bad = locked_code, unlocked_code
    for step in range(steps):
        if abs(bad - good) <= 1:
            break
        middle = (good + bad) // 2
        if is_locked(where, Path(folder) / f"s{step}", middle, injection_hz):
            good = middle
        else:
            bad = middle
    return good, abs(bad - good) <= 1


def lock_edges(where, folder, injection_hz, start_code):
    """Low and high lock edges in code, searched outward from a locked start code in parallel."""
    folder = Path(folder)
    if not is_locked(where, folder / "start", start_code, injection_hz):
        raise sim.SimError(f"start code {start_code} is not locked at {injection_hz / 1e9:g} GHz")
    with ThreadPoolExecutor(2) as pool:
        low = pool.submit(search_edge_outward, where, folder / "low", injection_hz, start_code, 0)
        high = pool.submit(search_edge_outward, where, folder / "high", injection_hz, start_code, CODES - 1)
        return low.result(), high.result()


def search_edge_outward(where, folder, injection_hz, start_code, end_code):
    """Edge toward end_code; when end_code itself locks the edge is the end of the range."""
    folder = Path(folder)
    if is_locked(where, folder / "end", end_code, injection_hz):
        return end_code, False
    edge, resolved = search_edge(where, folder, injection_hz, start_code, end_code)
    return edge, resolved


def search_range(where, folder, code, injection_hz, sign, widest_pct=64.0, steps=6):
    """Widest locked injection offset on one side, in percent, by a fixed number of halvings.

    Returns (offset, capped): capped is True when the widest offset tried still locks.
    """
    def locked_at(percent, name):
        return is_locked(where, Path(folder) / name, code, injection_hz * (1 + sign * percent / 100))

    if locked_at(widest_pct, "widest"):
        return sign * widest_pct, True
    good, bad = 0.0, widest_pct
    for step in range(steps):
        middle = (good + bad) / 2
        if locked_at(middle, f"s{step}"):
            good = middle
        else:
            bad = middle
    return sign * good, False


def lock_range(where, folder, code, injection_hz):
    """Lock range in percent of the injection frequency below and above it, both sides in parallel."""
    folder = Path(folder)
    with ThreadPoolExecutor(2) as pool:
        low = pool.submit(search_range, where, folder / "low", code, injection_hz, -1)
        high = pool.submit(search_range, where, folder / "high", code, injection_hz, +1)
        return low.result(), high.result()
