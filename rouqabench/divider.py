"""Testbench decks and lock searches for the injection-locked divider and its output buffers."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import quadrature, sim, wave

# Rates of the divider at 6.4, 5.6 and 4.8 GHz injection.
RATES_HZ = (6.4e9, 5.6e9, 4.8e9)
SETTLE_S = 6e-9
START_S = 0.3e-9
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


# VCO tap: the ring's starved ground (low level, V) at each process, and the 0 to 100 % edge times
# as fractions of the VCO period. Measured on the transistor VCO at its 4.8, 5.6 and 6.4 GHz
# landings with two injector loads (low level tt 0.240 to 0.249 V, ss 0.229 to 0.233 V, ff 0.265
# to 0.276 V; rise 0.18 to 0.22, fall 0.17 to 0.18 of the period).
TAP_LOW_V = {"tt": 0.245, "ss": 0.230, "ff": 0.270}
TAP_RISE = 0.21
TAP_FALL = 0.175
TAP_OHMS = 200
TAP_NODE_F = 5e-15
# A ring that sits still can still cross zero on a few millivolts; it is not dividing.
MIN_SWING_V = 0.1


def tap_low(where):
    if where.process not in TAP_LOW_V:
        raise sim.SimError(f"no VCO tap level for process {where.process!r}")
    return TAP_LOW_V[where.process]


def drive(where, injection_hz, inject=True, skew=0.0, start=0.0):
    """Copy of the VCO tap: opposite trapezoids from the starved ground to vdd through a source resistance.

    skew delays vn against vp, and start delays both, in seconds. Without injection both gates rest at
    the tap's low level.
    """
    period = 1 / injection_hz
    low = tap_low(where)
    rise, fall = TAP_RISE * period, TAP_FALL * period
    # high time at mid-swing is half a period
    width = period / 2 - (rise + fall) / 2
    if inject:
        sources = [f"vsp sp 0 pulse({low} {{vdd}} {start:.6e} {rise:.5e} {fall:.5e} {width:.5e} {period:.6e})",
                   f"vsn sn 0 pulse({low} {{vdd}} {start + period / 2 + skew:.6e} {rise:.5e} {fall:.5e} {width:.5e} {period:.6e})"]
    else:
        sources = [f"vsp sp 0 {low}", f"vsn sn 0 {low}"]
    lines = sources + [f"Rsp sp vp {TAP_OHMS}", f"Rsn sn vn {TAP_OHMS}",
                       f"Cvp vp 0 {TAP_NODE_F:g}", f"Cvn vn 0 {TAP_NODE_F:g}"]
    return "\n".join(lines) + "\n", "vp vn"


def vco_drive(band, vctrl):
    """The transistor VCO at a fixed band and control voltage, as the injection source."""
    if not 0 <= band < 16:
        raise sim.SimError(f"band {band} outside 0..15")
    lines = [f"vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(3, -1, -1)]
    lines += [f"vctl vctrl 0 {vctrl:.5f}", "venvco envco 0 {vdd}",
              "xvco vctrl band3 band2 band1 band0 envco vp vn vdd 0 vco",
              # the ring has a balanced operating point, so a short kick starts it
              "vkickvco kickvco 0 pulse(0 {vdd} 60p 20p 20p 100p 1 1)", "Rkickvco kickvco vp 20k"]
    return "\n".join(lines) + "\n", "vp vn"


def codes_text(code, en=1):
    if not 0 <= code < CODES:
        raise sim.SimError(f"code {code} outside 0..{CODES - 1}")
    lines = [f"ven en 0 {{vdd*{en}}}"]
    for bit in range(5, -1, -1):
        level = (code >> bit) & 1
        lines.append(f"vdac{bit} dac{bit}s 0 {{vdd*{level}}}")
        lines.append(f"rdac{bit} dac{bit}s dac{bit} 10k")
    return "\n".join(lines) + "\n"


# Lumped load of the three buffer inputs on each divider output: coupling cap, self-biased
# inverter and the next inverter, each three times one buffer's.
LUMPED = """.subckt inputs3 in vdd vss
C1 in a {30f*cscale}
R1 a b {67k*rscale}
N1 b a vdd vdd pmos_lvt l=20n nfin=6
N2 b a vss vss nmos_lvt l=20n nfin=6
N3 c b vdd vdd pmos_lvt l=20n nfin=6
N4 c b vss vss nmos_lvt l=20n nfin=6
.ends inputs3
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
         folder=None, step=3e-12, skew=0.0, source=None, options=""):
    """One divider run: VCO tap drive, code, and either the eight real buffers or their lumped inputs.

    source is (text, gates) of another injection source, such as vco_drive, and options is added to the
    deck's .options line.
    """
    # The ring starts free-running from the kick before the tap moves: an injector that shorts the
    # outputs during the kick would leave a noiseless ring on its balanced point.
    start = math.ceil(START_S * injection_hz) / injection_hz
    source_text, gates = source or drive(where, injection_hz, inject, skew, start)
    if cells_text is not None:
        path = Path(folder) / "cells.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cells_text)
        cells = f".include {path.resolve()}\n"
    else:
        names = ["ilfd", "outbuf"] if buffers else ["ilfd"]
        cells = sim.netlist(names + (["vco"] if source else []))
    loads = BUFFERS if buffers else LUMPED + "".join(f"Xload_{n} {n} vdd 0 inputs3\n" for n in ("ip", "in", "qp", "qn"))
    text = f"* Rouqa divider testbench, code {code}, injection {injection_hz / 1e9:g} GHz\n"
    text += sim.header(where) + cells
    text += "vdd vdd 0 {vdd}\nvdddiv vdddiv 0 {vdd}\nvddbuf vddbuf 0 {vdd}\n"
    text += f"iref vdd nref {reference_current(where):.6g}\n"
    text += "Nbias_ref nref nref 0 0 nmos_lvt l=40n nfin=2\nNbias_out ib nref 0 0 nmos_lvt l=40n nfin=8\n"
    text += codes_text(code) + source_text
    text += f"Xdiv {gates} dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn vdddiv 0 ilfd\n"
    text += loads
    # a short kick so a free-running ring never waits on its metastable point
    text += "ikick 0 ip pulse(0 50u 20p 10p 10p 60p 1)\n"
    text += f".tran {step:g} {stop:g}\n.options method=trap{options}\n"
    text += sim.control("run", "wrdata wave.txt " + " ".join(probes))
    return text


