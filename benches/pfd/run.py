#!/usr/bin/env python3
"""PFD bench: up and dn widths against phase error, reset delay, slip, clear and power."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import sim
from rouqabench.pfd import clear_figures, mean_width

PERIOD = 2.5e-9
FIRST_EDGE = 1.2e-9
ERRORS_PS = (0, 10, -10, 30, -30, 60, -60, 80, -80, 100, -100, 120, -120, 150, -150, 300, -300, 1000, -1000)
WINDOW = (PERIOD + 0.1e-9, 3 * PERIOD + 0.1e-9)
SLIP_SAMPLES = (5.1e-9, 7.6e-9)
# clear cases: one input has a lone edge at FIRST_EDGE while clr is high, and clr falls before that
# input does, so the edge is still high on release
CLEAR_END = 2.2e-9
CLEAR_CASES = {"ref": 30, "fb": -30}

DECK = """* pfd bench, fb {error_ps:+d} ps from ref{title}
{header}
{cells}
Vdd vdd 0 {{vdd}}
Vddp vddp 0 {{vdd}}

* ref and fb through kit-size inverters, 30 ps edges
Vref refs 0 pulse({{vdd}} 0 {ref_at} 30p 30p 1.22n 2.5n)
Vfb fbs 0 pulse({{vdd}} 0 {fb_at} 30p 30p 1.22n 2.5n)
Nrefp ref refs vdd vdd pmos_rvt l=20n nfin=3
Nrefn ref refs 0 0 nmos_rvt l=20n nfin=3
Nfbp fb fbs vdd vdd pmos_rvt l=20n nfin=3
Nfbn fb fbs 0 0 nmos_rvt l=20n nfin=3
Vclr clrs 0 {clear}
Nclrp clr clrs vdd vdd pmos_rvt l=20n nfin=3
Nclrn clr clrs 0 0 nmos_rvt l=20n nfin=3

Xpfd ref fb clr up upb dn dnb slip vddp 0 pfd

* pump steering switches as the load
Vsu su 0 0.5
Vsd sd 0 0.2
Vmid mid 0 0.35
Nswup mid upb su vdd pmos_slvt l=20n nfin=6
Nswupi mid up su vdd pmos_slvt l=20n nfin=6
Nswdn mid dn sd 0 nmos_slvt l=20n nfin=4
Nswdni mid dnb sd 0 nmos_slvt l=20n nfin=4
Nslp slipload slip vdd vdd pmos_lvt l=20n nfin=1
Nsln slipload slip 0 0 nmos_lvt l=20n nfin=1
Cup up 0 {{cwire}}
Cdn dn 0 {{cwire}}
Cupb upb 0 {{cwire}}
Cdnb dnb 0 {{cwire}}
Cslip slip 0 {{cwire}}
Cclr clr 0 {{cwire}}

* Start in the idle state. The dynamic nodes have no DC value of their own, and a
* PFD that starts with one output high stays a whole period out at equal frequencies.
* The operating point is skipped (uic) because it stalls on the same floating nodes.
.ic v(xpfd.bu)={vdd_now} v(xpfd.bd)={vdd_now} v(ref)=0 v(fb)=0
.options method=trap rshunt=1e12
.tran 1p {stop} 0 1p uic
{control}
.end
"""


def run_error(where, error_ps, folder, lone=None):
    """One case at a phase error; with lone "ref" or "fb", that input alone rises once during clr."""
    ref_at = FIRST_EDGE + (PERIOD if lone == "fb" else 0)
    fb_at = FIRST_EDGE + error_ps * 1e-12 + (PERIOD if lone == "ref" else 0)
    # clr is the inverse of its source
    clear = "{vdd}" if lone is None else f"pwl(0 0 {CLEAR_END:g} 0 {CLEAR_END + 30e-12:g} {{vdd}})"
    control = sim.control(
        "run",
        f"meas tran idd avg i(vddp) from={WINDOW[0]:g} to={WINDOW[1]:g}",
        "wrdata wave.txt v(up) v(dn) v(slip) v(clr)",
    )
    deck = DECK.format(error_ps=error_ps, title=f", lone {lone} edge during clr" if lone else "",
                       header=sim.header(where), cells=sim.netlist(["pfd"]), ref_at=f"{ref_at:g}", fb_at=f"{fb_at:g}",
                       clear=clear, stop=f"{WINDOW[1] + 0.1e-9:g}", vdd_now=f"{where.vdd:g}", control=control)
    name = f"err{error_ps:+d}".replace("+", "p").replace("-", "m") + (f"_clear_{lone}" if lone else "")
    result = sim.run(deck, folder / name, "pfd")
    wave = result.wave("wave")
    time = wave["time"]
    level = where.vdd / 2
    if lone:
        # the outputs settle from their initial values in the first tens of picoseconds
        return clear_figures(time, wave["v(up)"], wave["v(dn)"], wave["v(clr)"], level, FIRST_EDGE / 2)
    up = mean_width(time, wave["v(up)"], level, *WINDOW, least=2)
    dn = mean_width(time, wave["v(dn)"], level, *WINDOW, least=2)
    slip = [float(np.interp(at, time, wave["v(slip)"]) > level) for at in SLIP_SAMPLES]
    return {"up": up, "dn": dn, "slip": float(np.mean(slip)), "power": -result["idd"] * where.vdd}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "pfd" / where.name

    with ThreadPoolExecutor(sim.workers(2)) as pool:
        jobs = {error: pool.submit(run_error, where, error, folder) for error in ERRORS_PS}
        clear_jobs = {lone: pool.submit(run_error, where, error, folder, lone) for lone, error in CLEAR_CASES.items()}
    results = {error: job.result() for error, job in jobs.items()}
    cleared = {lone: job.result() for lone, job in clear_jobs.items()}

    wrong_sign = 0
    for error in ERRORS_PS:
        tag = f"{'p' if error >= 0 else 'm'}{abs(error)}"
        found = results[error]
        print(f"up_ps_{tag} = {found['up'] * 1e12:.1f}")
        print(f"dn_ps_{tag} = {found['dn'] * 1e12:.1f}")
        print(f"slip_{tag} = {found['slip']:g}")
        if error and np.sign(found["up"] - found["dn"]) != np.sign(error):
            wrong_sign += 1

    zero = results[0]
    print(f"min_pulse_ps = {min(zero['up'], zero['dn']) * 1e12:.1f}")
    print(f"wrong_sign_count = {wrong_sign}")
    print(f"power_mw = {zero['power'] * 1e3:.4f}")

    # the first pair after clr against the same pair with clr low throughout
    held, deviation = 0.0, 0.0
    for lone, error in CLEAR_CASES.items():
        found = cleared[lone]
        plain = results[error]
        print(f"clear_{lone}_up_ps = {found['up'] * 1e12:.1f}")
        print(f"clear_{lone}_dn_ps = {found['dn'] * 1e12:.1f}")
        held = max(held, found["held_v"])
        deviation = max(deviation, abs(found["up"] - plain["up"]), abs(found["dn"] - plain["dn"]))
    print(f"clear_held_v = {held:.3f}")
    print(f"clear_width_error_ps = {deviation * 1e12:.1f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
