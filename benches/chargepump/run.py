#!/usr/bin/env python3
"""Charge pump bench: currents over the control range, idle node, hold and release, preset, lock charge, mismatch."""

import argparse
import re
import resource
import sys
from multiprocessing.pool import ThreadPool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import pump, sim

CODES = range(16)
LOOP_CODE = 3
POWER_CODE = 5
SWEEP_STEP = 0.01
POINT_STEP = 0.05
# Every node of the DC decks carries a shunt, because the ff operating points do not converge
# without one. A deck that still fails is run again with the next options.
DC_OPTIONS = ((1e10, ""), (1e10, " noopiter"), (1e9, " noopiter"))
START_STEP = 100e-9
PRESET_BAND = 5e-3

# equal up and dn pulses in lock
PERIOD = 2.5e-9
PULSE = 40e-12
FIRST_PULSE = 0.5e-9
CYCLES = 5
SETTLED = 0.2e-12
OFFSET_CODES = (0, 15)

# release from hold: the run starts from the held operating point, and hold falls 0.1 ns before the
# first pulse, inside the first cycle's window
RELEASE_LEAD = 0.1e-9
RELEASE_CYCLES = 4
RELEASE_SETTLED = 0.02e-15

# vctrl of the 6.4 GHz landing of the transistor loop, where Icp must hold under mismatch
LANDING = {"tt": 0.2553, "ss": 0.2956, "ff": 0.3294}

# bias cell feeding ib and vmid, the ILFD diode as its other load
SUPPLY = """Vdd vdd 0 {{vdd}}
Vddp vddp 0 {{vdd}}
Xbias vdd ibcp ibdiv vmid vdd 0 {bias}
Nilfd ibdiv ibdiv vdd vdd pmos_lvt l=40n nfin=8
"""

STATIC = """Vb3 c3 0 0
Vb2 c2 0 0
Vb1 c1 0 0
Vb0 c0 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vhold hold 0 0
Vpre pre 0 0
Vmeter vctrl vx 0
Vsweep vx 0 0.35
Rc1 vc1 vctrl 7.5k
"""

# up and dn from pulses through inverters sized as the PFD's output stage
PULSES = """Vddd vddd 0 {{vdd}}
Vpu bu 0 pulse({{vdd}} 0 {first:g} 10p 10p {flat:g} {period:g})
Vpd bd 0 pulse({{vdd}} 0 {first:g} 10p 10p {flat:g} {period:g})
Nrip up bu vddd vddd pmos_lvt l=20n nfin=2
Nrin up bu 0 0 nmos_lvt l=20n nfin=1
Nrbp upb up vddd vddd pmos_lvt l=20n nfin=2
Nrbn upb up 0 0 nmos_lvt l=20n nfin=1
Nfip dn bd vddd vddd pmos_lvt l=20n nfin=2
Nfin dn bd 0 0 nmos_lvt l=20n nfin=1
Nfbp dnb dn vddd vddd pmos_lvt l=20n nfin=2
Nfbn dnb dn 0 0 nmos_lvt l=20n nfin=1
Cup up 0 {{cwire}}
Cupb upb 0 {{cwire}}
Cdn dn 0 {{cwire}}
Cdnb dnb 0 {{cwire}}
Vhold hold 0 {hold}
Vpre pre 0 0
Vmeter vctrl vx 0
Vlevel vx 0 {level:g}
Rc1 vc1 vctrl 7.5k
.options method=trap
.tran 1p {stop:g} 0 2p
"""

PRESET = """Vb3 c3 0 0
Vb2 c2 0 {{vdd}}
Vb1 c1 0 0
Vb0 c0 0 {{vdd}}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vhold hold 0 {{vdd}}
Vpre pre 0 {{vdd}}
Xfilter vctrl vc1 0 loopfilter
.ic v(vctrl)={start_v} v(vc1)={start_v}
.options method=trap rshunt={shunt}
.tran 20p {stop} 0 100p
"""

# At ss and -40 C the preset deck's operating point can stop on a tiny time step; the deck is then
# run again with a 10 GOhm shunt on every node.
PRESET_SHUNTS = ("1e12", "1e10")