def run_divider(where, folder, code, injection_hz, inject=True, stop=None, buffers=False, probes=None,
                cells_text=None, step=2.5e-12, skew=0.0, source=None):
    out_hz = injection_hz / 2
    stop = stop or SETTLE_S + (WINDOW_CYCLES + 2) / out_hz
    probes = probes or ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vdddiv)"]

    def attempt(max_step, options=""):
        return sim.run(deck(where, code, injection_hz, stop, probes, buffers, inject, cells_text, folder, max_step,
                            skew, source, options), folder, "divider")

    try:
        return attempt(step)
    except sim.SimError as error:
        # The OSDI devices now and then stall trap at a coarse step, and at -40 C the operating point
        # can fail too, so that error alone is retried at 1 ps and then with a 10 GOhm shunt.
        if "timestep too small" not in str(error).lower():
            raise
    if step > 1e-12:
        try:
            return attempt(1e-12)
        except sim.SimError:
            pass
    return attempt(min(step, 1e-12), " rshunt=1e10")


def differential_edges(run, plus="v(ip)", minus="v(in)", start=SETTLE_S):
    data = run.wave("wave")
    return wave.window(wave.crossings(data["time"], data[plus] - data[minus], 0.0, "rise"), start)


def free_running_hz(where, folder, code):
    """Free-running output frequency; a ring that sits still (no swing, no edges) gives 0."""
    # The window reaches down to about 0.25 GHz with three edges, which code 0 needs at ss. At ss,
    # 0.665 V and -40 C code 2 runs at about 0.21 GHz, so one period is enough there.
    run = run_divider(where, folder, code, RATES_HZ[0], inject=False, stop=SETTLE_S + 6e-9)
    data = run.wave("wave")
    start = SETTLE_S / 2
    if differential_swing(run, start) < MIN_SWING_V:
        return 0.0
    return wave.frequency(data["time"], data["v(ip)"] - data["v(in)"], 0.0, start=start, least=2)


