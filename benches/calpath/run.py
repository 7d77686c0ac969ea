#!/usr/bin/env python3
"""Calibration path testbench."""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divide, sim, wave

BUILD = sim.ROOT / "build" / "calpath"

VCO_GHZ = 6.4
# fixed search list for the highest working input
SEARCH_GHZ = [4.4, 5.6, 7.0, 7.5, 8.0, 9.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0]
# VCO node load on the driver, for edges of about 25 ps
VCO_NODE_F = 4e-15
SETTLE = 1.25e-9
WINDOW = 5e-9


def kit_inverter(name, node_in, node_out, supply="vdd"):
    """An inverter sized like the kit's INVx1."""
    return (f"N{name}p {node_out} {node_in} {supply} {supply} pmos_rvt l=20n nfin=3\n"
            f"N{name}n {node_out} {node_in} 0 0 nmos_rvt l=20n nfin=3\n")


def clock(name, node, freq, invert=False, rise=20e-12):
    period = 1 / freq
    first, second = ("{vdd}", "0") if invert else ("0", "{vdd}")
    return f"V{name} {node} 0 pulse({first} {second} 0 {rise:g} {rise:g} {period / 2 - rise:.6g} {period:.6g})\n"


def deck(where, vco, cal_en, cal_sel, itap, stop, step=1e-12, swap=False):
    """vco and itap in Hz; itap of 0 holds i_tap low; swap crosses vp and vn at the calpath."""
    if itap:
        itap_source = clock("it", "its", itap) + kit_inverter("it", "its", "i_tap")
    else:
        itap_source = "Vit its 0 0\nRit its i_tap 10k\n"
    return f"""calpath testbench, VCO {vco / 1e9:g} GHz, cal_en {cal_en}, cal_sel {cal_sel}
{sim.header(where)}{sim.netlist(["calpath", "divider"])}
.options method=trap
* The dynamic nodes have no DC path, so the operating point needs a shunt.
.options rshunt=1e10

Vdd vdd 0 {{vdd}}
Vcal vcal 0 {{vdd}}
Vdrp vdrp 0 {{vdd}}
Vdrn vdrn 0 {{vdd}}

* differential VCO drive, ammeters at the calpath inputs
{clock("ckp", "ckp", vco)}{clock("ckn", "ckn", vco, invert=True)}{kit_inverter("drp", "ckp", "vpd", "vdrp")}{kit_inverter("drn", "ckn", "vnd", "vdrn")}Cvp vpd 0 {VCO_NODE_F:g}
Cvn vnd 0 {VCO_NODE_F:g}
Vip vpd vp 0
Vin vnd vn 0

{itap_source}
* static controls
Ven ens 0 {{{cal_en}*vdd}}
Ren ens cal_en 10k
Vsel sels 0 {{{cal_sel}*vdd}}
Rsel sels cal_sel 10k

X1 {"vn vp" if swap else "vp vn"} i_tap cal_sel cal_en div_in vcal 0 calpath

* the divider as load, counting by 8
Vrst rst 0 0
Vm1 msel1 0 {{vdd}}
Vm0 msel0 0 0
X2 div_in msel1 msel0 rst fb vdd 0 divider

{sim.control(f"tran {step:g} {stop:.6g} 0 {step:g}",
             "wrdata wave.txt v(ckp) v(ckn) v(vp) v(vn) v(i_tap) v(div_in) i(vcal) i(vip) i(vin)")}
.end
"""


def simulate(where, name, *args, **kwargs):
    return sim.run(deck(where, *args, **kwargs), BUILD / where.name / name, name).wave("wave")


def rising(data, node, level):
    return wave.crossings(data["time"], data[node], level, "rise")


def steady(edges):
    return edges[edges >= SETTLE]


def supply_mw(where, data):
    return divide.mean_over(data["time"], -data["i(vcal)"], SETTLE, SETTLE + WINDOW) * where.vdd * 1e3


def input_load(where, data, vco):
    """Effective input capacitance of vp and vn, and the skew of vp against vn."""
    load = {}
    for side in ("p", "n"):
        current = np.abs(data[f"i(vi{side})"])
        charge = divide.mean_over(data["time"], current, SETTLE, SETTLE + WINDOW) / vco
        load[side] = charge / (2 * where.vdd) * 1e15
    half = where.vdd / 2
    delays = {}
    for side in ("p", "n"):
        drive = data[f"v(ck{side})"]
        node = data[f"v(v{side})"]
        lags = []
        for source_edge, node_edge in (("fall", "rise"), ("rise", "fall")):
            source = steady(wave.crossings(data["time"], drive, half, source_edge))
            arrival = steady(wave.crossings(data["time"], node, half, node_edge))
            lags.append(divide.lags(source, arrival[arrival > source[0]]))
        delays[side] = float(np.mean(np.concatenate(lags)))
    return load["p"], load["n"], (delays["p"] - delays["n"]) * 1e12


