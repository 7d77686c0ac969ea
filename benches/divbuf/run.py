#!/usr/bin/env python3
"""Divider and output buffers at 3.2 GHz under mismatch: lock edges, centred quadrature error and duty."""

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divbuf, divider, sim
from rouqabench.sim import SimError

HERE = Path(__file__).resolve().parent
F_VCO = 6.4e9
CELLS = ["bias", "ilfd", "outbuf", "calpath", "vco"]
# one copy of a cell for each instance, so that each carries its own offsets
INSTANCES = {
    "bias_x": ("bias", "bias"),
    "ilfd_x": ("ilfd", "ilfd"),
    "outbuf_i": ("outbuf", "buf_i"),
    "outbuf_ib": ("outbuf", "buf_ib"),
    "outbuf_q": ("outbuf", "buf_q"),
    "outbuf_qb": ("outbuf", "buf_qb"),
    "outbuf_tap": ("outbuf", "buf_tap"),
    "outbuf_dummy": ("outbuf", "buf_dummy"),
    "calpath_x": ("calpath", "calpath"),
}
TAP_INSTANCES = {"vco_x": ("vco", "vco"), "ilfd_x": ("ilfd", "ilfd"), "calpath_x": ("calpath", "calpath")}
# lock tests see the buffers only as the load on the divider outputs, and the calibration path as its
# receiver pair on the tap
BUFFER_INPUTS = ("inp", "inn")
SEARCH_INSTANCES = {name: (*value, BUFFER_INPUTS) if value[0] == "outbuf" else value
                    for name, value in INSTANCES.items()}
SEARCH_INSTANCES["calpath_x"] = ("calpath", "calpath", ("vp", "vn"))
# The quadrature deck keeps the four output buffers whole. The tap and dummy buffers and the calibration
# path print no figure, so they stay their input loads, as in the lock tests.
OUTPUT_BUFFERS = ("outbuf_i", "outbuf_ib", "outbuf_q", "outbuf_qb")
QUADRATURE_INSTANCES = {name: INSTANCES[name] if name in OUTPUT_BUFFERS else value
                        for name, value in SEARCH_INSTANCES.items()}
# figure names of a sample's edges and centre
EDGE_FIGURES = {"low": "lock_lo_code", "high": "lock_hi_code", "centre": "centre_code"}
BENCH_DEVICES = ("Nibcp", "Nkick_ip", "Nkick_in", "Nkick_qp", "Nkick_qn")

# edges the deck measures in each window; the deck measures five lock edges
LOCK_EDGES = 5
CENTRE_EDGES = 9
PRESET_EDGES = 4
# A beat of 0.1 % drifts the centred window's eight periods by 0.8 % of a period (2.9 deg), over this
# limit of 1.8 deg. Locked samples drift by 0.04 to 0.10 deg over the window at tt and 0.16 to 0.47 deg at ss.
CENTRE_DRIFT = 0.005
TAP_EDGES = 5
INJECTION_PERIODS = 4

# run timing
STEP = 3e-12
SEARCH_STEP = 3e-12
VCO_STEP = 2.5e-12
RETRY = (0.8, 0.5, 1 / 3)
# The quadrature deck stalls at 3 and 2.4 ps at tt and down to 1.5 ps at ff, so its first run starts at the
# step that passed there (divbuf-timestep).
QUADRATURE_SCALE = {"tt": 0.5, "ff": 1 / 3}
LOCK_SETTLE_PERIODS = 8
LONG_SETTLE_PERIODS = 16
QUAD_SETTLE = 3e-9
# At ss the ring needs as long to pull in after the step to a sample's centre as after start-up.
CODE_SETTLE = 3e-9
VCO_START = 0.5e-9

# searches
REACH = 16
RANGE_FIRST = 10.0
RANGE_WIDEST = 40.0
RANGE_HALVINGS = 2
BANDS = 16
VCTRL_TRIMS = 2
VCO_TOLERANCE = 0.02
# each seeded VCO is trimmed closer, so that its divider sees the same rate as the replay
SEEDED_TRIMS = 4
SEEDED_TOLERANCE = 0.005
TAP_PERIODS = 4
TAP_POINTS = 64
HARMONICS = 10
# The tap is the output of a ring stage some hundreds of fins wide, a few tens of ohms each way.
TAP_RESISTANCE = 50


