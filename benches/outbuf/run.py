#!/usr/bin/env python3
"""Output buffer: edge shift from 15 mV on every transistor in turn, duty, power and input capacitance."""

import argparse
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rouqabench import buffer, divider, sim

BENCH = Path(__file__).resolve().parent
OFFSET_V = 0.015
SIGNS = {"plus": 1, "minus": -1}
RATES_HZ = (3.2e9, 2.4e9)
SETTLE_S = 5e-9
# the divider needs its own lock time before the buffers' bias can settle
ILFD_SETTLE_S = 10e-9
CYCLES = 4
# At tt a device's shift at 1.25 ps agrees with a 0.5 ps run within about 5 %, as at 1 ps, for
# two thirds of the CPU time.
STEP_S = 1.25e-12

# Bench drives: low and high rail of the driver inverter (V, or an expression in vdd) and its
# PMOS and NMOS fins, which set the rise and the fall.
DRIVES = {
    "design": ("0.10", "0.65", 8, 8),
    "rail": ("0", "{vdd}", 8, 8),
    "low": ("0", "0.45", 8, 8),
    "high": ("{vdd-0.45}", "{vdd}", 8, 8),
    "slow_rise": ("0.10", "0.65", 4, 12),
    "slow_fall": ("0.10", "0.65", 12, 4),
    "small": ("0", "0.36", 24, 8),
    "fast": ("0.10", "0.65", 16, 16),
}


def cells(ilfd):
    """The device under test with its offset parameters, and the divider and plain buffers when it drives."""
    text = divider.netlist_text(["outbuf"])
    hooked, devices = buffer.offset_cell(text, "outbuf", "outbuf_dut")
    if ilfd:
        hooked += sim.netlist(["ilfd", "outbuf"])
    return hooked, devices


def bench_drive(name):
    if name not in DRIVES:
        raise sim.SimError(f"no drive {name!r}; drives are {', '.join(DRIVES)}")
    low, high, pfin, nfin = DRIVES[name]
    return (BENCH / "driver.sp").read_text(), {"vlo": low, "vhi": high, "pfin": pfin, "nfin": nfin}