def divides_by_two(where, data):
    half = where.vdd / 2
    vco_edges = steady(rising(data, "v(vp)", half))
    out = steady(rising(data, "v(div_in)", half))
    out = out[out > vco_edges[0]]
    return divide.is_exact(vco_edges, out, 2, least=8)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=["tt", "ss", "ff"])
    args = parser.parse_args()
    where = sim.corner(args.corner)
    half = where.vdd / 2
    vco = VCO_GHZ * 1e9
    stop = SETTLE + WINDOW + 0.1e-9
    started = time.process_time()
    failures = []
    figures = {}

    def attempt(label, work):
        try:
            work()
        except sim.SimError as error:
            failures.append(f"{label}: {error}")

    # band search: divide-by-2 routed, i_tap running at another rate
    def band_search():
        data = simulate(where, "cal", vco, 1, 1, 2.4e9, stop)
        figures["div2_ok"] = int(divides_by_two(where, data))
        out = rising(data, "v(div_in)", half)
        figures["div2_f_ghz"] = wave.frequency(data["time"], data["v(div_in)"], half, SETTLE) / 1e9
        vco_edges = steady(rising(data, "v(vp)", half))
        figures["mux_cal_ok"] = int(divide.is_exact(vco_edges, steady(out)[steady(out) > vco_edges[0]], 2))
        figures["power_cal_mw"] = supply_mw(where, data)
        # The drive alone skews vp against vn by a few tens of femtoseconds, so we
        # repeat the run with vp and vn crossed and keep half the difference.
        vp_load, vn_load, skew = input_load(where, data, vco)
        crossed = simulate(where, "cal_swap", vco, 1, 1, 2.4e9, stop, swap=True)
        vn_crossed, vp_crossed, skew_crossed = input_load(where, crossed, vco)
        figures["vp_cin_ff"] = vp_load
        figures["vn_cin_ff"] = vn_load
        figures["vpvn_cin_diff_ff"] = ((vp_load - vn_load) + (vp_crossed - vn_crossed)) / 2
        figures["vpvn_skew_ps"] = (skew - skew_crossed) / 2
        low = wave.crossings(data["time"], data["v(vp)"], 0.2 * where.vdd, "rise")
        high = wave.crossings(data["time"], data["v(vp)"], 0.8 * where.vdd, "rise")
        count = min(low.size, high.size)
        figures["vp_rise_ps"] = float(np.mean(high[:count] - low[:count])) * 1e12

    # i_tap routed while the divide-by-2 still runs
    def itap_routed():
        data = simulate(where, "itap", vco, 1, 0, 2.4e9, stop)
        source = steady(rising(data, "v(i_tap)", half))
        out = steady(rising(data, "v(div_in)", half))
        figures["mux_itap_ok"] = int(divide.is_exact(source, out[out > source[0]], 1))

    # normal run: divide-by-2 off, i_tap at 3.2 GHz
    def normal_run():
        data = simulate(where, "run", vco, 0, 0, 3.2e9, stop)
        source = steady(rising(data, "v(i_tap)", half))
        out = steady(rising(data, "v(div_in)", half))
        figures["run_itap_ok"] = int(divide.is_exact(source, out[out > source[0]], 1))
        figures["power_mw"] = supply_mw(where, data)
        vp_load, vn_load, skew = input_load(where, data, vco)
        figures["vpvn_cin_diff_off_ff"] = vp_load - vn_load
        figures["vpvn_skew_off_ps"] = skew

    # divide-by-2 off but routed: div_in must stay still
    def stopped():
        data = simulate(where, "off", vco, 0, 1, 2.4e9, stop)
        figures["div2_stopped"] = int(steady(rising(data, "v(div_in)", half)).size == 0)
        figures["power_off_uw"] = supply_mw(where, data) * 1e3

    attempt("cal", band_search)
    attempt("itap", itap_routed)
    attempt("run", normal_run)
    attempt("off", stopped)

    # highest input rate, searched upward until the first miss
    passed = []
    for ghz in SEARCH_GHZ:
        freq = ghz * 1e9
        short = SETTLE + 40 / freq
        try:
            data = simulate(where, f"f{ghz:g}", freq, 1, 1, 0, short)
            works = divides_by_two(where, data)
        except sim.SimError as error:
            if ghz <= VCO_GHZ:
                failures.append(f"search at {ghz:g} GHz: {error}")
            works = False
        if not works:
            break
        passed.append(ghz)
    figures["div2_low_ok"] = int(bool(passed) and passed[0] == SEARCH_GHZ[0])
    figures["f_max_ghz"] = passed[-1] if passed else 0.0
    figures["f_max_capped"] = int(passed == SEARCH_GHZ)

    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + usage.ru_utime + usage.ru_stime:.1f}")

    checks = ("div2_ok", "mux_cal_ok", "mux_itap_ok", "run_itap_ok", "div2_stopped", "div2_low_ok")
    failures += [f"{key} is 0" for key in checks if figures.get(key) == 0]
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