def differential_swing(run, start=SETTLE_S):
    """Peak-to-peak of ip - in after start, in volts."""
    data = run.wave("wave")
    keep = data["time"] >= start
    if not np.any(keep):
        raise sim.SimError("no samples after the settling time")
    value = data["v(ip)"][keep] - data["v(in)"][keep]
    return float(value.max() - value.min())


def locked_run(run, injection_hz):
    """Lock decision on one run: enough edges, a real swing, and lock_state on the edges."""
    edges = differential_edges(run)
    # a stalled or much slower output leaves too few edges, and it is not locked either
    if edges.size < WINDOW_CYCLES + 1 or differential_swing(run) < MIN_SWING_V:
        return False
    return quadrature.lock_state(edges[:WINDOW_CYCLES + 1], injection_hz, least=WINDOW_CYCLES)["locked"]


def is_locked(where, folder, code, injection_hz, source=None):
    return locked_run(run_divider(where, folder, code, injection_hz, source=source), injection_hz)


def phase_edges(run, start=SETTLE_S):
    """Rising crossings of I, Q, IB and QB, taken differentially at the divider outputs."""
    data = run.wave("wave")
    pairs = (("v(ip)", "v(in)"), ("v(qp)", "v(qn)"), ("v(in)", "v(ip)"), ("v(qn)", "v(qp)"))
    return [wave.window(wave.crossings(data["time"], data[plus] - data[minus], 0.0, "rise"), start)
            for plus, minus in pairs]


def spacings(run, injection_hz):
    """The four I/Q spacings in degrees of a locked run; an unlocked run fails."""
    if not locked_run(run, injection_hz):
        raise sim.SimError(f"{run.folder}: the divider is not locked, so its spacings mean nothing")
    return np.asarray(quadrature.quadrature_error(*phase_edges(run))[1])


def cell_devices(text, cell="ilfd"):
    """Transistor instance names of one subcircuit, in netlist order."""
    block = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise sim.SimError(f"no subckt {cell} in the netlist")
    names = re.findall(r"^(N\w+)\s", block.group(0), re.M | re.I)
    if not names:
        raise sim.SimError(f"no transistor in {cell}")
    return names


def offset_all(text, cell, sigma, seed):
    """The netlist with a delvtrand drawn from N(0, sigma) on every transistor of one cell."""
    draws = np.random.default_rng(seed).normal(0.0, sigma, len(cell_devices(text, cell)))
    for device, delvt in zip(cell_devices(text, cell), draws):
        text = offset_device(text, cell, device, float(delvt))
    return text


def root_sum(shifts):
    """Root sum of squares of per-device spacing shifts, worst spacing first.

    shifts maps a device to its four spacing shifts in degrees. Returns the root sum of the worst
    spacing, that spacing's index, the device with the largest single shift and that shift.
    """
    if not shifts:
        raise sim.SimError("no device shifts to sum")
    table = np.asarray([np.asarray(value, dtype=float) for value in shifts.values()])
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise sim.SimError("every device needs four finite spacing shifts")
    sums = np.sqrt(np.sum(table ** 2, axis=0))
    worst = int(np.argmax(sums))
    names = list(shifts)
    largest = int(np.argmax(np.max(np.abs(table), axis=1)))
    row = table[largest]
    return float(sums[worst]), worst, names[largest], float(row[np.argmax(np.abs(row))])


def start_code(codes, free_hz, target_hz):
    """Code whose free-running frequency meets the target, from the running part of the measured curve.

    Codes at which the ring sits still (0 Hz) may only lead the curve.
    """
    codes = np.asarray(codes)
    free_hz = np.asarray(free_hz, dtype=float)
    running = free_hz > 0
    if running.sum() < 2 or np.any(running[:-1] & ~running[1:]):
        raise sim.SimError("the ring runs at fewer than two codes, or stops again above a running code")
    if np.any(np.diff(free_hz[running]) <= 0):
        raise sim.SimError("free-running frequency does not rise with code")
    return int(round(np.interp(target_hz, free_hz[running], codes[running])))


