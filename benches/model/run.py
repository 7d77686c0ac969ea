#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, the model's parameters, loop response and cold start."""

import argparse
import importlib.util
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divider, modelfit, pump, quadrature, rnm, sim, wave

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TABLES = ROOT / "rtl" / "rouqa_tables.sv"
KVCO_SPREAD = HERE / "vco_mismatch.txt"

# VCO decks
PERIODS = 3
SETTLE = 0.25e-9
RAMP = 20e-12
STEPS_A_PERIOD = 35
MARGIN = 1.25
# Timing guesses only: band 0 at mid control runs about 9.6 GHz at tt and each code is about 8 %
# slower. A guess that is too fast makes a measure fail loudly rather than read a wrong figure.
SPEED = {"tt": 1.0, "ss": 0.66, "ff": 1.5}
COLD, HOT = -40.0, 110.0

# ILFD
FREE_CODES = (4, 6, 9, 14, 24, 63)
VARIANT_CODES = (9, 24)
LOCK_SETTLE = 3e-9
LOCK_EDGES = 13
# First guesses of the lock range (high, low) for each process, near what its corner gave. The walk
# finds the same edges from any guess, but a guess on the edge takes two lock tests an edge.
LOCK_GUESS = {"tt": (0.49, 0.21), "ss": (0.70, 0.13), "ff": (0.31, 0.28)}
EDGE_TESTS = 12

PUMP_ENDS = (0, 15)
# bands measured first; the rest are measured only next to a target
FIRST_BANDS = (0, 5, 10, 15)

# model runs
LIMIT_US = 20
HOLD_NS = 500
OFFSETS = (0.25, 0.5, 0.75)
RAMP_US = 10
RAMP_SETTLE_US = 1


def load_bench(name):
    """A block bench's run.py as a module, for its deck builders."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / name / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chargepump = load_bench("chargepump")

# Every ngspice run of the bench waits for a free core, whichever function starts it, so nested pools
# never run more simulations than the cores the process may use.
_SLOTS = threading.BoundedSemaphore(sim.workers())
_run = sim.run


def _limited_run(*args, **kwargs):
    with _SLOTS:
        return _run(*args, **kwargs)


sim.run = _limited_run


def deck(where, cells, name, params, lines="", options=()):
    """A bench deck of this folder around the corner's header and cells."""
    text = f"* Rouqa model bench, {name}\n" + sim.header(where) + sim.netlist(cells)
    text += "".join(f".param {key}={value:.6g}\n" for key, value in params.items())
    # ngspice -b runs the deck's own analysis after the control block, so a run command there would
    # simulate every deck twice.
    text += lines + f".include {HERE / name}\n" + sim.control(*options) + ".end\n"
    return text


def bits(band):
    return dict(zip(("b3", "b2", "b1", "b0"), ((band >> shift) & 1 for shift in (3, 2, 1, 0))))


def vco_options(where):
    # gmin stepping fails before source stepping solves the ring's operating point, except cold
    return ("option gminsteps=0",) if where.temp >= 0 else ()


def vco_timing(where, band):
    """Start time, step and the period guess of one band."""
    guess = 9.6e9 * SPEED.get(where.process, 1.0) / 1.083 ** band
    period = 1 / guess
    start = max(0.8e-9, 2.0e-9 * 1.078 ** (band - 15))
    # the calibration divider stops on "Timestep too small" above 6 ps, and above 3 ps at ff
    cap = 3e-12 if where.process == "ff" else 6e-12
    return start, min(period / STEPS_A_PERIOD, cap), period


def vco_instances():
    """The VCO and its calibration path, wired by port name."""
    vco = {"vctrl": "vctrl", "band3": "band3", "band2": "band2", "band1": "band1", "band0": "band0", "en": "en",
           "vp": "vp", "vn": "vn", "vdd": "vdd", "vss": "0"}
    calpath = {"vp": "vp", "vn": "vn", "i_tap": "itap", "cal_sel": "calsel", "cal_en": "calen", "div_in": "divin",
               "vdd": "vdrv", "vss": "0"}
    return (modelfit.instance_line(pump.cell_text("vco"), "xvco", "vco", vco)
            + modelfit.instance_line(pump.cell_text("calpath"), "xcal", "calpath", calpath))


def run_vco(where, name, params, folder):
    """A VCO deck, run once more at half the step when the OSDI devices stall trap."""
    def attempt(values):
        text = deck(where, ["vco", "calpath"], name, values, vco_instances(), options=vco_options(where))
        return sim.run(text, folder, "vco")

    try:
        return attempt(params)
    except sim.SimError as error:
        if "Timestep too small" not in str(error):
            raise
        return attempt(dict(params, step=params["step"] / 2))