def run_folder(where, suffix="", build=None):
    """The folder given by --build, else signoff's working folder when it runs the bench, else build/divbuf."""
    name = f"{where.name}_wire{where.wire_div:g}{suffix}"
    if build is not None:
        return sim.build_folder(build) / name
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else sim.ROOT / "build"
    return base / "divbuf" / name


class Bench:
    def __init__(self, where, folder, frequency=F_VCO, with_vco=False):
        self.where = where
        self.folder = folder
        self.frequency = frequency
        self.with_vco = with_vco
        self.netlist = divider.netlist_text(CELLS)
        self.include = sim.netlist(CELLS)
        self.printing = threading.Lock()
        self.scales = {}
        if where.name in QUADRATURE_SCALE:
            self.scales[("divbuf", "first")] = QUADRATURE_SCALE[where.name]
        self.lock_tests = 0
        self.doubtful = 0

    def note(self, text):
        with self.printing:
            print(text, flush=True)

    def cells(self, offset, instances=None, search=False):
        """Cell copies with the offsets of one sample; search gives the lock-test deck's smaller buffers."""
        if instances is None:
            instances = SEARCH_INSTANCES if search else QUADRATURE_INSTANCES
            if self.with_vco:
                instances = {**instances, "vco_x": ("vco", "vco")}
        text, devices = divbuf.instance_copies(self.netlist, instances, offset)
        return self.include + text, devices

    def simulate(self, deck, folder, cells, setup, drive="", kind=None):
        """One run of deck in folder; setup(step) gives the parameter file for a maximum step.

        kind names the runs that share a step rule, the deck's name unless given.
        """
        kind = kind or deck
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.sp").write_text(sim.header(self.where))
        (folder / "cells.sp").write_text(cells)
        (folder / "drive.sp").write_text(drive)
        text = (HERE / f"{deck}.sp").read_text()
        step = {"tap": VCO_STEP, "search": SEARCH_STEP}.get(kind, STEP)
        if self.with_vco:
            step = min(step, VCO_STEP)
        # The OSDI devices now and then stall trap at one instant of a run. A shorter step moves the
        # time points off that instant, so a run that reports a step too small is retried at the
        # steps of RETRY, for that error alone. The runs of one sequential search share a folder, and
        # later runs there start at the step that last worked. The full deck stalls at every code when
        # it stalls at all, so its runs start at the step of its first run. The lock-test deck stalls
        # only at some codes far from the lock window, so its runs do not. These rules follow the order
        # of runs within one search, so a repeated bench takes the same steps.
        sequence = (kind, folder.parent)
        first = self.scales.get((kind, "first"), 1.0) if kind != "search" else 1.0
        scales = [scale for scale in (1.0, *RETRY) if scale <= self.scales.get(sequence, first)]
        # The divider deck's operating point is found by source stepping alone, which takes half the
        # time of gmin stepping; where that fails, the run is repeated with ngspice's default order.
        quick = ("\n.options gminsteps=0\n", "") if deck == "divbuf" else ("",)
        for attempt, scale in enumerate(scales):
            for option in quick:
                (folder / "setup.sp").write_text(setup(step * scale) + option)
                try:
                    run = divbuf.run(text, folder, deck)
                except SimError as error:
                    log = folder / f"{deck}.log"
                    if option and log.is_file() and "operating point could not" in log.read_text():
                        continue
                    if "Timestep too small" not in str(error) or attempt == len(scales) - 1:
                        raise
                    self.note(f"# {folder.relative_to(self.folder)}: step too small at {step * scale * 1e12:g} ps")
                    log.rename(folder / f"{deck}_stalled{attempt}.log")
                    break
                self.scales[sequence] = scale
                # the first run of a deck runs alone, so every later search starts at its step
                self.scales.setdefault((kind, "first"), scale)
                return run

    # VCO at 6.4 GHz

    def vco_run(self, band, vctrl, name, offset=divbuf.no_offsets):
        cells, _ = self.cells(offset, TAP_INSTANCES)
        stop = VCO_START + (TAP_EDGES + 0.5) / F_VCO

        def setup(step):
            return (f".param band={band} vctrl={vctrl:.5f} t_count={VCO_START:.6e}\n"
                    ".csparam t_count={t_count}\n"
                    f".tran 1p {stop:.6e} 0 {step:g}\n")

        run = self.simulate("tap", self.folder / "vco" / name, cells, setup)
        if "tap_first" not in run.figures or "tap_last" not in run.figures:
            # too few periods after the start: well below 6.4 GHz
            return 0.0, run
        return (TAP_EDGES - 1) / (run["tap_last"] - run["tap_first"]), run

    def find_vco(self, offset=divbuf.no_offsets, tolerance=VCO_TOLERANCE, trims=VCTRL_TRIMS):
        """Band and vctrl for 6.4 GHz by counting tap periods: halvings over the band, then secant steps.

        offset gives the VCO, and the loads on its tap, the offsets of one sample.
        """
        middle = self.where.vdd / 2
        measured = {}

        def at(band):
            if band not in measured:
                measured[band] = self.vco_run(band, middle, f"band{band}", offset)
            return measured[band][0]

        # a higher band is slower; the end bands are run only when the search reaches them
        fast, status = divbuf.find_edge(lambda band: at(band) >= F_VCO, 0, BANDS - 1)
        if status == divbuf.Edge.FOUND:
            band = min((fast, fast + 1), key=lambda code: abs(np.log(at(code) / F_VCO)))
        else:
            # 6.4 GHz lies beyond an end band at vdd/2, so vctrl alone must reach it there
            band = fast
            self.note(f"# {self.folder.name}: 6.4 GHz lies beyond band {band} at vctrl {middle:.3f} V, so only "
                      "vctrl is trimmed")
        volts, freqs, run = [middle], [at(band)], measured[band][1]
        for trim in range(trims + 1):
            if abs(freqs[-1] / F_VCO - 1) < tolerance:
                break
            if trim == trims:
                raise SimError(f"the VCO reaches {freqs[-1] / 1e9:.4f} GHz in band {band} after {trims} "
                               "trims, outside the tolerance of 6.4 GHz")
            if len(volts) < 2:
                volt = volts[-1] + (0.05 if freqs[-1] < F_VCO else -0.05)
            else:
                slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
                volt = volts[-1] + (F_VCO - freqs[-1]) / slope
            volts.append(float(np.clip(volt, 0.1, self.where.vdd - 0.1)))
            frequency, run = self.vco_run(band, volts[-1], f"trim{trim}", offset)
            freqs.append(frequency)
        data = run.wave("tap")
        self.tap = divbuf.tap_shape(data["time"], data["v(vp)"], data["v(vn)"], TAP_PERIODS, TAP_POINTS)
        self.vco = (band, volts[-1], freqs[-1])
        return self.vco

    def replay(self, frequency):
        _, plus, minus, _ = self.tap
        return (divbuf.sine_chain("tap_p", plus, HARMONICS, frequency)
                + divbuf.sine_chain("tap_n", minus, HARMONICS, frequency)
                + f"Rtap_p tap_p vp {TAP_RESISTANCE}\nRtap_n tap_n vn {TAP_RESISTANCE}\n")

    def vco_drive(self):
        band, vctrl, _ = self.vco
        lines = ["Ven_vco_src en_vco_src 0 {vdd}", "Ren_vco en_vco_src en_vco 10k",
                 f"Vvctrl vctrl_src 0 {vctrl:.5f}", "Rvctrl vctrl_src vctrl 100"]
        for bit in range(4):
            lines += [f"Vband{bit} band{bit}_src 0 {{vdd*{band >> bit & 1}}}",
                      f"Rband{bit} band{bit}_src band{bit} 10k"]
        lines += ["Xvco vctrl band3 band2 band1 band0 en_vco vp vn vdd 0 vco_x",
                  "Vkick_vco kick_vco_src 0 pulse(0 {vdd} 20p 10p 10p 40p 1)",
                  "Rkick_vco kick_vco_src kick_vco 1k",
                  "Nkick_vp vp kick_vco 0 0 nmos_lvt l=20n nfin=8", "Nkick_vn vn kick_off 0 0 nmos_lvt l=20n nfin=8"]
        return "\n".join(lines) + "\n"

    # divider runs

    def divider_run(self, folder, cells, offset, code_a, code_b, t_code, t_lock, t_a, t_b, stop, frequency,
                    kind=None):
        """One divider run; returns the run and the injection frequency that lock is judged against."""
        def setup(step):
            lines = [f".param code_a={code_a} code_b={code_b} t_code={t_code:.6e}",
                     f".param t_lock={t_lock:.6e} t_a={t_a:.6e} t_b={t_b:.6e}"]
            lines += [f".param dvt_{name.lower()}={offset('bench/' + name):.6g}" for name in BENCH_DEVICES]
            lines += [".csparam t_lock={t_lock}", ".csparam t_a={t_a}", ".csparam t_b={t_b}",
                      ".csparam half={vdd/2}", f".tran 1p {stop:.6e} 0 {step:g}"]
            return "\n".join(lines) + "\n"

        drive = self.vco_drive() if self.with_vco else self.replay(frequency)
        run = self.simulate("divbuf", folder, cells, setup, drive, kind)
        if "inj_first" not in run.figures or "inj_last" not in run.figures:
            raise SimError(f"{folder}: the tap does not run")
        measured = INJECTION_PERIODS / (run["inj_last"] - run["inj_first"])
        tolerance = VCO_TOLERANCE if self.with_vco else 2e-3
        if abs(measured / frequency - 1) > tolerance:
            raise SimError(f"{folder}: the tap runs at {measured / 1e9:.4f} GHz, not {frequency / 1e9:.4f} GHz")
        return run, (measured if self.with_vco else frequency)

    def locked(self, cells, offset, folder, code, frequency=None):
        """Lock verdict at one code; a verdict near its limits is taken again from a longer run."""
        state = self.lock_state(cells, offset, folder, code, frequency, LOCK_SETTLE_PERIODS)
        with self.printing:
            self.lock_tests += 1
        if divbuf.doubtful(state):
            state = self.lock_state(cells, offset, Path(folder) / "long", code, frequency, LONG_SETTLE_PERIODS)
            with self.printing:
                self.doubtful += 1
        return state["locked"]

    def lock_state(self, cells, offset, folder, code, frequency, settle_periods):
        frequency = frequency or self.frequency
        period = 2 / frequency
        settle = settle_periods * period + (VCO_START if self.with_vco else 0)
        stop = settle + (LOCK_EDGES + 0.2) * period
        run, injection = self.divider_run(folder, cells, offset, code, code, stop, settle, settle, settle, stop,
                                          frequency, "search")
        return divbuf.lock_test(run.figures, injection, LOCK_EDGES, (settle, stop))

    def quadrature(self, cells, offset, folder, centre, preset, where):
        """The centred window at code centre and the preset window at code preset, each with the code the
        divider saw in it.

        The preset window runs first from start-up, as the calibration starts there, and the centred window
        follows the step to the centre. preset None runs no preset window, and a preset equal to centre reads
        both from one window after start-up.
        """
        period = 2 / self.frequency
        start = QUAD_SETTLE + (VCO_START if self.with_vco else 0)
        stepped = preset is not None and preset != centre
        t_code = start + ((PRESET_EDGES if stepped else CENTRE_EDGES) + 0.5) * period
        t_b = t_code + CODE_SETTLE
        stop = t_b + (CENTRE_EDGES + 0.5) * period if stepped else t_code
        run, injection = self.divider_run(folder, cells, offset, preset if stepped else centre, centre, t_code,
                                          start, start, t_b, stop, self.frequency)
        name, span = ("b", (t_b, stop)) if stepped else ("a", (start, t_code))
        if self.with_vco:
            # A free VCO still wanders a little after its start, so its divider is judged against the
            # VCO's own mean rate over the window (two VCO periods an output period, as the deck counts).
            injection = 2 * (CENTRE_EDGES - 1) / (run[f"inj_{name}_last"] - run[f"inj_{name}_first"])
        centred = divbuf.window(run.figures, name, injection, CENTRE_EDGES, where, span, CENTRE_DRIFT)
        centred["code"] = divbuf.code_read(run.figures, name, self.where.vdd)
        if not stepped:
            return centred, (None if preset is None else centred)
        first = divbuf.window(run.figures, "a", injection, PRESET_EDGES, where, (start, t_code))
        first["code"] = divbuf.code_read(run.figures, "a", self.where.vdd)
        return centred, first


