#!/usr/bin/env python3
"""PFD bench: up and dn widths against phase error, reset delay, slip and power."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import sim
from rouqabench.pfd import mean_width

PERIOD = 2.5e-9
FIRST_EDGE = 1.2e-9
ERRORS_PS = (0, 10, -10, 30, -30, 60, -60, 80, -80, 100, -100, 120, -120, 150, -150, 300, -300, 1000, -1000)
WINDOW = (PERIOD + 0.1e-9, 3 * PERIOD + 0.1e-9)
SLIP_SAMPLES = (5.1e-9, 7.6e-9)

DECK = """* pfd bench, fb {error_ps:+d} ps from ref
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

Xpfd ref fb up upb dn dnb slip vddp 0 pfd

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

* Start in the idle state. The dynamic nodes have no DC value of their own, and a
* PFD that starts with one output high stays a whole period out at equal frequencies.
* The operating point is skipped (uic) because it stalls on the same floating nodes.
.ic v(xpfd.bu)={vdd_now} v(xpfd.bd)={vdd_now} v(ref)=0 v(fb)=0
.options method=trap rshunt=1e12
.tran 1p {stop} 0 1p uic
{control}
.end
"""


def run_error(where, error_ps, folder):
    ref_at = FIRST_EDGE
    fb_at = FIRST_EDGE + error_ps * 1e-12
    control = sim.control(
        "run",
        f"meas tran idd avg i(vddp) from={WINDOW[0]:g} to={WINDOW[1]:g}",
        "wrdata wave.txt v(up) v(dn) v(slip)",
    )
    deck = DECK.format(error_ps=error_ps, header=sim.header(where), cells=sim.netlist(["pfd"]),
                       ref_at=f"{ref_at:g}", fb_at=f"{fb_at:g}", stop=f"{WINDOW[1] + 0.1e-9:g}", vdd_now=f"{where.vdd:g}",
                       control=control)
    name = f"err{error_ps:+d}".replace("+", "p").replace("-", "m")
    result = sim.run(deck, folder / name, "pfd")
    wave = result.wave("wave")
    time = wave["time"]
    level = where.vdd / 2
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
    results = {error: job.result() for error, job in jobs.items()}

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


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