def vco_point(where, folder, band, level, name):
    """Frequency at one band and level; a window too short for a band slower than its guess is run once
    more at three times the length."""
    start, step, period = vco_timing(where, band)
    for margin in (MARGIN, 3 * MARGIN):
        params = dict(bits(band), v1=level, start=start, step=step, periods=PERIODS,
                      stop=start + (PERIODS + 1.5) * period * margin)
        try:
            return run_vco(where, "vco_point.sp", params, folder / name)["f1"]
        except sim.SimError:
            log = folder / name / "vco.log"
            if margin > MARGIN or not log.is_file() or "out of interval" not in log.read_text():
                raise


def vco_tuning(where, folder, band, levels, name, mid_hz=None):
    """Frequencies at three or five control levels; mid_hz, when known, sets the windows instead of the guess."""
    start, step, period = vco_timing(where, band)
    if mid_hz:
        period = 1 / mid_hz
        step = min(step, period / STEPS_A_PERIOD)
    params = dict(bits(band), start=start, step=step, periods=PERIODS, settle=SETTLE, ramp=RAMP,
                  dwell=SETTLE + (PERIODS + 1.5) * period * MARGIN,
                  **{f"v{index + 1}": level for index, level in enumerate(levels)})
    done = run_vco(where, {3: "vco_three.sp", 5: "vco_tuning.sp"}[len(levels)], params, folder / name)
    return np.array([done[f"f{index + 1}"] for index in range(len(levels))])


def pfd_instance(where):
    """The pfd instance, with its clear input tied low where the cell has one."""
    wiring = {"ref": "ref", "fb": "fb", "clr": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
              "slip": "slip", "vdd": "vddp", "vss": "0"}
    return modelfit.instance_line(pump.cell_text("pfd"), "Xpfd", "pfd", wiring)


def pfd_figures(where, folder):
    done = sim.run(deck(where, ["pfd"], "pfd.sp", {}, pfd_instance(where)), folder / "pfd", "pfd")
    widths = [done[f"up{cycle}"] for cycle in range(3, 11)]
    slips = [done[f"slip{cycle}"] for cycle in range(3, 11)]
    if not done["slip2"] < where.vdd / 2:
        raise sim.SimError("pfd: the slip flag is set with fb on ref")
    return done["overlap"], modelfit.slip_width(widths, slips, where.vdd)


def ilfd_free(where, folder, code):
    try:
        return _ilfd_free(where, folder, code)
    except sim.SimError as error:
        raise sim.SimError(f"ILFD free-running at code {code}: {error}") from None


def _ilfd_free(where, folder, code):
    run = divider.run_divider(where, folder, code, divider.RATES_HZ[0], inject=False, stop=3.5e-9,
                              probes=["v(ip)", "v(in)"])
    data = run.wave("wave")
    if divider.differential_swing(run, 1.5e-9) < divider.MIN_SWING_V:
        raise sim.SimError(f"ILFD code {code}: the ring does not run")
    return wave.frequency(data["time"], data["v(ip)"] - data["v(in)"], 0.0, start=1.5e-9)


def ilfd_locked(where, folder, code, injection_hz):
    """A short lock test: 13 output edges after 3 ns, periods and phase drift against the injection."""
    out_hz = injection_hz / 2
    run = divider.run_divider(where, folder, code, injection_hz, stop=LOCK_SETTLE + (LOCK_EDGES + 1.5) / out_hz,
                              probes=["v(ip)", "v(in)"])
    edges = divider.differential_edges(run, start=LOCK_SETTLE)
    if edges.size < LOCK_EDGES or divider.differential_swing(run, LOCK_SETTLE) < divider.MIN_SWING_V:
        return False
    return quadrature.lock_state(edges[:LOCK_EDGES], injection_hz, least=LOCK_EDGES - 1)["locked"]


def ilfd_figures(where, folder):
    free = np.array(sim.pool_map(lambda code: ilfd_free(where, folder / f"free{code}", code), FREE_CODES))
    injection = divider.RATES_HZ[0]
    out_hz = injection / 2
    start = round(divider.code_at(FREE_CODES, free, out_hz))
    high_fraction, low_fraction = LOCK_GUESS.get(where.process, LOCK_GUESS["tt"])
    low_guess = round(divider.code_at(FREE_CODES, free, out_hz / (1 + high_fraction)))
    high_guess = round(divider.code_at(FREE_CODES, free, out_hz / (1 - low_fraction)))
    if out_hz / (1 - low_fraction) > free[-1]:
        # the curve never runs that fast, so the guess would sit at the end of the range
        high_guess = (start + divider.CODES - 1) // 2
    tests = []

    def edge(guess, direction):
        def locked(code):
            tests.append(code)
            return ilfd_locked(where, folder / f"lock{code}", code, injection)
        return modelfit.walk_edge(locked, start, guess, direction, 0, divider.CODES - 1, EDGE_TESTS)

    (low, _), (high, at_end) = sim.pool_map(lambda job: edge(*job), [(low_guess, -1), (high_guess, +1)])
    fractions = modelfit.lock_fractions(FREE_CODES, free, low, high, out_hz, at_end)
    return {"free": free, "low_edge": low, "high_edge": high, "high_at_end": at_end, "lock": fractions,
            "tests": len(tests)}


