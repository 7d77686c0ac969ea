"""Mismatched cell copies, lock-edge searches and quadrature figures for the divider-and-buffer bench."""

import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import quadrature, sim, wave
from .sim import SimError

OUTPUTS = ("i", "q", "ib", "qb")
CODES = 64


# netlist copies

@dataclass
class Subckt:
    name: str
    header: str
    lines: list = field(default_factory=list)
    nested: dict = field(default_factory=dict)


def logical_lines(text):
    """Netlist lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SimError("a netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Top-level subcircuits by lower-case name, nested definitions kept inside their parent."""
    top = {}
    stack = []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            parts = line.split()
            if len(parts) < 2:
                raise SimError(f"subcircuit without a name: {line!r}")
            stack.append(Subckt(parts[1].lower(), line))
        elif word == ".ends":
            if not stack:
                raise SimError(f"{line!r} closes no subcircuit")
            done = stack.pop()
            (stack[-1].nested if stack else top)[done.name] = done
        elif stack:
            stack[-1].lines.append(line)
    if stack:
        raise SimError(f"subcircuit {stack[-1].name} has no .ends")
    return top


def _instance_target(words):
    """Index of the subcircuit name in an X line: the last word that is not a parameter."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise SimError(f"instance {words[0]} names no subcircuit")


def copy_cell(cell, new_name, scope, offset, path, places):
    """Text of a renamed copy of cell, with a renamed copy of every subcircuit it instantiates.

    Every N (transistor) line gets delvtrand=offset(path/device), so each instance of each level
    has offsets of its own. A copied child is placed where its definition was (inside its parent
    when it was nested there), so it still sees that parent's parameters. scope maps visible names
    to (definition, owner) and places maps an owner to the list its copies go in, None being the
    top level. Returns (text, device paths).
    """
    inner = []
    local = {**scope, **{name: (child, id(cell)) for name, child in cell.nested.items()}}
    places = {**places, id(cell): inner}
    header = cell.header.split()
    header[1] = new_name
    body, devices = [], []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            if any(word.lower().startswith("delvtrand") for word in words):
                raise SimError(f"{path}/{words[0]} already carries delvtrand")
            device = f"{path}/{words[0]}"
            body.append(f"{line} delvtrand={offset(device):.6g}")
            devices.append(device)
        elif kind == "m":
            raise SimError(f"{path}/{words[0]} is an M line; the kit's transistors are N lines")
        elif kind == "x":
            index = _instance_target(words)
            if words[index].lower() not in local:
                raise SimError(f"{path}/{words[0]} uses {words[index]}, which is not defined")
            child, owner = local[words[index].lower()]
            child_name = f"{new_name}__{words[0].lower()}"
            text, used = copy_cell(child, child_name, local, offset, f"{path}/{words[0]}", places)
            places[owner].append(text)
            devices += used
            words[index] = child_name
            body.append(" ".join(words))
        else:
            body.append(line)
    return "\n".join([" ".join(header), *inner, *body, f".ends {new_name}"]) + "\n", devices


def input_load(cell, inputs, supplies=("vdd", "vss")):
    """The part of a flat cell that loads its inputs: the passive network on the inputs and the transistors
    whose gates sit on it, with the passives among the nets those transistors touch.

    For the output buffer this keeps the coupling capacitors, the self-bias resistors, the first stage
    and the gates of the second stage, and drops the rest of the chain.
    """
    ports = {port.lower() for port in cell.header.split()[2:]}
    for port in (*inputs, *supplies):
        if port.lower() not in ports:
            raise SimError(f"{cell.name} has no port {port}")
    supply = {net.lower() for net in supplies}
    passives, devices = [], []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rc":
            passives.append((line, {words[1].lower(), words[2].lower()}))
        elif kind == "n":
            devices.append((line, words[1:5]))
        elif kind == "x":
            raise SimError(f"{cell.name}/{words[0]}: the input load of a cell with instances is not supported")
        elif kind != ".":
            raise SimError(f"{cell.name}/{words[0]}: unknown line in the input load")
    if cell.nested:
        raise SimError(f"{cell.name}: the input load of a cell with nested subcircuits is not supported")

    # nets joined to an input through resistors and capacitors
    reached = {net.lower() for net in inputs}
    grown = True
    while grown:
        grown = False
        for _, nets in passives:
            inside = nets - supply
            if inside & reached and not inside <= reached:
                reached |= inside
                grown = True

    kept_devices = [line for line, terminals in devices if terminals[1].lower() in reached]
    touched = set(reached)
    for line in kept_devices:
        touched |= {word.lower() for word in line.split()[1:5]}
    kept_passives = [line for line, nets in passives if nets - supply <= touched]
    if not kept_devices:
        raise SimError(f"{cell.name}: no transistor has its gate on the inputs {', '.join(inputs)}")
    other = [line for line in cell.lines if line.split()[0][0] == "."]
    return Subckt(cell.name, cell.header, [*other, *kept_passives, *kept_devices])


def instance_copies(text, instances, offset):
    """Renamed copies of cells for each instance.

    instances maps copy name to (cell, instance path), or to (cell, instance path, inputs) for a copy
    that holds only the input load of the cell (input_load). A device keeps its path and its offset
    in either copy.
    """
    cells = parse(text)
    scope = {name: (cell, None) for name, cell in cells.items()}
    hoisted, parts, devices = [], [], []
    for new_name, (cell, path, *inputs) in instances.items():
        if cell.lower() not in cells:
            raise SimError(f"no subcircuit {cell} in the netlist")
        source = cells[cell.lower()]
        if inputs:
            source = input_load(source, inputs[0])
        part, used = copy_cell(source, new_name, scope, offset, path, {None: hoisted})
        parts.append(part)
        devices += used
    return "\n".join(hoisted + parts), devices


def seeded_offsets(sample, sigma):
    """delvtrand of each device path for one sample: the same path and seed give the same value."""
    def offset(path):
        key = zlib.crc32(path.lower().encode())
        return float(sigma * np.random.default_rng([int(sample), key]).standard_normal())
    return offset


def no_offsets(path):
    return 0.0


# runs

_MEASURE_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", re.M | re.I)
_MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s", re.I)


def measured_figures(log):
    """Figures of an ngspice log whose only errors are failed measures, and the names of those measures.

    Any other error in the log fails.
    """
    failed = {word.lower() for word in _MEASURE_FAILED.findall(log)}
    kept = []
    for line in log.splitlines():
        match = _MEASURE_ERROR.match(line)
        if (match and match.group(1).lower() in failed) or _MEASURE_FAILED.match(line):
            continue
        kept.append(line)
    rest = "\n".join(kept)
    other = sim._FAILED.search(rest)
    if other:
        raise SimError(f"ngspice reported {other.group(0)!r}")
    return {key.lower(): float(value) for key, value in sim._FIGURE.findall(rest)}, failed


def run(deck, folder, name):
    """sim.run, except that a measure that fails is left out of the figures instead of failing the run.

    A figure that a caller reads must then be checked for presence, which edges() does.
    """
    try:
        return sim.run(deck, folder, name)
    except SimError as error:
        log_path = Path(folder) / f"{name}.log"
        code = re.search(r"ngspice failed \((-?\d+)\)", str(error))
        if not log_path.is_file() or not code or int(code.group(1)) != 0:
            raise
        log = log_path.read_text()
        try:
            figures, failed = measured_figures(log)
        except SimError as other:
            raise SimError(f"{error} ({other})") from None
        if not failed:
            raise
        return sim.Run(Path(folder), name, log, figures)


# figures from measured edges

def edges(figures, stem, count, where="run", span=None):
    """Edge times stem1..stemN from the figures; a missing, disordered or out-of-run one fails.

    span (start, stop) is the part of the run the edges were measured in.
    """
    values = []
    for index in range(1, count + 1):
        key = f"{stem}{index}"
        if key not in figures:
            raise SimError(f"{where}: no measure {key}")
        values.append(figures[key])
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise SimError(f"{where}: edges {stem}1..{count} are not finite and rising")
    if span is not None and (values[0] < span[0] or values[-1] > span[1]):
        raise SimError(f"{where}: edges {stem}1..{count} lie outside {span[0]:.4g} to {span[1]:.4g} s")
    return values


def duty_pct(rises, falls):
    """Mean high time over mean period, from whole periods between the given rising edges."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise SimError("duty needs two or more rising edges")
    return 100.0 * wave.high_fraction(rises, falls)


