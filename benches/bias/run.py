#!/usr/bin/env python3
"""Bias bench: output currents, vmid, Icp times R, start-up from en and power."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import sim
from rouqabench.pump import settle_time

EN_AT = 5e-9
STOP = 300e-9
# At ff the operating point with en low, or the en edge, can stop on a tiny time step; the deck is
# then run again with a 1 GOhm shunt on every node.
SHUNTS = ("", " rshunt=1e9")

DECK = """* bias bench, start-up from en and the pump at code 5
{header}
{cells}
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}

* en through a kit-size inverter
Ven ens 0 pulse({{vdd}} 0 {en_at} 30p 30p 1 2)
Nenp en ens vdd vdd pmos_rvt l=20n nfin=3
Nenn en ens 0 0 nmos_rvt l=20n nfin=3

Xbias en ibcp ibdiv vmid vddb 0 bias

* pump as the ibcp and vmid load, sinking down current from vdd/2
* The up source holds its gate between pulses, so a steady up state has no defined current.
Vmcp vdd vddp 0
Vmib ibp ibcp 0
Xpump 0 vdd vdd 0 0 vdd 0 vdd 0 0 vmid ibp vctrl vc1 vddp 0 chargepump
Vctrl vctrl vx 0
Vhalf vx 0 {half}
Rc1 vc1 vctrl 7.5k

* ILFD-size diode on ibdiv
Vmdiv vdd vddi 0
Nilfd ibdiv ibdiv vddi vddi pmos_lvt l=40n nfin=8

.options method=trap{shunt}
.tran 20p {stop} 0 200p
{control}
.end
"""


def filter_r():
    """R of the loop filter cell, from its netlist line, in ohms."""
    text = (sim.ROOT / "circuits" / "loopfilter.sp").read_text()
    found = re.search(r"^R1\s+\S+\s+\S+\s+\{([\d.]+)k\*rscale\}", text, re.M)
    if not found:
        raise sim.SimError("no R1 of the form {Nk*rscale} in circuits/loopfilter.sp")
    return float(found.group(1)) * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    args = parser.parse_args()
    where = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "bias" / where.name

    end = STOP - 1e-9
    control = sim.control(
        "run",
        f"meas tran i_off avg i(vddb) from=1n to={EN_AT:g}",
        f"meas tran i_bias avg i(vddb) from={end - 20e-9:g} to={end:g}",
        f"meas tran i_div find i(vmdiv) at={end:g}",
        f"meas tran i_cp find i(vmib) at={end:g}",
        f"meas tran i_dn find i(vctrl) at={end:g}",
        f"meas tran v_mid find v(vmid) at={end:g}",
        "wrdata start.txt i(vmdiv) v(vmid) i(vctrl)",
    )
    for shunt in SHUNTS:
        deck = DECK.format(header=sim.header(where), cells=sim.netlist(["bias", "chargepump"]), en_at=f"{EN_AT:g}",
                           stop=f"{STOP:g}", half=f"{where.vdd / 2:g}", control=control, shunt=shunt)
        try:
            result = sim.run(deck, folder, "bias")
            break
        except sim.SimError as error:
            failure = error
    else:
        raise failure
    wave = result.wave("start")
    time = wave["time"]

    i_div = result["i_div"]
    # Vctrl carries the down current out of vdd/2 into the pump, so it reads negative
    i_dn = -result["i_dn"]
    if not i_dn > 0:
        raise sim.SimError(f"down current of {i_dn * 1e6:.3g} uA: the pump does not sink from vctrl")
    v_mid = result["v_mid"]
    startup = max(settle_time(time, wave["i(vmdiv)"], i_div, 0.01 * abs(i_div), EN_AT),
                  settle_time(time, -wave["i(vctrl)"], i_dn, 0.01 * i_dn, EN_AT),
                  settle_time(time, wave["v(vmid)"], v_mid, 5e-3, EN_AT))

    figures = {
        "i_cp_ua": result["i_cp"] * 1e6,
        "i_div_ua": i_div * 1e6,
        "i_dn_c5_ua": i_dn * 1e6,
        "vmid_v": v_mid,
        "vmid_err_mv": (v_mid - where.vdd / 2) * 1e3,
        "icp_r_v": i_dn * filter_r() * where.rscale,
        "startup_ns": startup * 1e9,
        "power_mw": -result["i_bias"] * where.vdd * 1e3,
        "power_off_uw": -result["i_off"] * where.vdd * 1e6,
    }
    sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