def pump_tables(bench, codes, names=None, guesses=None):
    """Up and down current of each code on the pump's sweep points, measured as the pump's own DC decks
    measure them: an idle sweep lets the amplifier settle vbp, and the up and dn sweeps hold vbp there.

    Every sweep saves every node, so its solution at the first point can start another pump's sweeps.
    guesses gives such a solution for each state ("idle", "up", "dn"), and names the node list, which then
    needs no operating point run. Returns the points, {code: (up, dn)}, vmid (None without the
    operating point run) and {code: {state: solution}}.
    """
    where = bench.where
    points = chargepump.sweep_points(where)
    sweep = f"dc vsweep {points[0]:g} {points[-1] + chargepump.SWEEP_STEP / 2:g} {chargepump.SWEEP_STEP:g}"
    guesses = guesses or {}

    # operating point, for the node names and vmid
    vmid = None
    if names is None:
        probe = chargepump.levels(where, chargepump.LOOP_CODE) + chargepump.state(where, 0, 0, 0)
        probe += [f"alter vsweep = {where.vdd / 2:g}", "op", "print all"]
        op, _ = chargepump.run_dc(bench, "dc_op", "pump operating point", chargepump.STATIC
                                  + chargepump.nodeset(where, guesses.get("idle", {}), "idle"), sim.control(*probe))
        names = chargepump.node_names(op.log)
        found = re.search(r"^\s*vmid\s*=\s*([-+\d.eE]+)", op.log, re.M)
        if not found:
            raise sim.SimError("the pump operating point printed no vmid")
        vmid = float(found.group(1))
    saved = " ".join(f"v({node})" for node in names)

    def solution(wave):
        return {node: float(wave[f"v({node})"][0]) for node in names}

    # idle sweeps of every code
    lines = []
    for code in codes:
        lines += chargepump.levels(where, code) + chargepump.state(where, 0, 0, 0)
        lines += [sweep, f"wrdata idle{code}.txt {saved}"]
    idle, _ = chargepump.run_dc(bench, "dc_idle", "pump idle sweeps", chargepump.STATIC
                                + chargepump.nodeset(where, guesses.get("idle", {}), "idle"), sim.control(*lines))

    # up and dn with vbp held at its idle value
    rows, solutions = {}, {}
    for code in codes:
        wave = idle.wave(f"idle{code}")
        sweep_v = chargepump.check_sweep(wave, points, f"code {code} idle")
        pairs = ", ".join(f"{v:.5f}, {g:.6f}" for v, g in zip(sweep_v, wave["v(xpump.vbp)"]))
        source = f"Bvbp vbpheld 0 V = pwl(v(vx), {pairs})\nRvbp vbpheld xpump.vbp 1\n"
        solutions[code] = {"idle": solution(wave)}
        currents = {}
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            start = guesses.get(side, solutions[code]["idle"])
            body = chargepump.STATIC + source + chargepump.nodeset(where, start, side)
            control = sim.control(*chargepump.levels(where, code), *chargepump.state(where, up, dn, 0),
                                  f"alter vsweep = {points[0]:g}", sweep, f"wrdata {side}.txt i(vmeter) {saved}")
            run, shunt = chargepump.run_dc(bench, f"dc_{side}", f"pump {side} current at code {code}, vbp held",
                                           body, control, bench.folder / f"dc_c{code}")
            held = run.wave(side)
            current = (np.interp(points, chargepump.check_sweep(held, points, f"code {code} {side}"),
                                 held["i(vmeter)"]) + chargepump.shunt_current(points, shunt))
            # vmeter carries current from vctrl into the sweep source, so dn reads negative
            currents[side] = current if side == "up" else -current
            solutions[code][side] = solution(held)
        rows[code] = (currents["up"], currents["dn"])
    return np.array(points), rows, vmid, solutions