def nominal(bench, pool, with_range=True, centre=None):
    """Sample-free lock edges, centre code, its quadrature and its lock range in frequency.

    centre, when given, is the code the quadrature is measured at instead of the one found here.
    """
    cells, _ = bench.cells(divbuf.no_offsets)
    lock_cells, _ = bench.cells(divbuf.no_offsets, search=True)
    folder = bench.folder / "nominal"
    known = {}
    start = None

    def locked(code):
        # one folder for each search that runs on its own, below and above the start code
        side = "start" if start is None else ("low" if code < start else "high")
        if code not in known:
            known[code] = bench.locked(lock_cells, divbuf.no_offsets, folder / side / f"code{code}", code)
        return known[code]

    start = divbuf.start_code(locked)
    low, high = divbuf.nominal_edges(locked, start, REACH, known=known, map=pool.map)
    found = {"start": start, "low": low, "high": high, "centre": (low + high) // 2}
    code = found["centre"] if centre is None else centre
    found["window"], _ = bench.quadrature(cells, divbuf.no_offsets, folder / f"centre{code}", code, None,
                                          "sample-free run")
    if not found["window"]["locked"] or found["window"]["code"] != code:
        raise SimError(f"the sample-free divider is unlocked over its centred window at code {code} (drift "
                       f"{found['window']['drift_deg']:.2f} deg, code {found['window']['code']} read back)")
    if not with_range:
        return found

    def side(sign):
        def locked_at(percent):
            frequency = bench.frequency * (1 + sign * percent / 100)
            where = folder / f"range{sign:+d}" / f"{sign * percent:+g}"
            return bench.locked(lock_cells, divbuf.no_offsets, where, found["centre"], frequency)
        return divbuf.lock_range(locked_at, RANGE_FIRST, RANGE_WIDEST, RANGE_HALVINGS)

    (low_pct, low_capped), (high_pct, high_capped) = pool.map(side, (-1, +1))
    found.update(range=(-low_pct, high_pct), capped=low_capped or high_capped)
    return found


def compare(where, build=None):
    """Sample-free edges and centre quadrature with the VCO cell driving the divider, against the replay.

    The replay runs at the frequency the VCO reached, so the two see the same injection.
    """
    folder = run_folder(where, "_compare", build)
    replay = Bench(where, folder / "replay")
    band, vctrl, frequency = replay.find_vco()
    replay.frequency = frequency
    real = Bench(where, folder / "vco", frequency, with_vco=True)
    real.vco, real.tap = replay.vco, replay.tap
    print(f"# VCO in band {band} at vctrl {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz; both drives at that rate")
    began = sim.cpu_seconds()
    with ThreadPoolExecutor(sim.workers()) as pool:
        first = nominal(replay, pool, with_range=False)
        second = nominal(real, pool, with_range=False, centre=first["centre"])
    figures = {}
    for name, found in (("replay", first), ("vco", second)):
        figures[f"{name}_lock_lo_code"] = found["low"]
        figures[f"{name}_lock_hi_code"] = found["high"]
        figures[f"{name}_quad_err_deg"] = found["window"]["quad_deg"]
        for label, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), found["window"]["spacings"]):
            figures[f"{name}_spacing_{label}_deg"] = value
        for out, value in found["window"]["duty"].items():
            figures[f"{name}_duty_{out}_pct"] = value
    figures["centre_code"] = first["centre"]
    figures["spacing_difference_deg"] = max(abs(a - b) for a, b in zip(first["window"]["spacings"],
                                                                        second["window"]["spacings"]))
    figures["duty_difference_pct"] = max(abs(first["window"]["duty"][out] - second["window"]["duty"][out])
                                         for out in divbuf.OUTPUTS)
    figures["cpu_s"] = sim.cpu_seconds() - began
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def search(bench, index, edges):
    """One seed's lock edges, searched from the sample-free ones on the lock-test deck.

    A sample whose search fails is kept with its reason, so the other samples still run.
    """
    offset = divbuf.seeded_offsets(index, bench.where.sigma_vt)
    cells, _ = bench.cells(offset, search=True)
    folder = bench.folder / f"sample{index}"
    known = {}
    result = {"index": index, "failures": []}

    def locked(code):
        return bench.locked(cells, offset, folder / f"code{code}", code)

    def note(text):
        bench.note(f"# sample {index}: {text}")

    try:
        result["low"] = divbuf.sample_edge(locked, edges["low"], +1, edges["high"], known, note=note)
        result["high"] = divbuf.sample_edge(locked, edges["high"], -1, result["low"], known, note=note)
    except SimError as error:
        result["failures"].append(str(error))
        note(f"failed: {error}")
        return result
    result["centre"] = (result["low"] + result["high"]) // 2
    result["probes"] = len(known)
    return result


