#!/usr/bin/env python3
"""Closed loop at 3.2 GHz (N = 16) from a phase step, at one corner."""

import argparse
import importlib.util
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import loop, quadrature, sim, vco, wave
from rouqabench.sim import SimError
from rouqabench.wave import crossings

PERIOD = 2.5e-9
N = 16
F_VCO = N / PERIOD
ICP_CODE = 3
MSEL = 2
LOOP_CELLS = ["bias", "pfd", "chargepump", "loopfilter"]
ALL_CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "calpath", "ilfd", "outbuf", "divider"]
ILFD_SCAN = tuple(range(1, 64, 6))
ILFD_HALVINGS = 3
ILFD_STOP = 10e-9
ILFD_WINDOW = 4e-9
RESTART = 10e-9
VCTRL_TRIMS = 2
# the reference inverter's delay from the source's mid-swing, so the first ref edge lands where asked
DRIVER_DELAY = 20e-12
SETTLE_SHIFT = 150e-12
# Kept under half a VCO period, so the correction within ten cycles cannot move a VCO edge across a
# reference edge and show up as a count of 15 or 17.
TRANSISTOR_SHIFT = -40e-12
TRANSISTOR_CYCLES = 10

# Dynamic TSPC and PFD nodes have no DC path, so every deck with them carries a shunt. Breakpoints
# closer than 10 fs are merged, because a rounding clash between two of them stalls the run.
OPTIONS = ".options method=trap rshunt=1e10 minbreak=1e-14\n"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco_bench = _load("vco_bench", sim.ROOT / "benches" / "vco" / "run.py")


@dataclass
class Preset:
    band: int
    vctrl: float
    kvco: float
    code: int
    edges: tuple
    volts: np.ndarray
    freqs: np.ndarray


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def characterise_vco(where, folder):
    """Band and control voltage for 6.4 GHz at this corner, from the VCO testbench's tuning sweep."""
    table = vco_bench.run_tuning(where, folder / "vco")
    band, volt, slope = vco.landing(table, F_VCO, where.vdd / 2)
    return Preset(band, volt, slope, 0, (0, 0), np.asarray(table.volts), np.asarray(table.row(band)))