def free_curve(where, folder, codes):
    with ThreadPoolExecutor(sim.workers(2)) as pool:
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
    with ThreadPoolExecutor(sim.workers(2)) as pool:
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
    with ThreadPoolExecutor(sim.workers(2)) as pool:
        low = pool.submit(search_range, where, folder / "low", code, injection_hz, -1)
        high = pool.submit(search_range, where, folder / "high", code, injection_hz, +1)
        return low.result(), high.result()


def lock_range_fast(where, folder, code, injection_hz, widest_pct=48.0, steps=5):
    """lock_range with a narrower first try and fewer halvings, for the testbench's default run."""
    folder = Path(folder)
    with ThreadPoolExecutor(sim.workers(2)) as pool:
        low = pool.submit(search_range, where, folder / "low", code, injection_hz, -1, widest_pct, steps)
        high = pool.submit(search_range, where, folder / "high", code, injection_hz, +1, widest_pct, steps)
        return low.result(), high.result()


def find_edge(where, folder, injection_hz, locked_code, guess, direction, limit=10):
    """Last locked code on one side of a locked code, starting the search at a guess.

    direction is -1 for the low edge and +1 for the high edge. The search walks from the guess in
    growing steps until it holds a locked and an unlocked code, then halves between them, with at most
    limit lock runs. Returns (edge, found): found is False when the end of the code range still locks
    or the count ran out first.
    """
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    folder = Path(folder)
    end = 0 if direction < 0 else CODES - 1
    runs = 0

    def locked(code):
        nonlocal runs
        runs += 1
        return is_locked(where, folder / f"c{code}", code, injection_hz)

    def beyond(code, other):
        return (code - other) * direction > 0

    guess = min(max(int(guess), 0), CODES - 1)
    if not beyond(guess, locked_code):
        guess = locked_code + direction
    good, bad = locked_code, None
    step = 1
    if beyond(guess, end) or guess == end:
        guess = end
    if locked(guess):
        good = guess
        while bad is None:
            if good == end:
                return end, False
            probe = good + direction * step
            if beyond(probe, end):
                probe = end
            if runs >= limit:
                return good, False
            if locked(probe):
                good = probe
                step *= 2
            else:
                bad = probe
    else:
        bad = guess
        while abs(bad - good) > 1:
            probe = bad - direction * step
            if not beyond(probe, good):
                break
            if runs >= limit:
                return good, False
            if locked(probe):
                good = probe
                break
            bad = probe
            step *= 2
    while abs(bad - good) > 1:
        if runs >= limit:
            return good, False
        middle = (good + bad) // 2
        if locked(middle):
            good = middle
        else:
            bad = middle
    return good, True


def code_at(codes, free_hz, target_hz):
    """Code, as a real number, at which the measured free-running curve reaches the target."""
    codes = np.asarray(codes, dtype=float)
    free_hz = np.asarray(free_hz, dtype=float)
    running = free_hz > 0
    if running.sum() < 2 or np.any(np.diff(free_hz[running]) <= 0):
        raise sim.SimError("the free-running curve needs two or more running codes, rising with code")
    return float(np.interp(target_hz, free_hz[running], codes[running]))


def free_at(codes, free_hz, code):
    """Free-running frequency at a code, interpolated on the measured curve."""
    return float(np.interp(code, np.asarray(codes, dtype=float), np.asarray(free_hz, dtype=float)))


# Quarter turn of the cell: I to Q, Q to IB, and the two tap phases exchanged.
TURN = {"ip": "qp", "qp": "in", "in": "qn", "qn": "ip", "vp": "vn", "vn": "vp"}


def _device_keys(text, cell):
    block = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise sim.SimError(f"no subckt {cell} in the netlist")
    keys = {}
    for line in block.group(0).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("N"):
            continue
        if len(words) < 6:
            raise sim.SimError(f"device line too short: {line.strip()}")
        name, drain, gate, source, bulk = words[:5]
        rest = " ".join(sorted(words[5:]))
        keys[name] = (frozenset((drain, source)), gate, bulk, rest)
    if not keys:
        raise sim.SimError(f"no transistor in {cell}")
    return keys