def ilfd_drive(where, code, injection_hz):
    """The divider at a fixed code under the VCO tap copy, with three buffer inputs on each output.

    The device under test is the I buffer, and five plain buffers, each into 20 fF, make up the rest.
    """
    # the ring runs free from the kick before the tap starts, as in the divider testbench
    start = math.ceil(divider.START_S * injection_hz) / injection_hz
    source, gates = divider.drive(where, injection_hz, inject=True, skew=0.0, start=start)
    lines = ["Vdd vdd 0 {vdd}", "Vdddiv vdddiv 0 {vdd}", "Vddload vddload 0 {vdd}",
             f"Iref vdd nref {divider.reference_current(where):.6g}",
             "Nbias_ref nref nref 0 0 nmos_lvt l=40n nfin=2",
             "Nbias_out ib nref 0 0 nmos_lvt l=40n nfin=8",
             divider.codes_text(code).rstrip(), source.rstrip(),
             f"Xdiv {gates} dac5 dac4 dac3 dac2 dac1 dac0 en ib inp inn qp qn vdddiv 0 ilfd",
             "Xload_ib inn inp load_ib vddload 0 outbuf",
             "Xload_tap inp inn load_tap vddload 0 outbuf",
             "Xload_q qp qn load_q vddload 0 outbuf",
             "Xload_qb qn qp load_qb vddload 0 outbuf",
             "Xload_dummy qp qn load_dummy vddload 0 outbuf",
             *(f"Cload_{name} load_{name} 0 20f" for name in ("ib", "tap", "q", "qb", "dummy")),
             # a short kick so the ring never waits on its metastable point
             "Ikick 0 inp pulse(0 50u 20p 10p 10p 60p 1)"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--wire-div", type=float, help="override of the divider and buffer wire multiplier")
    parser.add_argument("--drive", default="design", help=f"bench drive, one of {', '.join(DRIVES)}")
    parser.add_argument("--ilfd", type=int, metavar="CODE",
                        help="drive from circuits/ilfd.sp at this code under 6.4 GHz injection instead")
    parser.add_argument("--nominal-only", action="store_true", help="skip the offset cases")
    parser.add_argument("--signs", choices=("both", "plus"), default="both", help="offset signs to run")
    args = parser.parse_args()
    where = sim.corner(args.corner, {"wire_div": args.wire_div} if args.wire_div else None)
    label = f"ilfd{args.ilfd}" if args.ilfd is not None else args.drive
    build = sim.ROOT / "build" / "outbuf" / where.name / label
    cell_text, devices = cells(args.ilfd is not None)

    if args.ilfd is not None:
        injection_hz = 2 * RATES_HZ[0]
        rates = (RATES_HZ[0],)
        drive_for = lambda rate: ilfd_drive(where, args.ilfd, injection_hz)
        extra = {}
        settle = ILFD_SETTLE_S
    else:
        text, extra = bench_drive(args.drive)
        rates = RATES_HZ
        drive_for = lambda rate: text
        settle = SETTLE_S

    def table(step):
        """Every figure of the run as output lines, all cases at one time step."""
        lines = [f"step_ps = {step * 1e12:g}"]

        def case(name, rate, offsets):
            values = {"freq": f"{rate:.6g}", "t_settle": f"{settle:g}", "cycles": CYCLES, "tstep": f"{step:g}",
                      **extra}
            period = 1 / rate if args.ilfd is not None else None
            return buffer.run_case(where, build / name, cell_text, devices, offsets, drive_for(rate), values, period)

        # no offsets, at each rate
        nominal = {}
        for rate in rates:
            tag = f"{rate / 1e9:.1f}".replace(".", "g")
            nominal[rate] = found = case(f"nominal_{tag}", rate, {})
            lines.append(f"duty_pct_{tag} = {found['duty_pct']:.3f}")
            lines.append(f"power_mw_{tag} = {found['power_mw']:.4f}")
        first = nominal[RATES_HZ[0]]
        for name in ("delay_rise_ps", "delay_fall_ps", "cin_ff", "in_low", "in_high", "in_rise_ps", "in_fall_ps"):
            lines.append(f"{name} = {first[name]:.4f}")
        if args.nominal_only:
            return lines

        # 15 mV on one transistor at a time
        signs = SIGNS if args.signs == "both" else {"plus": SIGNS["plus"]}
        shifts = {sign: {} for sign in signs}
        for device in devices:
            for sign, factor in signs.items():
                found = case(f"{device}_{sign}", RATES_HZ[0], {device: factor * OFFSET_V})
                shifts[sign][device] = moved = buffer.shift(first, found)
                lines.append(f"shift_ps_{device}_{sign}_rise = {moved['rise']:+.4f}")
                lines.append(f"shift_ps_{device}_{sign}_fall = {moved['fall']:+.4f}")
        for sign in signs:
            for edge in ("rise", "fall"):
                total = buffer.root_sum(entry[edge] for entry in shifts[sign].values())
                lines.append(f"edge_sigma_{edge}_ps_{sign} = {total:.4f}")
        if "minus" in shifts:
            # a small-signal offset moves an edge by the same amount either way
            mismatch = max(abs(shifts["plus"][device][edge] + shifts["minus"][device][edge])
                           for device in devices for edge in ("rise", "fall"))
            lines.append(f"sign_asymmetry_worst_ps = {mismatch:.4f}")
        return lines

    # The OSDI devices now and then stall trap at the coarser step. Shifts are differences of
    # runs, so on that error alone every case is run again at 1 ps, never a single case.
    try:
        lines = table(STEP_S)
    except sim.SimError as error:
        if "timestep too small" not in str(error).lower():
            raise
        lines = table(1e-12)
    print("\n".join(lines))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    sys.exit(sim.bench_main(main))
