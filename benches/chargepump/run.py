#!/usr/bin/env python3
"""Charge pump bench: currents over the control range, idle node, hold, preset, lock charge, mismatch."""

import argparse
import re
import resource
import sys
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

# bias cell feeding ib and vmid, the ILFD diode as its other load
SUPPLY = """Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Xbias vdd ibcp ibdiv vmid vdd 0 bias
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
Vhold hold 0 0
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
.options method=trap rshunt=1e12
.tran 20p {stop} 0 100p
"""

# Each sweep starts from a guess of the latch state of its switch pairs, because an operating
# point from scratch does not always converge at ff.
LATCHES = {
    "idle": {"upout": 1, "upidle": 0, "dnout": 0, "dnidle": 1},
    "up": {"upout": 0, "upidle": 1, "dnout": 0, "dnidle": 1},
    "dn": {"upout": 1, "upidle": 0, "dnout": 1, "dnidle": 0},
}


class Bench:
    def __init__(self, where, folder, cell="chargepump", extra=""):
        self.where = where
        self.folder = folder
        self.cell = cell
        self.extra = extra
        self.cells = sim.netlist(["bias", "chargepump", "loopfilter"])

    def deck(self, title, body, control):
        pump = f"Xpump up upb dn dnb c3 c2 c1 c0 hold pre vmid ibcp vctrl vc1 vddp 0 {self.cell}\n"
        return (f"* {title}\n{sim.header(self.where)}{self.cells}{self.extra}"
                + SUPPLY + body + pump + control + ".end\n")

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


def run_dc(bench, name, title, body, control, folder=None):
    """A DC deck under the first options that converge, with the shunt it ran with."""
    for rshunt, extra in DC_OPTIONS:
        try:
            run = bench.run(name, title, body + f".options rshunt={rshunt:g}{extra}\n", control, folder)
            return run, rshunt
        except sim.SimError as error:
            failure = error
    raise failure


def dc_tables(bench, codes, tag="dc"):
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
        for hold in ("holdup", "holddn"):
            held = idle.wave(f"{hold}{code}")
            table[hold] = (np.interp(points, check_sweep(held, points, f"code {code} {hold}"), held["i(vmeter)"])
                           + shunt_current(points, rshunt))
        pairs = ", ".join(f"{v:.5f}, {g:.6f}" for v, g in zip(sweep_v, wave["v(xpump.vbp)"]))
        source = f"Bvbp vbpheld 0 V = pwl(v(vx), {pairs})\nRvbp vbpheld xpump.vbp 1\n"
        guess = {name: float(wave[f"v({name})"][0]) for name in names}
        for name, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            body = STATIC + source + nodeset(where, guess, name)
            control = sim.control(*levels(where, code), *state(where, up, dn, 0), f"alter vsweep = {points[0]:g}",
                                  sweep, f"wrdata {name}.txt i(vmeter)")
            run, forced_shunt = run_dc(bench, f"{tag}_{name}", f"pump {name} current at code {code}, vbp held", body,
                                       control, bench.folder / f"{tag}_c{code}")
            held = run.wave(name)
            current = (np.interp(points, check_sweep(held, points, f"code {code} {name}"), held["i(vmeter)"])
                       + shunt_current(points, forced_shunt))
            # vmeter carries current from vctrl into the sweep source, so dn reads negative
            table[name] = current if name == "up" else -current
    return points, tables


def lock_charge(bench, code, level, name):
    """Net charge into vctrl per cycle with equal up and dn pulses, each cycle measured."""
    where = bench.where
    stop = FIRST_PULSE + CYCLES * PERIOD
    body = "".join(f"Vb{bit} c{bit} 0 {where.vdd * ((code >> bit) & 1):g}\n" for bit in range(4))
    body += PULSES.format(first=FIRST_PULSE, flat=PULSE - 10e-12, period=PERIOD, level=level, stop=stop)
    measures = [f"meas tran q{k} integ i(vmeter) from={FIRST_PULSE - 0.2e-9 + k * PERIOD:g} "
                f"to={FIRST_PULSE - 0.2e-9 + (k + 1) * PERIOD:g}" for k in range(CYCLES)]
    run = bench.run(name, f"equal pulses at {level:g} V, code {code}", body, sim.control("run", *measures))
    return [run[f"q{k}"] for k in range(CYCLES)]