def measure(bench, result, preset):
    """Quadrature and duty of one searched seed on the quadrature deck at its own centre, and at the preset code
    when preset is given.
    """
    index = result["index"]
    if result["failures"]:
        return result
    offset = divbuf.seeded_offsets(index, bench.where.sigma_vt)
    cells, _ = bench.cells(offset)

    def note(text):
        bench.note(f"# sample {index}: {text}")

    try:
        centred, at_preset = bench.quadrature(cells, offset, bench.folder / f"sample{index}" / "quadrature",
                                              result["centre"], preset, f"sample {index}")
    except SimError as error:
        result["failures"].append(str(error))
        note(f"failed: {error}")
        return result
    result["centred"] = centred
    if at_preset is not None:
        result["preset"] = at_preset
    result["failures"] += divbuf.sample_failures(result)
    text = (f"edges {result['low']} to {result['high']} ({result['probes']} codes tested), centre "
            f"{result['centre']}, drift {centred['drift_deg']:.2f} deg over the centred window")
    if centred["locked"]:
        text += f", quadrature error {centred['quad_deg']:.3f} deg"
    if at_preset is not None:
        text += (f", at the preset {at_preset['quad_deg']:.3f} deg" if at_preset["locked"]
                 else ", unlocked at the preset")
    note(text)
    for failure in result["failures"]:
        note(f"failed: {failure}")
    return result