def pump_rows(where, folder, codes, nominal=None):
    """The pump's rows at the given codes and vmid; nominal, the corner's own pump rows (a future), gives
    the start of every sweep."""
    guesses = None
    if nominal is not None:
        solutions = nominal.result()[3]
        guesses = solutions[min(solutions)]
    return pump_tables(chargepump.Bench(where, folder), sorted(codes), guesses=guesses)


def pump_sample(where, folder, sample, code, nominal):
    """Up and down current of one mismatch sample at one code. A copy differs from the cell only in its
    offsets, so the sample-free pump's solutions give its node names and start its sweeps."""
    name = f"chargepump_s{sample}"
    copy, _ = pump.mismatched_copy(pump.cell_text("chargepump"), "chargepump", name, sample, where.sigma_vt)
    bias_copy, _ = pump.mismatched_copy(pump.cell_text("bias"), "bias", f"bias_s{sample}", sample, where.sigma_vt)
    bench = chargepump.Bench(where, folder / f"s{sample}", name, copy + bias_copy, f"bias_s{sample}")
    guesses = nominal.result()[3][code]
    points, rows, _, _ = pump_tables(bench, [code], names=list(guesses["idle"]), guesses=guesses)
    return points, rows[code][0], rows[code][1]


class Passives:
    """One setting of the resistors and capacitors against the corner's transistors."""

    def __init__(self, where, rscale, cscale, label):
        self.rscale, self.cscale, self.label = rscale, cscale, label
        self.corner = sim.corner(where.name, {"rscale": rscale, "cscale": cscale})


def passive_sets(where):
    """The corner's own passives and the other extreme of their spread (both at tt, which sits between)."""
    own = Passives(where, where.rscale, where.cscale, "corner")
    others = [scale for scale in (0.8, 1.2) if not (np.isclose(scale, where.rscale) and np.isclose(scale, where.cscale))]
    return own, [Passives(where, scale, scale, f"rc{round(scale * 100)}") for scale in others]


def characterise(where, folder, icp_codes):
    """Every block figure the model needs, at the corner and at the other extreme of the passives."""
    own, crossed = passive_sets(where)
    levels = np.linspace(0.15, where.vdd - 0.15, 5)
    middle = where.vdd / 2
    targets = {rate: n * modelfit.REFERENCE_HZ for rate, (n, _) in modelfit.RATES.items()}
    result = {"levels": levels, "own": own, "crossed": crossed, "targets": targets}

    with ThreadPoolExecutor(64) as pool:
        pfd_job = pool.submit(pfd_figures, where, folder)
        ilfd_job = pool.submit(ilfd_figures, where, folder / "ilfd")
        measured = {}
        wanted = list(FIRST_BANDS)
        while wanted:
            jobs = {band: pool.submit(vco_point, where, folder / "vco", band, middle, f"mid{band}") for band in wanted}
            measured.update({band: job.result() for band, job in jobs.items()})
            mids = modelfit.interpolated_mids(measured)
            wanted = modelfit.bands_to_measure(mids, measured, targets.values())
        bands = {rate: modelfit.band_search(mids, target)[0] for rate, target in targets.items()}
        tuned_bands = sorted(set(bands.values()))
        codes = sorted({icp_codes[band] for band in tuned_bands} | set(PUMP_ENDS))
        landing_code = icp_codes[bands[2]]

        tuning = {band: pool.submit(vco_tuning, where, folder / "vco", band, levels, f"tune{band}", mids[band])
                  for band in tuned_bands}
        drift = [pool.submit(vco_point, sim.corner(where.name, {"temp": temp}), folder / "vco", bands[2], middle,
                             name) for temp, name in ((COLD, "cold"), (HOT, "hot"))]
        pump_job = pool.submit(pump_rows, where, folder / "pump", codes)
        samples = [pool.submit(pump_sample, where, folder / "pump_mismatch", sample, landing_code, pump_job)
                   for sample in range(int(where.mismatch_samples))]
        variants = {passives.label: pool.submit(variant_blocks, pool, passives, folder / passives.label, mids,
                                                levels[::2], icp_codes, pump_job)
                    for passives in crossed}

        result["mids"] = mids
        result["measured_bands"] = sorted(measured)
        result["bands"] = bands
        result["tuning"] = {band: job.result() for band, job in tuning.items()}
        result["cold_hz"], result["hot_hz"] = (job.result() for job in drift)
        result["pump"] = pump_job.result()[:3]
        result["samples"] = [job.result() for job in samples]
        result["landing_code"] = landing_code
        result["pfd"] = pfd_job.result()
        result["ilfd"] = ilfd_job.result()
        result["variants"] = {label: job.result() for label, job in variants.items()}
    return result