# Each sweep starts from a guess of the latch state of its switch pairs, because an operating
# point from scratch does not always converge at ff.
LATCHES = {
    "idle": {"upout": 1, "upidle": 0, "dnout": 0, "dnidle": 1},
    "up": {"upout": 0, "upidle": 1, "dnout": 0, "dnidle": 1},
    "dn": {"upout": 1, "upidle": 0, "dnout": 1, "dnidle": 0},
}


class Bench:
    def __init__(self, where, folder, cell="chargepump", extra="", bias="bias"):
        self.where = where
        self.folder = folder
        self.cell = cell
        self.bias = bias
        self.extra = extra
        self.cells = sim.netlist(["bias", "chargepump", "loopfilter"])

    def deck(self, title, body, control):
        pump = f"Xpump up upb dn dnb c3 c2 c1 c0 hold pre vmid ibcp vctrl vc1 vddp 0 {self.cell}\n"
        return (f"* {title}\n{sim.header(self.where)}{self.cells}{self.extra}"
                + SUPPLY.format(bias=self.bias) + body + pump + control + ".end\n")

    def run(self, name, title, body, control, folder=None):
        return sim.run(self.deck(title, body, control), folder or self.folder, name)


def sweep_points(where):
    top = round(where.vdd - 0.15, 4)
    points = [round(0.15 + POINT_STEP * k, 4) for k in range(int((top - 0.15) / POINT_STEP) + 1)]
    return [point for point in points if point < top - 1e-3] + [top]


def levels(where, code):
    return [f"alter vb{bit} = {where.vdd * ((code >> bit) & 1):g}" for bit in range(4)]


def state(where, up, dn, hold):
    vdd = where.vdd
    return [f"alter vup = {vdd * up:g}", f"alter vupb = {vdd * (1 - up):g}",
            f"alter vdn = {vdd * dn:g}", f"alter vdnb = {vdd * (1 - dn):g}", f"alter vhold = {vdd * hold:g}"]


def nodeset(where, guess, latch):
    values = {**guess, **{f"xpump.{node}": where.vdd * level for node, level in LATCHES[latch].items()}}
    if latch == "up":
        values["xpump.vidle"] = 0.0
    elif latch == "dn":
        values["xpump.vidle"] = where.vdd
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return "".join(".nodeset " + " ".join(items[k:k + 8]) + "\n" for k in range(0, len(items), 8))


def node_names(log):
    """Node voltages of the circuit, from a 'print all' after an operating point."""
    names = []
    for line in log.splitlines():
        name, mark, value = line.partition(" = ")
        name = name.strip()
        if mark and "#" not in name and re.fullmatch(r"[\w.]+", name) and name not in ("v-sweep",):
            try:
                float(value)
            except ValueError:
                raise sim.SimError(f"unreadable operating point line {line!r}") from None
            names.append(name)
    if "xpump.vbp" not in names or "xpump.vidle" not in names:
        raise sim.SimError("the operating point printed no xpump.vbp and xpump.vidle")
    return names


def check_sweep(wave, points, what):
    sweep = wave["v-sweep"]
    if sweep.size < 2 or abs(sweep[0] - points[0]) > 1e-6 or sweep[-1] < points[-1] - 1e-6:
        raise sim.SimError(f"{what}: the sweep did not cover {points[0]} to {points[-1]} V")
    return sweep


def shunt_current(points, rshunt):
    """What the node shunts on vctrl and vc1 take from the sweep point, added back to each current."""
    return 2 * np.asarray(points) / rshunt


def run_first(bench, name, title, body, control, extras, folder=None):
    """The deck with each extra text in turn; the first run that succeeds, and the index of its extra."""
    for index, extra in enumerate(extras):
        try:
            return bench.run(name, title, body + extra, control, folder), index
        except sim.SimError as error:
            failure = error
    raise failure


def run_dc(bench, name, title, body, control, folder=None):
    """A DC deck under the first options that converge, with the shunt it ran with."""
    extras = [f".options rshunt={rshunt:g}{extra}\n" for rshunt, extra in DC_OPTIONS]
    run, index = run_first(bench, name, title, body, control, extras, folder)
    return run, DC_OPTIONS[index][0]