def lock_test(figures, injection_hz, count, span=None):
    """Lock state of the divider in the lock window; missing edges mean a stalled or slow divider."""
    if any(f"lock{index}" not in figures for index in range(1, count + 1)):
        return {"locked": False, "period_error": float("inf"), "drift": float("inf")}
    found = edges(figures, "lock", count, "lock window", span)
    return quadrature.lock_state(found, injection_hz, least=count)


def doubtful(state, period_tolerance=0.01, drift_tolerance=0.02):
    """Whether a lock verdict lies near its limits and needs a longer run.

    Near a lock edge the ring pulls in slowly, and outside it beats slowly, so a short window can read
    either way: locked with a period error or drift over half its tolerance, or unlocked with a period
    error under three times its tolerance.
    """
    if state["locked"]:
        return state["period_error"] > period_tolerance / 2 or state["drift"] > drift_tolerance / 2
    return state["period_error"] < 3 * period_tolerance


def window(figures, name, injection_hz, count, where="run", span=None, drift_tolerance=0.02):
    """Quadrature, duty and lock of the four buffered outputs in one measurement window.

    Lock is judged over every edge of the window, so a slow beat shows up as phase drift across it.
    """
    rises = {out: edges(figures, f"{name}_{out}_rise", count, where, span) for out in OUTPUTS}
    falls = {out: edges(figures, f"{name}_{out}_fall", count, where, span) for out in OUTPUTS}
    locks = {out: quadrature.lock_state(rises[out], injection_hz, drift_tolerance=drift_tolerance, least=count)
             for out in OUTPUTS}
    result = {"locked": all(state["locked"] for state in locks.values()), "locks": locks,
              "drift_deg": 360.0 * max(state["drift"] for state in locks.values())}
    if not result["locked"]:
        return result
    worst, spacings = quadrature.quadrature_error(*(rises[out] for out in OUTPUTS))
    result.update(quad_deg=abs(worst), signed_deg=worst, spacings=spacings,
                  duty={out: duty_pct(rises[out], falls[out]) for out in OUTPUTS})
    return result