def variant_blocks(pool, passives, folder, mids, levels, icp_codes, nominal_pump):
    """VCO, pump and ILFD under other passives.

    Bands 0 and 15 at vmid give the ratio to the corner's bank, which predicts the bands the search keeps,
    and those are tuned. Their own mid-control frequencies refine the prediction, and a band kept only by
    the refined one is tuned in a second round.
    """
    where = passives.corner
    ilfd_jobs = [pool.submit(ilfd_free, where, folder / "ilfd" / f"free{code}", code) for code in VARIANT_CODES]
    ends = {end: pool.submit(vco_point, where, folder / "vco", end, where.vdd / 2, f"mid{end}") for end in (0, 15)}
    measured = {end: job.result() for end, job in ends.items()}
    tuning = {}
    for _ in range(2):
        guess = modelfit.scaled_mids(mids, measured)
        kept = {modelfit.band_search(guess, n * modelfit.REFERENCE_HZ)[0] for n, _ in modelfit.RATES.values()}
        jobs = {other: pool.submit(vco_tuning, where, folder / "vco", other, levels, f"tune{other}", guess[other])
                for other in sorted(kept - set(tuning))}
        tuning.update({other: job.result() for other, job in jobs.items()})
        measured.update({other: row[len(levels) // 2] for other, row in tuning.items()})
    codes = sorted({icp_codes[other] for other in tuning} | set(PUMP_ENDS))
    rows = pump_rows(where, folder / "pump", codes, nominal_pump)[:3]
    return {"points": {end: measured[end] for end in (0, 15)}, "tuning": tuning, "pump": rows,
            "ilfd": np.array([job.result() for job in ilfd_jobs])}


class Fit:
    """The model's tables under one setting of the passives."""

    def __init__(self, where, passives, levels, rows, mids, pump_points, pump_up, pump_dn, vmid, ilfd_free):
        self.where, self.passives, self.levels = where, passives, levels
        self.rows, self.mids = rows, mids
        self.pump_points, self.pump_up, self.pump_dn, self.vmid = pump_points, pump_up, pump_dn, vmid
        self.ilfd_free = ilfd_free
        self.tuned = set()


def fits(where, found, icp_codes):
    """The corner's fit and one for each other extreme of the passives."""
    levels = found["levels"]
    mid_index = 2
    tuned = found["tuning"]
    rows = modelfit.vco_rows(levels, tuned, dict(enumerate(found["mids"])), mid_index)
    points, pump_codes, vmid = found["pump"]
    up = modelfit.code_table({code: pair[0] for code, pair in pump_codes.items()})
    down = modelfit.code_table({code: pair[1] for code, pair in pump_codes.items()})
    result = [Fit(where, found["own"], levels, rows, found["mids"], points, up, down, vmid, found["ilfd"]["free"])]
    result[0].tuned = set(tuned)

    for passives in found["crossed"]:
        variant = found["variants"][passives.label]
        coarse = levels[::2]
        measured = {band: row[1] for band, row in variant["tuning"].items()}
        measured.update({end: value for end, value in variant["points"].items() if end not in measured})
        mids = modelfit.scaled_mids(found["mids"], measured)
        rows = modelfit.vco_rows(coarse, variant["tuning"], dict(enumerate(mids)), 1)
        points, pump_codes, vmid = variant["pump"]
        up = modelfit.code_table({code: pair[0] for code, pair in pump_codes.items()})
        down = modelfit.code_table({code: pair[1] for code, pair in pump_codes.items()})
        ratio = variant["ilfd"] / np.interp(VARIANT_CODES, FREE_CODES, found["ilfd"]["free"])
        free = found["ilfd"]["free"] * np.interp(FREE_CODES, VARIANT_CODES, ratio)
        result.append(Fit(passives.corner, passives, coarse, rows, mids, points, up, down, vmid, free))
        result[-1].tuned = set(variant["tuning"])
    return result


def loop_cases(fit, icp_codes, drift, filter_values, pump_ratio=(1.0, 1.0), tag="", kvco_ratio=(1.0, 1.0)):
    """Bandwidth and peaking of each rate in the band the search keeps, at the lowest and highest loop gain
    over where lock can land in that band."""
    where = fit.where
    levels = fit.levels
    control = (0.15, where.vdd - 0.15)
    r = filter_values[0] * fit.passives.rscale
    c1, c2 = (value * fit.passives.cscale for value in filter_values[1:])
    cases = []
    for rate, (n, _) in modelfit.RATES.items():
        target = n * modelfit.REFERENCE_HZ
        band = modelfit.band_search(fit.mids, target)[0]
        row = fit.rows[band]
        landed = modelfit.landing(levels, row, target)
        if landed is None or not control[0] <= landed <= control[1]:
            raise sim.SimError(f"{fit.passives.label}: band {band} does not reach {target / 1e9:g} GHz inside "
                               f"the control range")
        low_hz, high_hz = modelfit.selection_span(fit.mids, band, drift)
        bottom, top = modelfit.span_volts(levels, row, low_hz, high_hz, control)
        bottom, top = min(bottom, landed), max(top, landed)
        kvco = modelfit.over_span(levels, modelfit.local_kvco(levels, row), bottom, top)
        kvco = (kvco[0] * kvco_ratio[0], kvco[1] * kvco_ratio[1])
        code = icp_codes[band]
        sides = [modelfit.over_span(fit.pump_points, table[code], bottom, top) for table in (fit.pump_up, fit.pump_dn)]
        icp = (min(side[0] for side in sides) * pump_ratio[0], max(side[1] for side in sides) * pump_ratio[1])
        for end, index in (("low", 0), ("high", 1)):
            case = modelfit.response(r, c1, c2, icp[index], kvco[index], n)
            case.update(name=f"{tag}{fit.passives.label}_rate{rate}_b{band}_{end}", band=band, code=code,
                        landing_v=landed, span=(bottom, top), kvco=kvco[index], icp=icp[index],
                        tuned=band in fit.tuned)
            cases.append(case)
    return cases


def params_values(fit, found, start, temperature_tc, filter_values):
    where = fit.where
    grid, rows = modelfit.extend_to_rails(fit.levels, fit.rows, where.vdd)
    ilfd = found["ilfd"]
    return {
        "corner": where.name, "vdd": where.vdd, "temp": where.temp,
        "r": filter_values[0] * fit.passives.rscale, "c1": filter_values[1] * fit.passives.cscale,
        "c2": filter_values[2] * fit.passives.cscale, "vmid": fit.vmid,
        "vctrl_start": start, "vc1_start": start,
        "pump_v": fit.pump_points, "pump_up": fit.pump_up, "pump_dn": fit.pump_dn,
        "vco_v": grid, "vco_f": rows, "vco_tc": temperature_tc,
        "ilfd_code": FREE_CODES, "ilfd_free": fit.ilfd_free, "ilfd_lock": ilfd["lock"],
        "pfd_reset": found["pfd"][0], "pfd_slip": found["pfd"][1],
    }


def model_run(vvp, folder, params, plusargs, name):
    """One run of a compiled testbench; an $error or a failed assertion raises as in rnm.run."""
    result = rnm.simulate(vvp, folder, params=params, plusargs=plusargs, name=name)
    if result.errors:
        raise rnm.AssertionFailure(f"{name}: {len(result.errors)} error(s): {'; '.join(result.errors[:3])}; "
                                   f"see {Path(folder) / (name + '.log')}")
    return result.figures


def cold_starts(where, folder, files, step):
    """Every rate from reset to lock: each passive setting from both rails, and the corner's bank offset by
    parts of a step."""
    sources = rnm.model_sources(controller=True) + [HERE / "cold_start_tb.sv"]
    vvp = rnm.compile(folder / "cold", sources, "cold_start_tb", name="cold_start")
    cases = dict(files)
    own = files["corner_from0"].read_text()
    for part in OFFSETS:
        path = folder / f"params_corner_offset{round(part * 100)}.txt"
        path.write_text(modelfit.offset_bank(own, step ** part))
        cases[f"corner_offset{round(part * 100)}"] = path
    jobs = [(label, path, rate) for label, path in cases.items() for rate in modelfit.RATES]

    def one(job):
        label, path, rate = job
        name = f"{label}_rate{rate}"
        try:
            figures = model_run(vvp, folder / "cold" / name, path,
                                (f"rate={rate}", f"limit_us={LIMIT_US}", f"hold_ns={HOLD_NS}"), "cold_start")
        except rnm.AssertionFailure as error:
            # the model's own checks failed the case, which is a result, not a broken run
            print(f"# cold start {name}: {error}", file=sys.stderr)
            return name, {"locked": 0, "cal_fail": 0, "assertion": 1}
        for key in ("locked", "cal_fail", "band", "windows", "preset_code", "preset_locked"):
            if key not in figures:
                raise sim.SimError(f"cold start {name}: no figure {key}")
        return name, figures

    return dict(sim.pool_map(one, jobs))


def temperature_ramps(folder, params):
    """Lock at one end of the temperature range, then ramp to the other at every rate."""
    sources = rnm.model_sources(controller=True) + [HERE / "temperature_tb.sv"]
    vvp = rnm.compile(folder / "ramp", sources, "temperature_tb", name="temperature")
    jobs = [(rate, cold_first) for rate in modelfit.RATES for cold_first in (True, False)]

    def one(job):
        rate, cold_first = job
        ends = (COLD, HOT) if cold_first else (HOT, COLD)
        name = f"rate{rate}_{'up' if cold_first else 'down'}"
        try:
            figures = model_run(vvp, folder / "ramp" / name, params,
                                (f"rate={rate}", f"limit_us={LIMIT_US}", f"ramp_us={RAMP_US}",
                                 f"settle_us={RAMP_SETTLE_US}", f"from={ends[0]:g}", f"to={ends[1]:g}"), "temperature")
        except rnm.AssertionFailure as error:
            # vctrl leaving the control range in lock is the drift not held
            print(f"# temperature ramp {name}: {error}", file=sys.stderr)
            return name, {"assertion": 1}
        for key in ("vctrl_low_v", "vctrl_high_v", "lock_lost", "locked_at_end"):
            if key not in figures:
                raise sim.SimError(f"temperature ramp {name}: no figure {key}")
        return name, figures

    return dict(sim.pool_map(one, jobs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "model" / where.name
    folder.mkdir(parents=True, exist_ok=True)
    if not TABLES.is_file():
        raise sim.SimError(f"no table file {TABLES.relative_to(ROOT)}")
    icp_codes = modelfit.icp_table(TABLES.read_text())
    filter_values = modelfit.filter_values(pump.cell_text("loopfilter"))

    found = characterise(where, folder, icp_codes)
    figures = {}
    tc = modelfit.vco_tc(found["cold_hz"], found["hot_hz"], found["mids"][found["bands"][2]])
    drift = abs(tc) * modelfit.TEMPERATURE_SPAN
    all_fits = fits(where, found, icp_codes)

    # pump mismatch: extreme samples over the sample-free pump at the 6.4 GHz landing code
    landing = modelfit.landing(found["levels"], all_fits[0].rows[found["bands"][2]], 6.4e9)
    points = all_fits[0].pump_points
    code = found["landing_code"]
    nominal = {"up": np.interp(landing, points, all_fits[0].pump_up[code]),
               "dn": np.interp(landing, points, all_fits[0].pump_dn[code])}
    samples = {"up": [np.interp(landing, sample[0], sample[1]) for sample in found["samples"]],
               "dn": [np.interp(landing, sample[0], sample[2]) for sample in found["samples"]]}
    ratios = modelfit.pump_ratios(samples, nominal)

    nominal_cases = loop_cases(all_fits[0], icp_codes, drift, filter_values)
    crossed_cases = [case for fit in all_fits[1:] for case in loop_cases(fit, icp_codes, drift, filter_values)]
    extreme_fits = all_fits if where.name != "tt" else all_fits[1:]
    pump_cases = []
    for fit in extreme_fits:
        pump_cases += [case for case in loop_cases(fit, icp_codes, drift, filter_values, (ratios[0], ratios[0]),
                                                   "pumplow_") if case["name"].endswith("_low")]
        pump_cases += [case for case in loop_cases(fit, icp_codes, drift, filter_values, (ratios[1], ratios[1]),
                                                   "pumphigh_") if case["name"].endswith("_high")]

    # pump and VCO mismatch together, the VCO's from the recorded mismatch run
    spread = modelfit.kvco_spread(KVCO_SPREAD.read_text(), where.name)
    mismatch_cases = []
    for fit in all_fits:
        mismatch_cases += [case for case in loop_cases(fit, icp_codes, drift, filter_values, (ratios[0], ratios[0]),
                                                       "mismatchlow_", (spread[0], spread[0]))
                           if case["name"].endswith("_low")]
        mismatch_cases += [case for case in loop_cases(fit, icp_codes, drift, filter_values, (ratios[1], ratios[1]),
                                                       "mismatchhigh_", (spread[1], spread[1]))
                           if case["name"].endswith("_high")]

    nominal_figures = modelfit.extremes(nominal_cases)
    crossed_figures = modelfit.extremes(crossed_cases)
    pump_figures = modelfit.extremes(pump_cases)
    every = modelfit.extremes(nominal_cases + crossed_cases + pump_cases + mismatch_cases)
    figures.update({
        "bw_min_mhz": nominal_figures["bw_min_mhz"], "bw_max_mhz": nominal_figures["bw_max_mhz"],
        "peaking_db": nominal_figures["peaking_db"],
        "bw_min_crossed_mhz": crossed_figures["bw_min_mhz"], "bw_max_crossed_mhz": crossed_figures["bw_max_mhz"],
        "peaking_crossed_db": crossed_figures["peaking_db"],
        "bw_min_pump_mhz": pump_figures["bw_min_mhz"], "bw_max_pump_mhz": pump_figures["bw_max_mhz"],
        "peaking_pump_db": pump_figures["peaking_db"],
        "loop_gain_min": every["loop_gain_min"], "loop_gain_max": every["loop_gain_max"],
        "pump_sample_low": ratios[0], "pump_sample_high": ratios[1],
        "kvco_sample_low": spread[0], "kvco_sample_high": spread[1],
        "vco_tc_ppm_per_k": tc * 1e6,
        "pfd_reset_ps": found["pfd"][0] * 1e12, "pfd_slip_ps": found["pfd"][1] * 1e12,
        "ilfd_low_edge": found["ilfd"]["low_edge"], "ilfd_high_edge": found["ilfd"]["high_edge"],
        "ilfd_lock_low_pct": found["ilfd"]["lock"][0] * 100, "ilfd_lock_high_pct": found["ilfd"]["lock"][1] * 100,
        "ilfd_lock_tests": found["ilfd"]["tests"],
    })
    figures["cpu_characterise_s"] = sim.cpu_seconds()
    for rate, band in found["bands"].items():
        figures[f"band_rate{rate}"] = band
    figures["vco_bands_measured"] = len(found["measured_bands"])
    for case in nominal_cases + crossed_cases + pump_cases + mismatch_cases:
        figures[f"case_{case['name']}_bw_mhz"] = case["bw_mhz"]
        figures[f"case_{case['name']}_peaking_db"] = case["peaking_db"]
        figures[f"case_{case['name']}_gain"] = case["gain"]
        figures[f"case_{case['name']}_kvco_ghz_per_v"] = case["kvco"] / 1e9
        figures[f"case_{case['name']}_icp_ua"] = case["icp"] * 1e6
        figures[f"case_{case['name']}_landing_v"] = case["landing_v"]
        figures[f"case_{case['name']}_band_tuned"] = int(case["tuned"])

    files = {}
    for fit in all_fits:
        # The model's filter asserts on vctrl above vdd, and a start exactly at the rail reads a rounding
        # above it, so the upper start sits 0.1 mV below. The start is lost when the controller presets
        # both nodes, before it enables the VCO or releases the divider, so the other passives start
        # from 0 V alone.
        starts = ((0.0, "from0"), (where.vdd - 1e-4, "fromvdd")) if fit is all_fits[0] else ((0.0, "from0"),)
        for start, label in starts:
            text = modelfit.params_text(params_values(fit, found, start, tc, filter_values))
            path = folder / f"params_{fit.passives.label}_{label}.txt"
            path.write_text(text)
            files[f"{fit.passives.label}_{label}"] = path
    sim.print_figures(figures)

    # cold start and temperature ramp in the model
    step = (found["mids"][0] / found["mids"][-1]) ** (1 / 15)
    started = cold_starts(where, folder, files, step)
    failed = []
    times = []
    for name, result in started.items():
        good = (result["locked"] == 1 and result["cal_fail"] == 0 and "cold_start_us" in result
                and not result.get("assertion"))
        print(f"cold_{name}_locked = {int(good)}")
        if result.get("assertion"):
            print(f"cold_{name}_assertion = 1")
        if good:
            print(f"cold_{name}_us = {result['cold_start_us']:.4g}")
            times.append(result["cold_start_us"])
        else:
            failed.append(name)
        for key in ("band", "windows", "preset_code", "preset_locked", "codes_tried", "edge_low", "edge_high", "dac"):
            if key in result:
                print(f"cold_{name}_{key} = {result[key]:g}")
    ramps = temperature_ramps(folder, files["corner_from0"])
    for name, result in ramps.items():
        if result.get("assertion"):
            print(f"ramp_{name}_assertion = 1")
            print(f"ramp_{name}_held = 0")
            continue
        for key, value in result.items():
            print(f"ramp_{name}_{key} = {value:.4g}")
        excursion = (result["vctrl_high_v"] - result["vctrl_low_v"]) * 1e3
        print(f"ramp_{name}_excursion_mv = {excursion:.4g}")
        print(f"ramp_{name}_held = {int(result['lock_lost'] == 0 and result['locked_at_end'] == 1)}")
    if times and not failed:
        print(f"cold_start_us = {max(times):.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.4g}")
    # A case that does not lock is a result of the design, so the bench leaves cold_start_us out, which
    # fails that row alone, and keeps its exit code for runs that could not give a figure.
    print(f"cold_start_failures = {len(failed)}")
    if failed:
        print(f"# cold start did not lock, or failed the model's checks, in {', '.join(failed)}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