def injectors(text, cell="ilfd"):
    """Transistors gated by a tap phase."""
    return [name for name, key in _device_keys(text, cell).items() if key[1] in ("vp", "vn")]


def orbits(text, cell="ilfd"):
    """Transistors grouped by the quarter turn of the ring, each orbit in turn order from its first device.

    A device the turn leaves in place is an orbit of its own. A device whose image is missing fails,
    because the cell is then not symmetric and every device needs its own run.
    """
    keys = _device_keys(text, cell)
    lookup = {}
    for name, key in keys.items():
        if key in lookup:
            raise sim.SimError(f"{name} and {lookup[key]} are the same device twice")
        lookup[key] = name

    def image(name):
        terminals, gate, bulk, rest = keys[name]
        turned = (frozenset(TURN.get(net, net) for net in terminals), TURN.get(gate, gate), TURN.get(bulk, bulk), rest)
        if turned not in lookup:
            raise sim.SimError(f"{name} has no image under the quarter turn")
        return lookup[turned]

    seen, groups = set(), []
    for name in keys:
        if name in seen:
            continue
        group = [name]
        while len(group) <= 4:
            following = image(group[-1])
            if following == name:
                break
            group.append(following)
        if len(group) not in (1, 2, 4):
            raise sim.SimError(f"{name} has an orbit of {len(group)} devices")
        seen.update(group)
        groups.append(group)
    return groups


def orbit_shifts(groups, measured):
    """Spacing shifts of every device from those of the first device of each orbit.

    The k-th image of a device moves the spacings of the device turned k places. A device the turn
    leaves in place moves every spacing alike, and the spacings sum to a full period, so it moves none.
    """
    shifts = {}
    for group in groups:
        if len(group) == 1:
            shifts[group[0]] = np.zeros(4)
            continue
        if group[0] not in measured:
            raise sim.SimError(f"no run of {group[0]}")
        first = np.asarray(measured[group[0]], dtype=float)
        for turn, name in enumerate(group):
            shifts[name] = np.roll(first, turn)
    return shifts


def buffer_edges(run, start=SETTLE_S):
    """Rising edges of I, Q, IB and QB as AC-coupled buffers take them.

    Each output is taken at its own mean over whole output periods, and the edge of a pair is the
    mean of its rising half and its falling half, nearest to the differential edge.
    """
    data = run.wave("wave")
    time = data["time"]
    marks = differential_edges(run, start=start)
    if marks.size < 3:
        raise sim.SimError("too few output periods for the buffer view")
    period = float(np.mean(np.diff(marks)))
    keep = (time >= marks[0]) & (time <= marks[-1])
    levels = {}
    for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"):
        levels[node] = float(np.trapezoid(data[node][keep], time[keep]) / (marks[-1] - marks[0]))

    def half(node, edge):
        return wave.crossings(time, data[node], levels[node], edge)

    result = []
    for (plus, minus), marks_of in zip((("v(ip)", "v(in)"), ("v(qp)", "v(qn)"), ("v(in)", "v(ip)"), ("v(qn)", "v(qp)")),
                                       phase_edges(run, start)):
        ups, downs = half(plus, "rise"), half(minus, "fall")
        if ups.size == 0 or downs.size == 0:
            raise sim.SimError(f"{plus} or {minus} never crosses its mean")
        edges = []
        for mark in marks_of:
            up = ups[np.argmin(np.abs(ups - mark))]
            down = downs[np.argmin(np.abs(downs - mark))]
            if abs(up - mark) > period / 4 or abs(down - mark) > period / 4:
                raise sim.SimError(f"{plus} and {minus} do not cross their means near the differential edge")
            edges.append((up + down) / 2)
        result.append(np.asarray(edges))
    return result


def buffer_spacings(run, injection_hz):
    """The four I/Q spacings in degrees of a locked run, from buffer_edges."""
    if not locked_run(run, injection_hz):
        raise sim.SimError(f"{run.folder}: the divider is not locked, so its spacings mean nothing")
    return np.asarray(quadrature.quadrature_error(*buffer_edges(run))[1])