def code_read(figures, name, vdd, bits=6):
    """Tail code that the divider saw in a window, from the DAC input levels the deck measured there."""
    code = 0
    for bit in range(bits):
        key = f"{name}_dac{bit}"
        if key not in figures:
            raise SimError(f"no measure {key}")
        level = figures[key] / vdd
        if 0.2 < level < 0.8 or not np.isfinite(level):
            raise SimError(f"{key} reads {figures[key]:.4g} V, neither low nor high")
        code += int(level >= 0.8) << bit
    return code


def worst_of(samples):
    """Worst quadrature error and duty extremes over sample results (dicts with quad_deg and duty)."""
    if not samples:
        raise SimError("no samples")
    quad = max(sample["quad_deg"] for sample in samples)
    duties = [value for sample in samples for value in sample["duty"].values()]
    return {"quad_deg": quad, "duty_min": min(duties), "duty_max": max(duties)}


def sample_failures(result, codes=CODES):
    """Why a searched and measured sample fails: a lock window that reaches the end of the code range, a
    centred window measured at another code than the midpoint of the sample's own edges, or a centred
    window that is not locked throughout. An empty list passes.
    """
    failures = []
    low, high = result.get("low"), result.get("high")
    if low is None or high is None:
        return ["its lock edges were not found"]
    if unbracketed(low, high, codes):
        failures.append(f"its lock window {low} to {high} reaches the end of the code range")
    centre = (low + high) // 2
    window = result.get("centred")
    if window is None:
        return failures + ["its centred window was not measured"]
    if window.get("code") != centre:
        failures.append(f"its centred window ran at code {window.get('code')}, not at {centre}, the midpoint of its "
                        f"edges {low} and {high}")
    if not window["locked"]:
        failures.append(f"unlocked over its centred window at code {window.get('code')} "
                        f"(drift {window['drift_deg']:.2f} deg)")
    return failures