def dc_tables(bench, codes, tag="dc", held=True):
    """Up and down current, idle node, supply and hold current of each code at the sweep points.

    The idle sweep lets the amplifier settle vbp. The up and dn sweeps then hold vbp at that value
    through a table source, as it is held over a pulse in lock, and each starts from the idle
    solution at its first point.
    """
    where = bench.where
    points = sweep_points(where)
    sweep = f"dc vsweep {points[0]:g} {points[-1] + SWEEP_STEP / 2:g} {SWEEP_STEP:g}"
    probe = levels(where, LOOP_CODE) + state(where, 0, 0, 0) + [f"alter vsweep = {where.vdd / 2:g}", "op", "print all"]
    names = node_names(run_dc(bench, f"{tag}_op", "pump operating point", STATIC + nodeset(where, {}, "idle"),
                              sim.control(*probe))[0].log)
    saved = " ".join(f"v({name})" for name in names)

    lines = []
    for code in codes:
        lines += levels(where, code) + state(where, 0, 0, 0)
        lines += [sweep, f"wrdata idle{code}.txt i(vddp) i(vmeter) {saved}"]
        if held:
            lines += state(where, 1, 0, 1) + [sweep, f"wrdata holdup{code}.txt i(vmeter)"]
            lines += state(where, 0, 1, 1) + [sweep, f"wrdata holddn{code}.txt i(vmeter)"]
    idle, rshunt = run_dc(bench, f"{tag}_idle", "pump idle and hold sweeps", STATIC + nodeset(where, {}, "idle"),
                          sim.control(*lines))

    tables = {code: {} for code in codes}
    for code in codes:
        wave = idle.wave(f"idle{code}")
        sweep_v = check_sweep(wave, points, f"code {code} idle")
        table = tables[code]
        table["vidle"] = np.interp(points, sweep_v, wave["v(xpump.vidle)"])
        table["supply"] = -np.interp(points, sweep_v, wave["i(vddp)"])
        table["idle"] = np.interp(points, sweep_v, wave["i(vmeter)"]) + shunt_current(points, rshunt)
        for hold in ("holdup", "holddn") if held else ():
            held_wave = idle.wave(f"{hold}{code}")
            table[hold] = (np.interp(points, check_sweep(held_wave, points, f"code {code} {hold}"),
                                     held_wave["i(vmeter)"]) + shunt_current(points, rshunt))
        pairs = ", ".join(f"{v:.5f}, {g:.6f}" for v, g in zip(sweep_v, wave["v(xpump.vbp)"]))
        source = f"Bvbp vbpheld 0 V = pwl(v(vx), {pairs})\nRvbp vbpheld xpump.vbp 1\n"
        guess = {name: float(wave[f"v({name})"][0]) for name in names}
        for name, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            body = STATIC + source + nodeset(where, guess, name)
            control = sim.control(*levels(where, code), *state(where, up, dn, 0), f"alter vsweep = {points[0]:g}",
                                  sweep, f"wrdata {name}.txt i(vmeter)")
            run, forced_shunt = run_dc(bench, f"{tag}_{name}", f"pump {name} current at code {code}, vbp held", body,
                                       control, bench.folder / f"{tag}_c{code}")
            swept = run.wave(name)
            current = (np.interp(points, check_sweep(swept, points, f"code {code} {name}"), swept["i(vmeter)"])
                       + shunt_current(points, forced_shunt))
            # vmeter carries current from vctrl into the sweep source, so dn reads negative
            table[name] = current if name == "up" else -current
    return points, tables