def spacing_sigma(windows):
    """Standard deviation over samples of each of the four spacings, as the root mean square of the four."""
    spacings = np.array([window["spacings"] for window in windows])
    if spacings.shape[0] < 2:
        raise SimError("a spread needs two or more samples")
    return float(np.sqrt(np.mean(np.var(spacings, axis=0, ddof=1))))


def drive_sample(where, folder, result):
    """One sample driven by the VCO cell with the sample's own offsets on every VCO device.

    Its VCO is brought back to 6.4 GHz by band and vctrl, its edges are searched from the ones found with the
    replayed tap, and its quadrature is read at its own centre.
    """
    index = result["index"]
    offset = divbuf.seeded_offsets(index, where.sigma_vt)
    bench = Bench(where, folder / f"sample{index}", with_vco=True)
    found = {"index": index, "failures": []}

    def note(text):
        bench.note(f"# seeded VCO, sample {index}: {text}")

    try:
        found["vco"] = bench.find_vco(offset, SEEDED_TOLERANCE, SEEDED_TRIMS)
        bench.frequency = found["vco"][2]
        cells, _ = bench.cells(offset, search=True)
        known = {}

        def locked(code):
            return bench.locked(cells, offset, bench.folder / f"code{code}", code)

        found["low"] = divbuf.sample_edge(locked, result["low"], +1, result["high"], known, note=note)
        found["high"] = divbuf.sample_edge(locked, result["high"], -1, found["low"], known, note=note)
        found["centre"] = (found["low"] + found["high"]) // 2
        found["probes"] = len(known)
        cells, _ = bench.cells(offset)
        found["centred"], _ = bench.quadrature(cells, offset, bench.folder / "quadrature", found["centre"], None,
                                               f"seeded VCO, sample {index}")
    except SimError as error:
        found["failures"].append(str(error))
        note(f"failed: {error}")
        return found
    found["failures"] += divbuf.sample_failures(found)
    band, vctrl, frequency = found["vco"]
    text = (f"band {band}, vctrl {vctrl:.4f} V, {frequency / 1e9:.4f} GHz, edges {found['low']} to {found['high']}, "
            f"centre {found['centre']}, drift {found['centred']['drift_deg']:.2f} deg")
    if found["centred"]["locked"]:
        text += f", quadrature error {found['centred']['quad_deg']:.3f} deg"
    note(text)
    for failure in found["failures"]:
        note(f"failed: {failure}")
    return found