def preset_figures(windows):
    """Figures of the windows at the preset code: how many are unlocked, and the worst quadrature error over
    the locked ones, which is left out when none is locked.
    """
    if not windows:
        raise SimError("no preset windows")
    locked = [window for window in windows if window["locked"]]
    figures = {"samples_unlocked_at_preset": len(windows) - len(locked)}
    if locked:
        figures["quad_err_preset_deg"] = max(window["quad_deg"] for window in locked)
    return figures


# searches

class Edge:
    FOUND = "found"
    INSIDE_UNLOCKED = "inside unlocked"
    OUTSIDE_LOCKED = "outside locked"


def find_edge(locked, inside, outside, known=None):
    """Last locked code from inside toward outside, by halving the interval.

    inside is taken as locked and outside as unlocked, and each is tested only when the search
    ends next to it. Returns (edge, status): status says when an end contradicted its assumption.
    """
    known = {} if known is None else known

    def test(code):
        if code not in known:
            known[code] = bool(locked(code))
        return known[code]

    good, bad = inside, outside
    while abs(bad - good) > 1:
        middle = (good + bad) // 2
        if test(middle):
            good = middle
        else:
            bad = middle
    if good == inside and not test(inside):
        return inside, Edge.INSIDE_UNLOCKED
    if bad == outside and test(outside):
        return outside, Edge.OUTSIDE_LOCKED
    return good, Edge.FOUND


def probe_order(codes=CODES):
    """Every code once, coarse to fine: the middle, then the quarters, the eighths and so on."""
    order, seen = [], set()
    span = codes // 2
    while span >= 1:
        for code in range(span, codes, span):
            if code not in seen:
                seen.add(code)
                order.append(code)
        span //= 2
    return order + [code for code in range(codes) if code not in seen]


def first_locked(locked, codes=CODES, first=()):
    """The first locked code of first and then probe_order, or None when no code locks."""
    tried = set()
    for code in (*first, *probe_order(codes)):
        if code in tried or not 0 <= code < codes:
            continue
        tried.add(code)
        if locked(code):
            return code
    return None


def start_code(locked, codes=CODES):
    """The first locked code in the coarse-to-fine order of probe_order."""
    code = first_locked(locked, codes)
    if code is None:
        raise SimError(f"the divider locks at none of the codes 0 to {codes - 1}")
    return code


def nominal_edges(locked, start, reach, codes=CODES, known=None, map=map):
    """Low and high lock edges searched outward from a locked start code, code 0 or the last code where
    the window reaches the end of the range (see unbracketed).

    Each side halves toward start +- reach first and goes on to the end of the code range only when
    that code still locks. map runs the two sides, side by side when given a pool's map.
    """
    known = {} if known is None else known
    known[start] = True

    def side(end):
        step = reach if end > start else -reach
        inside, outside = start, min(max(start + step, 0), codes - 1)
        while True:
            edge, status = find_edge(locked, inside, outside, known)
            if status != Edge.OUTSIDE_LOCKED or outside == end:
                return edge, status
            inside, outside = outside, end

    (low, low_status), (high, high_status) = map(side, (0, codes - 1))
    return low, high


def unbracketed(low, high, codes=CODES):
    """The message for a lock window that reaches either end of the code range, else None."""
    if low == 0 or high == codes - 1:
        return (f"the divider locks up to the end of the code range (edges {low} and {high}), "
                "so the lock window is not bracketed")
    return None


# walk offsets from the sample-free edge
WALK = (1, 2, 3, 5, 8, 13, 21, 34, 55)


