#!/usr/bin/env python3
"""Closed loop at 3.2 GHz with behavioural VCO and dividers, from a phase step."""

import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import loop, sim
from rouqabench.sim import SimError
from rouqabench.wave import crossings

HERE = Path(__file__).resolve().parent
STANDINS = HERE / "standins.sp"
PERIOD = 2.5e-9
TRANSISTOR_CELLS = ("pfd", "chargepump", "loopfilter", "bias")

# A digital event and a pulse corner that differ only by rounding stop the run with a timestep
# of 1e-24 s, so breakpoints closer than 10 fs are merged.
MINBREAK = ".option minbreak=1e-14\n"


@dataclass
class Loop:
    n: int = 16
    f_vco: float = 6.4e9
    kvco: float = 2.9e9
    vctrl: float = 0.35
    icp_code: int = 5
    shift: float = 150e-12
    # fb must start low, because the transistor PFD finds no operating point with fb high
    chain_count: int = 9
    chain_delay: float = 50e-12
    stop: float = 1.2e-6
    max_step: float = 1e-12
    transistors: bool = False


def _ports(cell, text):
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.M | re.I)
    if not found:
        raise SimError(f"no subcircuit {cell}")
    return [word for word in found.group(1).split() if "=" not in word]


def _instance(name, cell, text, nets):
    """An instance connected by port name, so a cell's own port order is kept."""
    ports = _ports(cell, text)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise SimError(f"{cell} has ports the loop deck does not drive: {', '.join(unknown)}")
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}\n"


def _cell_text(cells):
    text = ""
    for line in sim.netlist(cells).splitlines():
        text += Path(line.split(None, 1)[1]).read_text() + "\n"
    return text


def _reference(delay):
    """400 MHz pulse through an inverter built like the kit's INVx1, on the bench supply."""
    return (f"Vrefsrc refsrc 0 pulse({{vdd}} 0 {delay:.6e} 30p 30p {PERIOD / 2 - 30e-12:.6e} {PERIOD:.6e})\n"
            "Nrefn ref refsrc 0 0 nmos_rvt l=20n nfin=3\n"
            "Nrefp ref refsrc bench bench pmos_rvt l=20n nfin=3\n"
            "Vbench bench 0 {vdd}\n")


def _oscillator(config):
    return (f"Xvco vctrl band3 band2 band1 band0 en vp vn vdd 0 vco_standin f0={config.f_vco:g} "
            f"kvco={config.kvco:g} v0={config.vctrl:g}\n"
            f"Xchain vp vn fbsrc vdd 0 chain_standin ratio={config.n} count={config.chain_count} "
            f"delay={config.chain_delay:g}\n"
            "Rfb fbsrc fb 2k\n")


def _codes(config):
    lines = []
    for bit in range(4):
        level = "{vdd}" if config.icp_code >> bit & 1 else "0"
        lines.append(f"Vicp{bit} icp{bit}src 0 {level}\nRicp{bit} icp{bit}src icp{bit} 10k\n")
    lines.append("Vband band 0 0\nRband3 band band3 10k\nRband2 band band2 10k\n"
                 "Rband1 band band1 10k\nRband0 band band0 10k\n")
    lines.append("Ven ensrc 0 {vdd}\nRen ensrc en 10k\n")
    lines.append("Vhold hold 0 0\nVpreset preset 0 0\n")
    return "".join(lines)


def characterise(where, config, folder):
    """Edge times of fb and of the reference driver with vctrl held at the locked voltage."""
    deck = (f"* loop characterisation\n{sim.header(where)}.include {STANDINS}\n"
            "Vdd vdd 0 {vdd}\n" + f"Vctrl vctrl 0 {config.vctrl:g}\n" + _reference(0.0)
            + _oscillator(config) + _codes(config)
            + MINBREAK + f".tran 1p {3 * PERIOD:.6e} 0 {config.max_step:g}\n"
            + sim.control("save v(ref) v(fb)", "run", "wrdata character.txt v(ref) v(fb)"))
    run = sim.run(deck, folder, "character")
    wave = run.wave("character")
    half = where.vdd / 2
    ref_rises = crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb_rises = crossings(wave["time"], wave["v(fb)"], half, "rise")
    if ref_rises.size == 0 or fb_rises.size == 0:
        raise SimError("characterisation: no ref or fb edge")
    return float(ref_rises[0]), float(fb_rises[0])