def characterise_ilfd(where, preset, state, folder):
    """The preset with the ILFD code centred between its lock edges under the VCO's own drive."""
    low, high = ilfd_window(where, preset, state, folder / "ilfd")
    return replace(preset, code=(low + high) // 2, edges=(low, high))


def ilfd_locked(where, preset, state, code, folder):
    """Whether the ILFD locks to the transistor VCO at this code, in the loop top with the pump held.

    The VCO tap swings from its starved ground (about 0.25 V) to vdd, not rail to rail, so the
    injector never turns fully off, and the lock range differs from a rail-to-rail drive. The
    edges are therefore found with the real VCO.
    """
    trial = replace(preset, code=code)
    data = simulate(lambda step: core_deck(where, trial, state, None, None, ILFD_STOP, step),
                    folder, "core", 2e-12).wave("core")
    time = data["time"]
    start = ILFD_STOP - ILFD_WINDOW
    outputs = wave.window(crossings(time, data["v(xcore.ip)"] - data["v(xcore.in)"], 0.0, "rise"), start)
    if outputs.size < 4:
        return False
    injection = wave.frequency(time, data["v(xcore.vp)"] - data["v(xcore.vn)"], 0.0, start)
    return quadrature.lock_state(outputs, injection, least=4)["locked"]


def ilfd_window(where, preset, state, folder):
    """Low and high lock edges in tail code: a coarse scan, then a fixed number of halvings."""
    def check(code):
        return ilfd_locked(where, preset, state, code, folder / f"code{code}")

    with ThreadPoolExecutor(2) as pool:
        coarse = dict(zip(ILFD_SCAN, pool.map(check, ILFD_SCAN)))
    locked = [code for code in ILFD_SCAN if coarse[code]]
    if not locked:
        raise SimError(f"the ILFD locks to the VCO at none of the codes {list(ILFD_SCAN)}")
    low_good, high_good = min(locked), max(locked)
    low_bad = max([code for code in ILFD_SCAN if code < low_good], default=None)
    high_bad = min([code for code in ILFD_SCAN if code > high_good], default=None)
    for _ in range(ILFD_HALVINGS):
        trials = []
        if low_bad is not None and low_good - low_bad > 1:
            trials.append(("low", (low_good + low_bad) // 2))
        if high_bad is not None and high_bad - high_good > 1:
            trials.append(("high", (high_good + high_bad + 1) // 2))
        if not trials:
            break
        with ThreadPoolExecutor(2) as pool:
            answers = list(pool.map(lambda trial: check(trial[1]), trials))
        for (side, code), good in zip(trials, answers):
            if side == "low":
                low_good, low_bad = (code, low_bad) if good else (low_good, code)
            else:
                high_good, high_bad = (code, high_bad) if good else (high_good, code)
    return low_good, high_good


def bias_state(where, folder):
    """Operating point of the bias cell with its loads, as initial conditions for the loop top.

    The whole loop has no operating point that ngspice can find (rings and dynamic nodes), so the
    transistor run starts from initial conditions, and the bias cell would need 20 to 40 ns to
    start up from zero on its own.
    """
    deck = (f"* bias operating point, {where.name}\n" + sim.header(where) + sim.netlist(["bias"])
            + "Vdd vdd 0 {vdd}\n" + level("en", 1)
            + "Xbias en ibcp ibdiv vmid vdd 0 bias\n"
            + "Ncp ibcp ibcp vdd vdd pmos_lvt l=40n nfin=5\nNdiv ibdiv ibdiv vdd vdd pmos_lvt l=40n nfin=2\n"
            + sim.control("op", "print all") + ".end\n")
    run = sim.run(deck, folder, "bias")
    state = {}
    for name, value in run.figures.items():
        if name.startswith("xbias."):
            state["xcore." + name] = value
        elif name in ("ibcp", "ibdiv", "vmid"):
            state["xcore." + name] = value
    if "xcore.xbias.vg" not in state or "xcore.vmid" not in state:
        raise SimError("bias operating point: node voltages missing from the log")
    return state


# deck parts

def reference(first):
    """400 MHz square through an inverter built like the kit's INVx1, on the bench supply.

    ref stays low until its first rising edge at first, or for the whole run with None.
    """
    source = "{vdd}" if first is None else (
        f"pulse({{vdd}} 0 {first - DRIVER_DELAY:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})")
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
            f"Bvco vco 0 V = 0.5 * {{vdd}} * (1 + tanh(4 * sin({theta})))\n"
            f"Bfb fbsrc 0 V = 0.5 * {{vdd}} * (1 + tanh(20 * sin({theta} / {N} - {phase:.6f})))\n"
            "Rfb fbsrc fb 1k\nCfb fb 0 1f\n")


def settling_deck(where, preset, stop, max_step):
    """Transistor bias, PFD, pump and filter around the fitted oscillator, fb lagging ref."""
    # fb rises when the divided phase crosses a whole cycle; the first ref edge at 1 ns leads it
    first_fb = 1e-9 + SETTLE_SHIFT
    phase = 2 * np.pi * (F_VCO * first_fb / N)
    text = f"* closed loop settling run, {where.name}\n" + sim.header(where) + sim.netlist(LOOP_CELLS)
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n" + reference(1e-9)
    text += codes(preset) + level("hold", 0)
    text += "Xbias en_bias ibcp ibdiv vmid vdd 0 bias\n"
    text += "Xpfd ref fb up upb dn dnb slip vdd 0 pfd\n"
    text += "Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ibcp pumpout vc1 vdd 0 chargepump\n"
    text += "Vsense pumpout vctrl 0\n"
    text += "Xfilter vctrl vc1 0 loopfilter\n"
    # the ILFD's tail-current diode as the ibdiv load
    text += "Nibdiv ibdiv ibdiv vdd vdd pmos_lvt l=40n nfin=2\n"
    text += oscillator(preset, phase)
    text += f".ic v(vctrl)={preset.vctrl:.5f} v(vc1)={preset.vctrl:.5f} v(up)=0 v(dn)=0 v(excess)=0\n"
    text += OPTIONS + f".tran 1p {stop:.6e} 0 {max_step:g}\n"
    saved = "v(ref) v(fb) v(vco) v(vctrl) i(vsense) i(vdd)"
    text += sim.control(f"save {saved}", "run", f"wrdata loop.txt {saved}") + ".end\n"
    return text


def core_deck(where, preset, state, first_ref, release, stop, max_step):
    """The whole transistor loop. The pump holds until release and rst frees the divider at RESTART.

    The first ref edge comes at first_ref (none with None), and ref stays low before it.
    """
    text = f"* closed loop on transistors, {where.name}\n" + sim.header(where) + sim.netlist(ALL_CELLS)
    text += sim.include("circuits/rouqa_core.sp")
    text += "Vdd vdd 0 {vdd}\nVbench bench 0 {vdd}\n"
    text += reference(first_ref)
    text += codes(preset)
    text += step("en_vco", 0, 1, 100e-12) + step("en_ilfd", 0, 1, 100e-12)
    text += step("rst", 1, 0, RESTART)
    text += step("hold", 1, 0, release) if release is not None else level("hold", 1)
    text += ("Xcore ref en_bias en_vco en_ilfd band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0\n"
             "+ icp3 icp2 icp1 icp0 msel1 msel0 cal_sel cal_en hold preset rst\n"
             "+ clk_i clk_ib clk_q clk_qb fb slip vctrl vdd 0 rouqa_core\n")
    text += "".join(f"Cload_{name} {name} 0 20f\n" for name in ("clk_i", "clk_ib", "clk_q", "clk_qb"))
    # The run starts from initial conditions: the filter at the lock point, the bias cell at its
    # operating point, the PFD idle, and each ring pushed off its balanced state.
    start = {"vctrl": preset.vctrl, "xcore.vc1": preset.vctrl, "xcore.xpfd.bu": where.vdd,
             "xcore.xpfd.bd": where.vdd, "xcore.vp": where.vdd, "xcore.vn": 0.0, "xcore.ip": where.vdd,
             "xcore.in": 0.0, **state}
    text += ".ic " + " ".join(f"v({node})={value:.5g}" for node, value in start.items()) + "\n"
    text += OPTIONS + f".tran 1p {stop:.6e} 0 {max_step:g} uic\n"
    # the pump current is what the filter capacitors take, since the VCO gate draws none
    saved = ("v(ref) v(fb) v(xcore.vp) v(xcore.vn) v(xcore.ip) v(xcore.in) v(vctrl) i(vdd) v(clk_i) v(clk_q) "
             "@c.xcore.xfilter.c1[i] @c.xcore.xfilter.c2[i]")
    text += sim.control(f"save {saved}", "run", f"wrdata core.txt {saved}") + ".end\n"
    return text


# runs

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
        return sim.run(deck(max_step / 2), folder, name)


def edges(time, value, where):
    return crossings(time, value, where.vdd / 2, "rise")


def settling_run(where, preset, folder, stop, max_step):
    """Phase settling with the fitted oscillator; gives the lock and start errors."""
    run = simulate(lambda step: settling_deck(where, preset, stop, step), folder, "loop", max_step)
    data = run.wave("loop")
    time = data["time"]
    result = loop.figures(time, data["v(ref)"], data["v(fb)"], data["v(vco)"], data["i(vsense)"],
                          -data["i(vdd)"], where.vdd, N)
    paired, errors = loop.phase_errors(edges(time, data["v(ref)"], where), edges(time, data["v(fb)"], where),
                                       time[-1])
    result["settling_ns"] = loop.settling_ns(paired, errors)
    return result, (paired, errors, time, data["v(vctrl)"])


def core_run(where, preset, state, folder, shift, cycles, max_step):
    """The transistor loop released with fb off by shift from ref; returns the waveforms.

    Both PFD inputs stay quiet until the first pair, so the PFD starts idle and pairs each fb edge
    with its own ref edge. A PFD that has seen a lone edge pairs every later fb edge with the wrong
    ref edge. The divider leaves rst at RESTART, and a first run with the pump held and ref quiet
    finds its first fb edge, which does not depend on ref while the pump holds. The second run puts
    the first ref edge shift ahead of that fb edge and releases the pump at RESTART.
    """
    # The VCO testbench loads the tap with the calibration path running, and the loop top does not,
    # so the preset from the tuning sweep can be a percent fast. Probe runs trim vctrl by the local
    # Kvco until the loop top's VCO is within 0.1 % of 6.4 GHz.
    for trim in range(VCTRL_TRIMS + 1):
        probe = simulate(lambda step: core_deck(where, preset, state, None, None, RESTART + 3 * PERIOD, step),
                         folder / f"probe{trim}", "core", max_step)
        data = probe.wave("core")
        fb_rises = edges(data["time"], data["v(fb)"], where)
        fb_rises = fb_rises[fb_rises > RESTART]
        if fb_rises.size < 3:
            raise SimError("probe run: fb does not run after the divider restart")
        period = float(np.mean(np.diff(fb_rises)))
        if abs(period / PERIOD - 1) > 0.05:
            raise SimError(f"probe run: fb period is {period * 1e9:.4f} ns, so the chain is not at N = {N}")
        vco_hz = wave.frequency(data["time"], data["v(xcore.vp)"] - data["v(xcore.vn)"], 0.0, RESTART)
        if abs(vco_hz / F_VCO - 1) < 1e-3 or trim == VCTRL_TRIMS:
            break
        preset = replace(preset, vctrl=preset.vctrl - (vco_hz - F_VCO) / preset.kvco)
    target = float(fb_rises[0]) - shift
    stop = target + (cycles + 0.6) * PERIOD
    run = simulate(lambda step: core_deck(where, preset, state, target, RESTART, stop, step), folder, "core",
                   max_step)
    return run.wave("core"), RESTART, preset, vco_hz


def core_figures(where, data, release, cycles):
    time = data["time"]
    ref_rises = edges(time, data["v(ref)"], where)
    fb_rises = edges(time, data["v(fb)"], where)
    vco_rises = crossings(time, data["v(xcore.vp)"] - data["v(xcore.vn)"], 0.0, "rise")
    ref_rises = ref_rises[ref_rises > release]
    paired, errors = loop.phase_errors(ref_rises, fb_rises, time[-1])
    current = data["@c.xcore.xfilter.c1[i]"] + data["@c.xcore.xfilter.c2[i]"]
    keep = time >= release
    charge = loop.pump_charge(time[keep], current[keep], paired)
    result = {
        "start_error_ps": loop.start_error_ps(errors),
        "count_error": loop.count_error(paired, vco_rises, N, cycles=min(cycles, paired.size - 1)),
        "correction_sign": loop.correction_sign(charge, errors[0]),
        "correction_charge_fc": charge * 1e15,
        "power_mw": loop.power_mw(time, -data["i(vdd)"], where.vdd, paired),
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
    }
    if paired.size > loop.LOCK_CYCLES:
        result["lock_error_ps"] = loop.lock_error_ps(errors)
    return result, (paired, errors, time, data["v(vctrl)"])


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paired, errors, time, vctrl = trace
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(paired * 1e9, errors * 1e12, ".-", markersize=3)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits file; signoff's when it runs the bench")
    parser.add_argument("--wire-div", type=float, help="override of the divider wire multiplier")
    parser.add_argument("--form", choices=("two-run", "full"), default="two-run",
                        help="two-run: settling on the fitted oscillator plus ten cycles on transistors; "
                             "full: the whole transistor loop settling from the phase step")
    parser.add_argument("--stop", type=float, default=0.8e-6, help="settling time simulated after the step")
    parser.add_argument("--plot", help="PNG of the phase error and vctrl")
    args = parser.parse_args()

    try:
        where = sim.corner(args.corner, {"wire_div": args.wire_div} if args.wire_div else None)
        folder = sim.ROOT / "build" / "loop" / f"{where.name}_wire{where.wire_div:g}_{args.form}"
        began = cpu()
        preset = characterise_vco(where, folder / "character")
        state = bias_state(where, folder / "character" / "bias")
        spent = {"character_vco": cpu() - began}

        began = cpu()
        with ThreadPoolExecutor(2) as pool:
            # the settling run needs no ILFD code, so it runs beside the ILFD edge search
            settling = None
            if args.form == "two-run":
                settling = pool.submit(settling_run, where, preset, folder / "settling", args.stop, 2e-12)
            preset = characterise_ilfd(where, preset, state, folder / "character")
            settle, trace = settling.result() if settling else (None, None)
        spent["character_ilfd_and_settling"] = cpu() - began
        print(f"# preset from the block testbenches: band {preset.band}, vctrl {preset.vctrl:.4f} V, "
              f"ILFD code {preset.code} (lock edges {preset.edges[0]} to {preset.edges[1]} under VCO drive)")
        print(f"band = {preset.band}")
        print(f"vctrl_preset_v = {preset.vctrl:.4f}")
        print(f"kvco_ghz_per_v = {preset.kvco / 1e9:.4f}")
        print(f"ilfd_code = {preset.code}")
        print(f"ilfd_lock_low_code = {preset.edges[0]}")
        print(f"ilfd_lock_high_code = {preset.edges[1]}")

        began = cpu()
        if args.form == "full":
            data, release, trimmed, vco_hz = core_run(where, preset, state, folder / "full", SETTLE_SHIFT,
                                                      int(args.stop / PERIOD), 2e-12)
            print(f"vctrl_start_v = {trimmed.vctrl:.4f}")
            print(f"vco_start_ghz = {vco_hz / 1e9:.4f}")
            spent["full"] = cpu() - began
            result, trace = core_figures(where, data, release, loop.LOCK_CYCLES)
            print("# every figure below is from the whole transistor loop (schematic)")
            for key in ("lock_error_ps", "start_error_ps", "count_error", "correction_sign", "power_mw"):
                print(f"{key} = {result[key]:.4g}")
            title = f"Transistor loop, {where.name}, 3.2 GHz"
        else:
            data, release, trimmed, vco_hz = core_run(where, preset, state, folder / "transistors",
                                                      TRANSISTOR_SHIFT, TRANSISTOR_CYCLES, 2e-12)
            spent["transistors"] = cpu() - began
            core, _ = core_figures(where, data, release, TRANSISTOR_CYCLES)
            print("# settling run: transistor bias, pfd, chargepump and loopfilter around the oscillator and")
            print("# dividers fitted to the VCO testbench at this corner (schematic and fitted model)")
            print(f"lock_error_ps = {settle['lock_error_ps']:.4g}")
            print(f"start_error_ps = {settle['start_error_ps']:.4g}")
            print(f"settling_ns = {settle['settling_ns']:.4g}")
            print(f"settled_error_ps = {settle['settled_error_ps']:.4g}")
            print(f"settle_correction_sign = {settle['correction_sign']}")
            print(f"# transistor run: every block on transistors, {TRANSISTOR_CYCLES} reference cycles from "
                  f"lock with fb {-TRANSISTOR_SHIFT * 1e12:.0f} ps ahead of ref (schematic)")
            print(f"vctrl_start_v = {trimmed.vctrl:.4f}")
            print(f"vco_start_ghz = {vco_hz / 1e9:.4f}")
            print(f"count_error = {core['count_error']}")
            print(f"transistor_correction_sign = {core['correction_sign']}")
            print(f"transistor_start_error_ps = {core['start_error_ps']:.4g}")
            print(f"transistor_last_error_ps = {core['last_error_ps']:.4g}")
            print(f"correction_sign = {min(core['correction_sign'], settle['correction_sign'])}")
            print(f"power_mw = {core['power_mw']:.4g}")
            title = f"Settling run, {where.name}, 3.2 GHz (fitted oscillator, transistor pump)"
        for key, value in spent.items():
            print(f"cpu_{key}_s = {value:.0f}")
        if args.plot:
            plot(trace, args.plot, title)
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