def pulse_charges(bench, code, level, name, cycles, release=None):
    """Net charge into vctrl per cycle with equal up and dn pulses, each cycle measured.

    With release given, hold is high from the start and falls at that time.
    """
    where = bench.where
    stop = FIRST_PULSE + cycles * PERIOD
    hold = "0" if release is None else f"pwl(0 {{vdd}} {release:g} {{vdd}} {release + 30e-12:g} 0)"
    body = "".join(f"Vb{bit} c{bit} 0 {where.vdd * ((code >> bit) & 1):g}\n" for bit in range(4))
    body += PULSES.format(first=FIRST_PULSE, flat=PULSE - 10e-12, period=PERIOD, level=level, stop=stop, hold=hold)
    measures = [f"meas tran q{k} integ i(vmeter) from={FIRST_PULSE - 0.2e-9 + k * PERIOD:g} "
                f"to={FIRST_PULSE - 0.2e-9 + (k + 1) * PERIOD:g}" for k in range(cycles)]
    # output switch drive over the last cycle, which a pump stuck in hold never gives
    last = f"from={FIRST_PULSE - 0.2e-9 + (cycles - 1) * PERIOD:g} to={stop:g}"
    measures += [f"meas tran upout_low min v(xpump.upout) {last}", f"meas tran dnout_high max v(xpump.dnout) {last}"]
    title = f"equal pulses at {level:g} V, code {code}" + ("" if release is None else f", hold until {release:g} s")
    control = sim.control("run", *measures)
    # At ff some samples' starting operating point fails from scratch; a retry gets the DC decks'
    # shunt and the switch latches' idle state as a guess.
    retries = ["", f".options rshunt=1e10\n{nodeset(where, {}, 'idle')}",
               f".options rshunt=1e10 noopiter\n{nodeset(where, {}, 'idle')}"]
    run, _ = run_first(bench, name, title, body, control, retries)
    pump.check_switched(run["upout_low"], run["dnout_high"], where.vdd, title)
    return [run[f"q{k}"] for k in range(cycles)]


def lock_charge(bench, code, level, name):
    return pulse_charges(bench, code, level, name, CYCLES)


def release_charges(bench, code, level, name):
    """Cycle charges of a pump released from hold just before the first pulse."""
    return pulse_charges(bench, code, level, name, RELEASE_CYCLES, FIRST_PULSE - RELEASE_LEAD)


def release_levels(where):
    """vctrl at vmid and at the two ends of the control range."""
    points = sweep_points(where)
    return {"mid": round(where.vdd / 2, 4), "low": points[0], "high": points[-1]}


def release_figures(bench, code, tag):
    """Charge of the first cycle after release beyond the settled cycle at each level, and every cycle's charge."""
    kicks, charges = {}, {}
    for name, level in release_levels(bench.where).items():
        charges[name] = release_charges(bench, code, level, f"{tag}_{name}")
        kicks[name] = pump.release_kick(charges[name], 0, RELEASE_SETTLED)
    return kicks, charges


def preset_run(bench, start_v, label):
    stop = START_STEP
    control = sim.control("run", f"meas tran vmid_end find v(vmid) at={stop:g}", "wrdata preset.txt v(vctrl) v(vc1) v(vmid)")
    for shunt in PRESET_SHUNTS:
        body = PRESET.format(start_v=f"{start_v:g}", stop=f"{stop:g}", shunt=shunt)
        try:
            result = bench.run("preset", f"preset of vctrl and C1 from {label}", body, control,
                               bench.folder / f"preset_{label}")
            break
        except sim.SimError as error:
            failure = error
    else:
        raise failure
    wave = result.wave("preset")
    vmid = result["vmid_end"]
    figures = {}
    for node in ("vctrl", "vc1"):
        value = wave[f"v({node})"]
        figures[f"preset_{node}_v_{label}"] = value[-1]
        figures[f"preset_{node}_ns_{label}"] = pump.settle_time(wave["time"], value, vmid, PRESET_BAND) * 1e9
    figures[f"preset_vmid_v_{label}"] = vmid
    return figures


def nominal_icp(where, code):
    """15 uA + 3 uA x code, moved as the bias cell's vdd/R reference moves with supply and resistors."""
    return (15 + 3 * code) * 1e-6 * (where.vdd / 0.7) / where.rscale


def tag_of(point):
    return f"v{round(point * 1000)}"