def preset_delay(driver_delay, first_fb, config):
    """Pulse delay that puts the first ref edge config.shift ahead of the first fb edge."""
    delay = first_fb - config.shift - driver_delay
    if delay < 0.2e-9:
        raise SimError("the first fb edge comes too early for the phase step; raise chain_count")
    return delay


def build_deck(where, config, delay):
    header = f"* closed loop, {'transistor pump' if config.transistors else 'stand-ins'}\n{sim.header(where)}"
    header += f".include {STANDINS}\n"
    body = "Vdd vdd 0 {vdd}\n" + _reference(delay) + _oscillator(config) + _codes(config)
    body += "Vsense pumpout vctrl 0\n"
    if config.transistors:
        header += sim.netlist(list(TRANSISTOR_CELLS))
        text = _cell_text(list(TRANSISTOR_CELLS))
        nets = {"ref": "ref", "fb": "fb", "clr": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "slip": "slip",
                "icp3": "icp3", "icp2": "icp2", "icp1": "icp1", "icp0": "icp0", "hold": "hold",
                "preset": "preset", "vmid": "vmid", "ib": "ibcp", "vctrl": "pumpout", "vc1": "vc1",
                "en": "en", "ibcp": "ibcp", "ibdiv": "ibdiv", "vdd": "vdd", "vss": "0"}
        body += _instance("pfd", "pfd", text, nets)
        body += _instance("pump", "chargepump", text, nets)
        body += _instance("filter", "loopfilter", text, {**nets, "vctrl": "vctrl"})
        body += _instance("bias", "bias", text, nets)
        # stands in for the ILFD's tail-current diode, at the pump DAC's 1.5 uA per fin
        body += "Nibdiv ibdiv ibdiv vdd vdd pmos_lvt l=40n nfin=13\n"
        # The dynamic PFD has no unique operating point, and with up and dn both high at the
        # start it pairs each fb edge with the next ref edge, so the run starts it idle.
        body += ".ic v(up)=0 v(dn)=0\n"
        # a BSIM-CMG thermal node in the PFD is singular during gmin stepping without it
        body += ".option rshunt=1e12\n"
    else:
        body += "Xpfd ref fb up upb dn dnb slip vdd 0 pfd_standin\n"
        body += "Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib pumpout vc1 vdd 0 chargepump_standin\n"
        body += "Xfilter vctrl vc1 vdd 0 loopfilter_standin\n"
        body += f"Vmid vmid 0 {config.vctrl:g}\n"
    body += f".ic v(vctrl)={config.vctrl:g} v(vc1)={config.vctrl:g}\n"
    body += MINBREAK + f".tran 1p {config.stop:.6e} 0 {config.max_step:g}\n"
    saved = "v(ref) v(fb) v(vp) v(vctrl) i(vsense) i(vdd)"
    body += sim.control(f"save {saved}", "run", f"wrdata loop.txt {saved}")
    return header + body


def run_loop(where, config, folder, name="loop"):
    """Characterise, preset and run; returns the run and the CPU seconds of each step."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    driver_delay, first_fb = characterise(where, config, folder / "character")
    middle = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck = build_deck(where, config, preset_delay(driver_delay, first_fb, config))
    run = sim.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return run, {"character": middle - before, "loop": after - middle}


def figures(run, where, config):
    wave = run.wave("loop")
    time = wave["time"]
    result = loop.figures(time, wave["v(ref)"], wave["v(fb)"], wave["v(vp)"], wave["i(vsense)"],
                          -wave["i(vdd)"], where.vdd, config.n)
    ref_rises = crossings(time, wave["v(ref)"], where.vdd / 2, "rise")
    paired, errors = loop.phase_errors(ref_rises, crossings(time, wave["v(fb)"], where.vdd / 2, "rise"), time[-1])
    result["settling_ns"] = loop.settling_ns(paired, errors)
    result["vctrl_final_v"] = float(np.mean(wave["v(vctrl)"][time > time[-1] - 20 * PERIOD]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--transistors", action="store_true", help="pfd, chargepump, loopfilter and bias from circuits/")
    parser.add_argument("--stop", type=float, default=1.2e-6)
    parser.add_argument("--max-step", type=float, default=1e-12)
    args = parser.parse_args()

    try:
        where = sim.corner(args.corner)
        config = Loop(stop=args.stop, max_step=args.max_step, transistors=args.transistors)
        kind = "transistor" if config.transistors else "standin"
        run, cpu = run_loop(where, config, sim.ROOT / "build" / "loop" / where.name / kind)
        result = figures(run, where, config)
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    for key, value in cpu.items():
        print(f"cpu_{key}_s = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
