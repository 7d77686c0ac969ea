#!/usr/bin/env python3
"""Divider testbench."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import numpy as np

from rouqabench import divide, sim, wave

BUILD = sim.ROOT / "build" / "divider"

# msel, input frequency (GHz), run name
CASES = [
    (0, 2.4, "m6"),
    (1, 2.8, "m7"),
    (2, 3.2, "m8"),
    (0, 3.2, "m6_3g2"),
    (1, 3.2, "m7_3g2"),
]
RESET_CYCLES = 8
FB_PERIODS = 6


def kit_inverter(name, node_in, node_out, supply="vdd"):
    """An inverter sized like the kit's INVx1."""
    return (f"N{name}p {node_out} {node_in} {supply} {supply} pmos_rvt l=20n nfin=3\n"
            f"N{name}n {node_out} {node_in} 0 0 nmos_rvt l=20n nfin=3\n")


def deck(where, msel, freq, stop, step):
    period = 1 / freq
    rise = 20e-12
    return f"""divider testbench, msel {msel}, {freq / 1e9:g} GHz
{sim.header(where)}{sim.netlist(["divider"])}
.options method=trap
* The counter's dynamic nodes have no DC path, so the operating point needs a shunt.
.options rshunt=1e10

Vdd vdd 0 {{vdd}}
Vdut vdut 0 {{vdd}}

* clock through a kit-sized inverter
Vck ck 0 pulse(0 {{vdd}} 0 {rise:g} {rise:g} {period / 2 - rise:.6g} {period:.6g})
{kit_inverter("ck", "ck", "div_in")}
* rst falls half a cycle before a div_in rising edge
Vrs rs 0 pulse(0 {{vdd}} {RESET_CYCLES * period:.6g} {rise:g} {rise:g} 1 2)
{kit_inverter("rs", "rs", "rst")}
* mode code
Vm1 m1s 0 {{{msel >> 1}*vdd}}
Rm1 m1s msel1 10k
Vm0 m0s 0 {{{msel & 1}*vdd}}
Rm0 m0s msel0 10k

X1 div_in msel1 msel0 rst fb vdut 0 divider

* PFD input
{kit_inverter("pfd", "fb", "fbb")}
Cfbb fbb 0 {{cwire}}

{sim.control(f"tran {step:g} {stop:.6g} 0 {step:g}", "wrdata wave.txt v(div_in) v(fb) v(rst) i(vdut)")}
.end
"""


def measure(run, where, msel, freq):
    data = run.wave("wave")
    time_axis = data["time"]
    half = where.vdd / 2
    clock = wave.crossings(time_axis, data["v(div_in)"], half, "rise")
    fb = wave.crossings(time_axis, data["v(fb)"], half, "rise")
    released = wave.crossings(time_axis, data["v(rst)"], half, "fall")
    if released.size != 1:
        raise sim.SimError(f"{run.name}: rst fell {released.size} times, once expected")
    first = divide.first_after(fb, released[0], "fb rising edge")
    # nothing may rise on fb while rst holds the count
    held = fb[(fb > 2 / freq) & (fb < released[0])]
    after = fb[fb >= first]
    figures = {
        "ratio": divide.ratio(clock, after),
        "exact": divide.is_exact(clock, after, 6 + msel),
        "restart": divide.count_between(clock, released[0], first),
        "held_edges": held.size,
    }
    lag = divide.lags(clock, after)
    figures["delay_ps"] = float(np.mean(lag)) * 1e12
    figures["delay_spread_ps"] = float(np.ptp(lag)) * 1e12

    # clean edges: equal crossing counts at 30 and 70 percent of the supply
    counts = [wave.crossings(time_axis, data["v(fb)"], level * where.vdd, edge).size
              for level in (0.3, 0.7) for edge in ("rise", "fall")]
    figures["clean"] = counts[0] == counts[2] and counts[1] == counts[3]
    low = wave.crossings(time_axis, data["v(fb)"], 0.2 * where.vdd, "rise")
    high = wave.crossings(time_axis, data["v(fb)"], 0.8 * where.vdd, "rise")
    low, high = low[low >= first - 1 / freq], high[high >= first - 1 / freq]
    count = min(low.size, high.size)
    figures["rise_ps"] = float(np.mean(high[:count] - low[:count])) * 1e12

    # whole fb periods for the power
    supply = -data["i(vdut)"]
    figures["power_mw"] = divide.mean_over(time_axis, supply, after[0], after[-1]) * where.vdd * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=["tt", "ss", "ff"])
    args = parser.parse_args()
    where = sim.corner(args.corner)
    failures = []
    results = {}
    started = time.process_time()

    for msel, ghz, name in CASES:
        freq = ghz * 1e9
        stop = (RESET_CYCLES + 4 + (FB_PERIODS + 1) * (6 + msel)) / freq
        # edges and power matter on the reference case only
        step = 1e-12 if name == "m8" else 2e-12
        try:
            run = sim.run(deck(where, msel, freq, stop, step), BUILD / where.name / name, name)
            results[name] = measure(run, where, msel, freq)
        except sim.SimError as error:
            failures.append(str(error))

    for name, found in results.items():
        print(f"ratio_{name} = {found['ratio']:.4f}")
        if not found["exact"]:
            failures.append(f"{name}: uneven periods of fb")
        if found["held_edges"]:
            failures.append(f"{name}: fb rose while rst was high")
    if "m8" in results:
        main_case = results["m8"]
        print(f"fb_delay_ps = {main_case['delay_ps']:.2f}")
        print(f"fb_delay_spread_ps = {main_case['delay_spread_ps']:.3f}")
        print(f"fb_rise_ps = {main_case['rise_ps']:.2f}")
        print(f"fb_clean = {int(main_case['clean'])}")
        print(f"restart_cycles = {main_case['restart']}")
        print(f"power_mw = {main_case['power_mw']:.4f}")
        if not main_case["clean"]:
            failures.append("m8: fb crosses 30% and 70% of vdd a different number of times")
    restarts = {found["restart"] for found in results.values()}
    if len(restarts) > 1:
        failures.append(f"restart count differs between cases: {sorted(restarts)}")
    if results:
        delays = [found["delay_ps"] for found in results.values()]
        print(f"fb_delay_min_ps = {min(delays):.2f}")
        print(f"fb_delay_max_ps = {max(delays):.2f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")

    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures or len(results) < len(CASES) else 0


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