def nominal(where, folder):
    bench = Bench(where, folder)
    points, tables = dc_tables(bench, CODES)
    centre = min(points, key=lambda point: abs(point - where.vdd / 2))
    figures = {}
    worst = (0.0, None, None)
    worst_idle = (0.0, None, None)
    compliance = {"up": [0.0, 0.0], "dn": [0.0, 0.0]}
    leak = 0.0
    for code in CODES:
        table = tables[code]
        nominal_a = nominal_icp(where, code)
        for index, point in enumerate(points):
            figures[f"i_up_ua_c{code}_{tag_of(point)}"] = table["up"][index] * 1e6
            figures[f"i_dn_ua_c{code}_{tag_of(point)}"] = table["dn"][index] * 1e6
        gap, at = pump.worst_mismatch(points, table["up"], table["dn"])
        signed = table["up"][points.index(at)] - table["dn"][points.index(at)]
        figures[f"mismatch_pct_c{code}"] = 100 * signed / nominal_a
        figures[f"mismatch_at_v_c{code}"] = at
        if gap / nominal_a > abs(worst[0]) / 100:
            worst = (100 * signed / nominal_a, code, at)
        for name in ("up", "dn"):
            low, high = pump.compliance(points, table[name], centre)
            figures[f"compliance_{name}_low_pct_c{code}"] = low
            figures[f"compliance_{name}_high_pct_c{code}"] = high
            compliance[name] = [min(compliance[name][0], low), max(compliance[name][1], high)]
        error, at = pump.idle_error(points, table["vidle"])
        figures[f"idle_error_mv_c{code}"] = error * 1e3
        if abs(error) > abs(worst_idle[0]):
            worst_idle = (error, code, at)
        figures[f"icp_ua_c{code}"] = table["dn"][points.index(centre)] * 1e6
        figures[f"icp_vs_nominal_pct_c{code}"] = 100 * (table["dn"][points.index(centre)] / nominal_a - 1)
        leak = max(leak, float(np.max(np.abs(np.concatenate([table["holdup"], table["holddn"]])))))
    figures["mismatch_worst_pct"], figures["mismatch_worst_code"], figures["mismatch_worst_v"] = worst
    for name in ("up", "dn"):
        figures[f"compliance_{name}_low_pct"], figures[f"compliance_{name}_high_pct"] = compliance[name]
    figures["idle_error_worst_mv"] = worst_idle[0] * 1e3
    figures["idle_error_worst_code"], figures["idle_error_worst_v"] = worst_idle[1:]
    figures["i_hold_leak_na"] = leak * 1e9
    figures["power_mw"] = tables[POWER_CODE]["supply"][points.index(centre)] * where.vdd * 1e3

    # charge per cycle in lock, as the static phase offset it needs at the measured Icp
    cases = [(LOOP_CODE, point) for point in points if point in (0.15, 0.25, 0.35, 0.45) or point == points[-1]]
    cases += [(code, centre) for code in OFFSET_CODES]
    offsets = []
    for code, point in cases:
        icp = tables[code]["dn"][points.index(point)]
        charges = lock_charge(bench, code, point, f"lock_c{code}_{tag_of(point)}")
        offset = pump.cycle_offset(charges, icp, SETTLED) * 1e12
        figures[f"offset_ps_c{code}_{tag_of(point)}"] = offset
        offsets.append(offset)
    figures["offset_worst_ps"] = pump.spread(offsets)[1]

    landing = landing_of(where)
    for name in ("up", "dn"):
        figures[f"icp_{name}_landing_ua"] = float(np.interp(landing, points, tables[LOOP_CODE][name])) * 1e6
    figures["icp_landing_nominal_ua"] = nominal_icp(where, LOOP_CODE) * 1e6
    kicks, _ = release_figures(bench, LOOP_CODE, "release")
    for name in kicks:
        figures[f"release_fc_{name}"] = kicks[name] * 1e15

    for start_v, label in ((0.0, "from0"), (where.vdd, "fromvdd")):
        figures.update(preset_run(bench, start_v, label))
    return figures


def landing_of(where):
    if where.name not in LANDING:
        raise sim.SimError(f"no landing vctrl for corner {where.name!r}: give --landing")
    return LANDING[where.name]