def seeded_vco(where, folder, results, pool):
    """Figures of the samples driven by their own seeded VCOs, beside the same samples on the replayed tap."""
    began = sim.cpu_seconds()
    # A sample that fails only on its window at the range end is still driven, so that ss has a record.
    measured = [result for result in results if result.get("centred", {}).get("locked")]
    driven = list(pool.map(lambda result: drive_sample(where, folder, result), measured))
    figures = {}
    for replay, found in zip(measured, driven):
        stem = f"vco_sample{found['index']}_"
        if "vco" in found:
            band, vctrl, frequency = found["vco"]
            figures.update({stem + "band": band, stem + "vctrl_v": vctrl, stem + "frequency_ghz": frequency / 1e9})
        for key, figure in EDGE_FIGURES.items():
            if key in found:
                figures[stem + figure] = found[key]
        if found.get("centred", {}).get("locked"):
            figures[stem + "quad_err_deg"] = found["centred"]["quad_deg"]
            figures[stem + "replay_quad_err_deg"] = replay["centred"]["quad_deg"]
        figures[stem + "failed"] = int(bool(found["failures"]))
    good = [(replay, found) for replay, found in zip(measured, driven) if found.get("centred", {}).get("locked")]
    figures["vco_samples"] = len(driven)
    figures["vco_samples_failed"] = sum(1 for found in driven if found["failures"])
    figures["vco_samples_measured"] = len(good)
    if good:
        vco_windows = [found["centred"] for _, found in good]
        replay_windows = [replay["centred"] for replay, _ in good]
        worst = divbuf.worst_of(vco_windows)
        figures["vco_quad_err_deg"] = worst["quad_deg"]
        figures["vco_duty_min_pct"] = worst["duty_min"]
        figures["vco_duty_max_pct"] = worst["duty_max"]
        figures["vco_replay_quad_err_deg"] = divbuf.worst_of(replay_windows)["quad_deg"]
    if len(good) > 1:
        figures["vco_spacing_sigma_deg"] = spacing_sigma(vco_windows)
        figures["vco_replay_spacing_sigma_deg"] = spacing_sigma(replay_windows)
        shifts = np.array([found["spacings"] for found in vco_windows]) - \
            np.array([replay["spacings"] for replay in replay_windows])
        figures["vco_shift_rms_deg"] = float(np.sqrt(np.mean(shifts ** 2)))
    figures["cpu_vco_seeded_s"] = sim.cpu_seconds() - began
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits file; signoff's when it runs the bench")
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--samples", type=int, help="fewer samples than the corner's, for a quick look")
    parser.add_argument("--jobs", type=int, help="most ngspice runs at once (one thread each); by default one a "
                        "core that the process may use")
    parser.add_argument("--build", help="run folder under build/, by default build/divbuf or signoff's")
    parser.add_argument("--compare-drive", action="store_true",
                        help="compare the replayed tap with the VCO cell driving the divider, sample-free")
    parser.add_argument("--seeded-vco", action="store_true",
                        help="after the bench, drive each sample with the VCO cell carrying the sample's own offsets")
    args = parser.parse_args()
    if args.jobs is not None and args.jobs < 1:
        raise SimError("--jobs must be 1 or more")
    where = sim.corner(args.corner, {"wire_div": args.wire_div} if args.wire_div else None)
    if args.compare_drive:
        return compare(where, args.build)
    count = int(where.mismatch_samples) if args.samples is None else args.samples
    folder = run_folder(where, build=args.build)
    bench = Bench(where, folder)
    # The preset row is read only at the corner's own wire load, so the doubled-wire runs skip its window.
    with_preset = where.wire_div == sim.corner(where.name).wire_div
    began = sim.cpu_seconds()

    band, vctrl, frequency = bench.find_vco()
    print(f"# VCO tap recorded in band {band} at vctrl {vctrl:.4f} V ({frequency / 1e9:.4f} GHz), replayed at "
          f"6.4 GHz as {HARMONICS} harmonics through {TAP_RESISTANCE} ohm", flush=True)
    vco_cpu = sim.cpu_seconds() - began

    with ThreadPoolExecutor(sim.workers(args.jobs)) as pool:
        edges = nominal(bench, pool)
        nominal_cpu = sim.cpu_seconds() - began - vco_cpu
        print(f"# sample-free: start code {edges['start']}, edges {edges['low']} to {edges['high']}, "
              f"centre {edges['centre']}", flush=True)
        if divbuf.unbracketed(edges["low"], edges["high"]):
            print(f"# sample-free: {divbuf.unbracketed(edges['low'], edges['high'])}; every figure is measured and "
                  "the bench fails at the end", flush=True)
        if not with_preset:
            print(f"# no preset window: the preset row is read at wire_div {sim.corner(where.name).wire_div:g} only",
                  flush=True)
        mark = sim.cpu_seconds()
        results = list(pool.map(lambda index: search(bench, index, edges), range(count)))
        search_cpu = sim.cpu_seconds() - mark
        mark = sim.cpu_seconds()
        preset = edges["centre"] if with_preset else None
        results = list(pool.map(lambda result: measure(bench, result, preset), results))
        quadrature_cpu = sim.cpu_seconds() - mark
        seeded = seeded_vco(where, folder / "seeded_vco", results, pool) if args.seeded_vco else {}

    _, devices = bench.cells(divbuf.no_offsets)
    print(f"# delvtrand with sigma {where.sigma_vt * 1e3:g} mV on {len(devices) + len(BENCH_DEVICES)} devices of the "
          "quadrature deck, a draw each: every transistor of bias, ilfd and the four output buffers, the input "
          "devices of the tap and dummy buffers and of calpath, and the bench's ibcp diode and start-up kickers")
    figures = {
        "lock_lo_code": edges["low"],
        "lock_hi_code": edges["high"],
        "centre_code": edges["centre"],
        "lock_range_lo_pct": edges["range"][0],
        "lock_range_hi_pct": edges["range"][1],
        "lock_range_capped": int(edges["capped"]),
        "lock_window_at_range_end": int(divbuf.unbracketed(edges["low"], edges["high"]) is not None),
        "nominal_quad_err_deg": edges["window"]["quad_deg"],
        "nominal_duty_min_pct": min(edges["window"]["duty"].values()),
        "nominal_duty_max_pct": max(edges["window"]["duty"].values()),
        "nominal_drift_deg": edges["window"]["drift_deg"],
        "vco_band": band,
        "vco_vctrl_v": vctrl,
        "samples": count,
        "offset_devices": len(devices) + len(BENCH_DEVICES),
    }
    for result in results:
        stem = f"sample{result['index']}_"
        for key, figure in EDGE_FIGURES.items():
            if key in result:
                figures[stem + figure] = result[key]
        centred = result.get("centred")
        if centred is not None:
            figures[stem + "drift_deg"] = centred["drift_deg"]
        if centred is not None and centred["locked"]:
            figures[stem + "quad_err_deg"] = centred["quad_deg"]
            figures[stem + "duty_min_pct"] = min(centred["duty"].values())
            figures[stem + "duty_max_pct"] = max(centred["duty"].values())
        if "preset" in result:
            figures[stem + "preset_locked"] = int(result["preset"]["locked"])
            if result["preset"]["locked"]:
                figures[stem + "quad_err_preset_deg"] = result["preset"]["quad_deg"]
        if "probes" in result:
            figures[stem + "codes_tested"] = result["probes"]
        figures[stem + "failed"] = int(bool(result["failures"]))
    figures["samples_window_at_range_end"] = sum(
        1 for result in results if result.get("low") == 0 or result.get("high") == divbuf.CODES - 1)
    failed = [result for result in results if result["failures"]]
    figures["samples_failed"] = len(failed)
    # Every sample with a locked centred window is in the worst case, and a failed sample still fails the bench.
    centred = [result["centred"] for result in results if result.get("centred", {}).get("locked")]
    figures["samples_measured"] = len(centred)
    if centred:
        worst = divbuf.worst_of(centred)
        figures["quad_err_deg"] = worst["quad_deg"]
        figures["duty_min_pct"] = worst["duty_min"]
        figures["duty_max_pct"] = worst["duty_max"]
    at_preset = [result["preset"] for result in results if "preset" in result]
    if at_preset:
        figures.update(divbuf.preset_figures(at_preset))
    figures["lock_tests"] = bench.lock_tests
    figures["lock_tests_long"] = bench.doubtful
    figures["cpu_vco_s"] = vco_cpu
    figures["cpu_nominal_s"] = nominal_cpu
    figures["cpu_search_s"] = search_cpu
    figures["cpu_quadrature_s"] = quadrature_cpu
    figures.update(seeded)
    figures["cpu_s"] = sim.cpu_seconds() - began
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    # The window of the sample-free divider must lie inside the code range. Where it does not, every
    # figure is still measured at the centre the calibration would choose and printed, and the bench fails.
    errors = [divbuf.unbracketed(edges["low"], edges["high"])]
    if failed:
        reasons = "; ".join(f"sample {result['index']}: {', '.join(result['failures'])}" for result in failed)
        errors.append(f"{len(failed)} of {count} samples failed ({reasons})")
    errors = [error for error in errors if error]
    if errors:
        raise SimError("; ".join(errors))


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