def preset_run(bench, start_v, label):
    stop = START_STEP
    body = PRESET.format(start_v=f"{start_v:g}", stop=f"{stop:g}")
    control = sim.control("run", f"meas tran vmid_end find v(vmid) at={stop:g}", "wrdata preset.txt v(vctrl) v(vc1) v(vmid)")
    result = bench.run("preset", f"preset of vctrl and C1 from {label}", body, control, bench.folder / f"preset_{label}")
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

    for start_v, label in ((0.0, "from0"), (where.vdd, "fromvdd")):
        figures.update(preset_run(bench, start_v, label))
    return figures


def mismatch(where, folder, samples):
    """The loop code over the range and the charge per cycle at mid range, each sample its own offsets."""
    text = pump.cell_text("chargepump")
    figures = {}
    worst_mm, idle_mv, offsets, icps = [], [], [], []
    for sample in range(samples):
        name = f"chargepump_s{sample}"
        copy, offsets_by_device = pump.mismatched_copy(text, "chargepump", name, sample, where.sigma_vt)
        bench = Bench(where, folder / f"s{sample}", name, copy)
        points, tables = dc_tables(bench, [LOOP_CODE])
        table = tables[LOOP_CODE]
        centre = min(points, key=lambda point: abs(point - where.vdd / 2))
        gap, at = pump.worst_mismatch(points, table["up"], table["dn"])
        index = points.index(at)
        icp = table["dn"][points.index(centre)]
        signed = 100 * (table["up"][index] - table["dn"][index]) / nominal_icp(where, LOOP_CODE)
        error = pump.idle_error(points, table["vidle"])[0] * 1e3
        charges = lock_charge(bench, LOOP_CODE, centre, f"lock_{tag_of(centre)}")
        offset = pump.cycle_offset(charges, icp, SETTLED) * 1e12
        figures[f"mismatch_pct_s{sample}"] = signed
        figures[f"mismatch_at_v_s{sample}"] = at
        figures[f"idle_error_mv_s{sample}"] = error
        figures[f"icp_ua_s{sample}"] = icp * 1e6
        figures[f"offset_ps_s{sample}"] = offset
        worst_mm.append(signed)
        idle_mv.append(error)
        offsets.append(offset)
        icps.append(icp * 1e6)
    for key, values in (("mismatch", worst_mm), ("idle_error", idle_mv), ("offset", offsets)):
        unit = {"mismatch": "pct", "idle_error": "mv", "offset": "ps"}[key]
        median, worst, rms = pump.spread(values)
        figures[f"{key}_median_{unit}"] = median
        figures[f"{key}_worst_{unit}"] = worst
        figures[f"{key}_rms_{unit}"] = rms
    figures["icp_min_ua"] = min(icps)
    figures["icp_max_ua"] = max(icps)
    figures["icp_median_ua"] = float(np.median(icps))
    figures["devices_with_offsets"] = len(offsets_by_device)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--mismatch", action="store_true",
                        help="seeded delvtrand on every pump transistor instead of the nominal figures")
    parser.add_argument("--samples", type=int, help="mismatch samples (default: the limits file's count)")
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "chargepump" / where.name

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.mismatch:
        samples = int(where.mismatch_samples) if args.samples is None else args.samples
        if samples < 1:
            raise sim.SimError("mismatch needs one or more samples")
        print(f"# delvtrand with sigma {where.sigma_vt * 1e3:g} mV on every pump transistor, {samples} samples, "
              f"code {LOOP_CODE}")
        figures = mismatch(where, folder / "mismatch", samples)
    else:
        figures = nominal(where, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