def mismatch_sample(where, folder, sample):
    """One sample with its own offsets on every bias and pump transistor."""
    name = f"chargepump_s{sample}"
    copy, pump_offsets = pump.mismatched_copy(pump.cell_text("chargepump"), "chargepump", name, sample, where.sigma_vt)
    bias_copy, bias_offsets = pump.mismatched_copy(pump.cell_text("bias"), "bias", f"bias_s{sample}", sample,
                                                   where.sigma_vt)
    bench = Bench(where, folder / f"s{sample}", name, copy + bias_copy, f"bias_s{sample}")
    points, tables = dc_tables(bench, [LOOP_CODE], held=False)
    table = tables[LOOP_CODE]
    landing = landing_of(where)
    nominal_a = nominal_icp(where, LOOP_CODE)
    at = pump.worst_mismatch(points, table["up"], table["dn"])[1]
    index = points.index(at)
    up = float(np.interp(landing, points, table["up"]))
    down = float(np.interp(landing, points, table["dn"]))
    kicks, charges = release_figures(bench, LOOP_CODE, "release")
    middle = float(np.interp(release_levels(where)["mid"], points, table["dn"]))
    return {
        "up": up,
        "dn": down,
        "mismatch_pct": 100 * (table["up"][index] - table["dn"][index]) / nominal_a,
        "mismatch_at_v": at,
        "mismatch_landing_pct": 100 * (up - down) / nominal_a,
        "idle_error_mv": pump.idle_error(points, table["vidle"])[0] * 1e3,
        "offset_ps": pump.cycle_offset(charges["mid"], middle, SETTLED) * 1e12,
        "kicks": kicks,
        "devices": len(pump_offsets) + len(bias_offsets),
    }


def mismatch(where, folder, samples):
    """Icp at the landing, up/down match over the range, lock charge and release, each sample its own offsets."""
    with ThreadPool(sim.workers()) as pool:
        results = pool.map(lambda sample: mismatch_sample(where, folder, sample), range(samples))
    nominal_a = nominal_icp(where, LOOP_CODE)
    figures = {"landing_v": landing_of(where), "icp_nominal_ua": nominal_a * 1e6}
    for sample, result in enumerate(results):
        figures[f"icp_up_ua_s{sample}"] = result["up"] * 1e6
        figures[f"icp_dn_ua_s{sample}"] = result["dn"] * 1e6
        for key in ("mismatch_pct", "mismatch_at_v", "mismatch_landing_pct", "idle_error_mv", "offset_ps"):
            figures[f"{key}_s{sample}"] = result[key]
        for level, kick in result["kicks"].items():
            figures[f"release_fc_{level}_s{sample}"] = kick * 1e15
    for name in ("up", "dn"):
        low, high, sigma = pump.current_spread([result[name] for result in results], nominal_a)
        figures[f"icp_{name}_min_ua"] = low * 1e6
        figures[f"icp_{name}_max_ua"] = high * 1e6
        figures[f"icp_{name}_min_pct"] = 100 * (low / nominal_a - 1)
        figures[f"icp_{name}_max_pct"] = 100 * (high / nominal_a - 1)
        figures[f"icp_{name}_sigma_pct"] = sigma
    units = {"mismatch": "pct", "mismatch_landing": "pct", "idle_error": "mv", "offset": "ps"}
    for key, unit in units.items():
        median, worst, rms = pump.spread([result[f"{key}_{unit}"] for result in results])
        figures[f"{key}_median_{unit}"] = median
        figures[f"{key}_worst_{unit}"] = worst
        figures[f"{key}_rms_{unit}"] = rms
    for level in release_levels(where):
        figures[f"release_worst_fc_{level}"] = pump.spread([result["kicks"][level] for result in results])[1] * 1e15
    figures["devices_with_offsets"] = results[0]["devices"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--mismatch", action="store_true",
                        help="seeded delvtrand on every bias and pump transistor instead of the nominal figures")
    parser.add_argument("--samples", type=int, help="mismatch samples (default: the limits file's count)")
    parser.add_argument("--landing", type=float, help="vctrl of the 6.4 GHz landing (default: the corner's)")
    args = parser.parse_args()
    where = sim.corner(args.corner)
    if args.landing is not None:
        LANDING[where.name] = args.landing
    folder = sim.ROOT / "build" / "chargepump" / where.name

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.mismatch:
        samples = int(where.mismatch_samples) if args.samples is None else args.samples
        if samples < 2:
            raise sim.SimError("the current spread needs two or more mismatch samples")
        print(f"# delvtrand with sigma {where.sigma_vt * 1e3:g} mV on every bias and pump transistor, {samples} "
              f"samples, code {LOOP_CODE}")
        figures = mismatch(where, folder / "mismatch", samples)
    else:
        figures = nominal(where, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
