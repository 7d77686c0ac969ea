#!/usr/bin/env python3
"""Charge pump and loop filter bench: current against vctrl, hold leakage, preset and power."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import sim
from rouqabench.pump import settle_time, worst_mismatch

CODES = (0, 5, 15)
START_STEP = 100e-9
PRESET_BAND = 5e-3

# bias cell feeding ib and vmid, the ILFD diode as its other load
SUPPLY = """Vdd vdd 0 {{vdd}}
Vddp vddp 0 {{vdd}}
Xbias vdd ibcp ibdiv vmid vdd 0 bias
Nilfd ibdiv ibdiv vdd vdd pmos_lvt l=40n nfin=8
Vb3 c3 0 {b3}
Vb2 c2 0 {b2}
Vb1 c1 0 {b1}
Vb0 c0 0 {b0}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vhold hold 0 0
Vpre pre 0 0
Xpump up upb dn dnb c3 c2 c1 c0 hold pre vmid ibcp vctrl vc1 vddp 0 chargepump
"""

SWEEP = """* pump current against vctrl, code {code}
{header}
{cells}
""" + SUPPLY + """Vmeter vctrl vx 0
Vsweep vx 0 0.35
Rc1 vc1 vctrl 7.5k
{control}
.end
"""

PRESET = """* preset of vctrl and C1 from {label}
{header}
{cells}
""" + SUPPLY + """Xfilter vctrl vc1 0 loopfilter
.ic v(vctrl)={start_v} v(vc1)={start_v}
.options method=trap rshunt=1e12
.tran 20p {stop} 0 100p
{control}
.end
"""


def code_levels(code, vdd):
    return {f"b{bit}": f"{vdd * ((code >> bit) & 1):g}" for bit in range(4)}


def sweep_points(where):
    top = round(where.vdd - 0.15, 4)
    points = [0.15, 0.25, 0.35, 0.45]
    return [point for point in points if point < top - 1e-3] + [top]


def state_lines(where, up, dn, hold):
    vdd = where.vdd
    return [f"alter vup = {vdd * up:g}", f"alter vupb = {vdd * (1 - up):g}",
            f"alter vdn = {vdd * dn:g}", f"alter vdnb = {vdd * (1 - dn):g}",
            f"alter vhold = {vdd * hold:g}"]


def run_sweeps(where, code, folder):
    points = sweep_points(where)
    step = (points[-1] - points[0]) / round((points[-1] - points[0]) / 0.01)
    states = {"up": (1, 0, 0), "dn": (0, 1, 0), "holdup": (1, 0, 1), "holddn": (0, 1, 1), "idle": (0, 0, 0)}
    lines = []
    for state, (up, dn, hold) in states.items():
        lines += state_lines(where, up, dn, hold)
        lines += [f"dc vsweep {points[0]:g} {points[-1] + step / 2:g} {step:g}",
                  f"wrdata {state}.txt i(vmeter) i(vddp)"]
    deck = SWEEP.format(code=code, header=sim.header(where), cells=sim.netlist(["bias", "chargepump"]),
                        control=sim.control(*lines), **code_levels(code, where.vdd))
    result = sim.run(deck, folder / f"code{code}", "sweep")
    table = {}
    for state in states:
        wave = result.wave(state)
        sweep = wave["v-sweep"]
        if sweep.size < 2 or abs(sweep[0] - points[0]) > 1e-6 or sweep[-1] < points[-1] - 1e-6:
            raise sim.SimError(f"code {code}, {state}: the sweep did not cover {points[0]} to {points[-1]} V")
        table[state] = np.interp(points, sweep, wave["i(vmeter)"])
        table[state + "_supply"] = np.interp(points, sweep, wave["i(vddp)"])
    # vmeter carries current from vctrl into the sweep source, so dn reads negative
    table["dn"] = -table["dn"]
    return points, table


def run_preset(where, start_v, label, folder):
    stop = START_STEP
    lines = ["run", "meas tran vmid_end find v(vmid) at=%g" % stop,
             "wrdata preset.txt v(vctrl) v(vc1) v(vmid)"]
    deck = PRESET.format(label=label, header=sim.header(where), cells=sim.netlist(["bias", "chargepump", "loopfilter"]),
                         start_v=f"{start_v:g}", stop=f"{stop:g}", control=sim.control(*lines),
                         **code_levels(5, where.vdd))
    deck = deck.replace("Vhold hold 0 0", "Vhold hold 0 {vdd}").replace("Vpre pre 0 0", "Vpre pre 0 {vdd}")
    result = sim.run(deck, folder / f"preset_{label}", "preset")
    wave = result.wave("preset")
    vmid = result["vmid_end"]
    figures = {}
    for node in ("vctrl", "vc1"):
        value = wave[f"v({node})"]
        figures[f"preset_{node}_v_{label}"] = value[-1]
        figures[f"preset_{node}_ns_{label}"] = settle_time(wave["time"], value, vmid, PRESET_BAND) * 1e9
    figures[f"preset_vmid_v_{label}"] = vmid
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "chargepump" / where.name

    figures = {}
    worst_pct = 0.0
    leak = 0.0
    for code in CODES:
        points, table = run_sweeps(where, code, folder)
        nominal = 15 + 3 * code
        for index, point in enumerate(points):
            tag = f"v{round(point * 1000)}"
            figures[f"i_up_ua_c{code}_{tag}"] = table["up"][index] * 1e6
            figures[f"i_dn_ua_c{code}_{tag}"] = table["dn"][index] * 1e6
        gap, at = worst_mismatch(points, table["up"], table["dn"])
        figures[f"mismatch_pct_c{code}"] = 100 * gap / (nominal * 1e-6)
        figures[f"mismatch_at_v_c{code}"] = at
        worst_pct = max(worst_pct, figures[f"mismatch_pct_c{code}"])
        leak = max(leak, float(np.max(np.abs(np.concatenate([table["holdup"], table["holddn"]])))))
        if code == 5:
            mid = points.index(0.35)
            figures["power_mw"] = -table["idle_supply"][mid] * where.vdd * 1e3
    figures["mismatch_worst_pct"] = worst_pct
    figures["i_hold_leak_na"] = leak * 1e9

    for start_v, label in ((0.0, "from0"), (where.vdd, "fromvdd")):
        figures.update(run_preset(where, start_v, label, folder))

    sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