def sample_edge(locked, nominal, inward, limit, known=None, codes=CODES, note=print, walk=WALK):
    """A sample's lock edge, found by walking from the sample-free edge and halving the last step.

    inward is +1 for a low edge and -1 for a high edge, and limit is the far end of an inward walk
    (the sample's own low edge when the high edge is searched). The walk starts at the sample-free
    edge and probes codes walk[k] away from it, outward while they lock and inward while they do
    not, and the last step is halved. An edge is taken only between a locked and an unlocked code
    that were both tested, or at the end of the range when the last code there locks. An inward walk
    that reaches limit unlocked goes on from a locked code, found by probing limit and then every code
    coarse to fine, and halves toward the nearest code known to be unlocked outside it. A sample that
    locks at no code fails.
    """
    known = {} if known is None else known
    end = 0 if inward > 0 else codes - 1

    def test(code):
        if code not in known:
            known[code] = bool(locked(code))
        return known[code]

    def clamp(code, bound=None):
        code = min(max(code, 0), codes - 1)
        if bound is not None:
            code = min(code, bound) if inward > 0 else max(code, bound)
        return code

    def at_end(edge, status):
        if status == Edge.OUTSIDE_LOCKED:
            note(f"lock window reaches code {end}, the end of the code range")
            return end
        return edge

    start = clamp(nominal, limit)
    last = start
    if test(start):
        # outward while locked; the last step reaches the end of the range
        for step in (*walk, codes):
            code = clamp(start - inward * step)
            if code == last:
                break
            if not test(code):
                return find_edge(test, last, code, known)[0]
            last = code
        return at_end(end, Edge.OUTSIDE_LOCKED)

    # inward while unlocked, up to limit
    for step in (*walk, codes):
        code = clamp(start + inward * step, limit)
        if code == last:
            break
        if test(code):
            return find_edge(test, code, last, known)[0]
        last = code

    # the rest of the code range by halving
    anchor = first_locked(test, codes, (limit,))
    if anchor is None:
        raise SimError(f"no lock at any code from 0 to {codes - 1}")
    unlocked = [code for code, state in known.items() if not state and (code - anchor) * inward < 0]
    bound = (max(unlocked) if inward > 0 else min(unlocked)) if unlocked else end
    note(f"no lock from code {start} to code {limit}: halving from locked code {anchor} toward code {bound}")
    return at_end(*find_edge(test, anchor, bound, known))


def lock_range(locked_at, first, widest, halvings):
    """Widest locked injection offset in percent on one side, widest itself or one of a fixed grid.

    widest is tried first, and where it locks the range is capped there. Otherwise the offset first
    is tried, then a fixed number of halvings between it and 0 or widest. Returns (percent, capped).
    """
    if locked_at(widest):
        return widest, True
    good, bad = (first, widest) if locked_at(first) else (0.0, first)
    for _ in range(halvings):
        middle = (good + bad) / 2
        if locked_at(middle):
            good = middle
        else:
            bad = middle
    return good, False


# VCO tap replay

def tap_shape(time, plus, minus, periods, points):
    """Mean single period of the tap (plus, minus) over its last whole periods, from the plus-minus rise.

    Returns (phase grid in [0, 1), plus, minus, period in s).
    """
    time = np.asarray(time, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    rises = wave.crossings(time, plus - minus, 0.0, "rise")
    if rises.size < periods + 1:
        raise SimError(f"the tap has {rises.size} rising crossings, {periods + 1} needed")
    rises = rises[-(periods + 1):]
    phase = np.arange(points) / points
    shapes_plus, shapes_minus = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        at = first + phase * (second - first)
        shapes_plus.append(np.interp(at, time, plus))
        shapes_minus.append(np.interp(at, time, minus))
    period = float(np.mean(np.diff(rises)))
    return phase, np.mean(shapes_plus, axis=0), np.mean(shapes_minus, axis=0), period


def harmonics(values, count):
    """Mean and the first count harmonics of one sampled period, each as (amplitude, sine phase in degrees)."""
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.rfft(values) / values.size
    if count < 1 or count >= spectrum.size - 1:
        raise SimError(f"{count} harmonics need more than {2 * count + 2} samples a period")
    terms = [(2 * abs(term), float(np.degrees(np.angle(term))) + 90.0) for term in spectrum[1:count + 1]]
    return float(spectrum[0].real), terms


def sine_chain(name, values, count, frequency):
    """One period replayed as a DC source and a chain of sine sources in series, ending at node name.

    Sine sources set no breakpoints, where a PWL of the same period would cut the time step at every
    corner.
    """
    mean, terms = harmonics(values, count)
    lines = [f"V{name}0 {name}0 0 {mean:.6f}"]
    for order, (amplitude, phase) in enumerate(terms, start=1):
        node = name if order == count else f"{name}{order}"
        lines.append(f"V{name}{order} {node} {name}{order - 1} sin(0 {amplitude:.6f} {order * frequency:.6e} 0 0 "
                     f"{phase:.4f})")
    return "\n".join(lines) + "\n"
