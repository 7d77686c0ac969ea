#!/usr/bin/env python3
"""Write rtl/rouqa_tables.sv (pump code by band, ILFD preset by rate and band) from recorded bench figures."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUT = ROOT / "scripts" / "table_figures.txt"
OUTPUT = ROOT / "rtl" / "rouqa_tables.sv"

BANDS = 16
CORNERS = ("tt", "ss", "ff")
RATES = (4.8, 5.6, 6.4)
COMPLIANCE = 0.15
ICP_BASE = 15e-6
ICP_STEP = 3e-6
ICP_CODES = 16
PRESET_BITS = 6


class TableError(ValueError):
    pass


def number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"line {line_number}: {text!r} is not finite")
    return value


def integer(text, line_number):
    value = number(text, line_number)
    if value != int(value):
        raise TableError(f"line {line_number}: {text!r} is not an integer")
    return int(value)


def read_figures(text):
    runs, supply, bands, windows = {}, {}, {}, {}
    design = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        key = fields[0]
        if key == "run" and len(fields) >= 3:
            runs[fields[1]] = " ".join(fields[2:])
        elif key == "design" and len(fields) == 5:
            if design is not None:
                raise TableError(f"line {line_number}: second design point")
            design = tuple(number(value, line_number) for value in fields[1:4]) + (fields[4],)
        elif key == "supply" and len(fields) == 3:
            supply[fields[1]] = number(fields[2], line_number)
        elif key == "band" and len(fields) == 6:
            corner, band = fields[1], integer(fields[2], line_number)
            bottom, top = number(fields[3], line_number), number(fields[4], line_number)
            if not 0 <= band < BANDS or (corner, band) in bands:
                raise TableError(f"line {line_number}: band {band} at {corner} out of range or repeated")
            if not 0 < bottom < top:
                raise TableError(f"line {line_number}: band ends {bottom} and {top} are not ascending")
            bands[corner, band] = (bottom * 1e9, top * 1e9, fields[5])
        elif key == "window" and len(fields) == 6:
            corner, rate = fields[1], number(fields[2], line_number)
            low, high = integer(fields[3], line_number), integer(fields[4], line_number)
            if rate not in RATES or (corner, rate) in windows:
                raise TableError(f"line {line_number}: window at {rate} GHz unknown or repeated")
            if not 0 <= low < high < 2 ** PRESET_BITS:
                raise TableError(f"line {line_number}: lock edges {low} and {high} out of order or range")
            windows[corner, rate] = (low, high, fields[5])
        else:
            raise TableError(f"line {line_number}: cannot read {raw.strip()!r}")

    if design is None:
        raise TableError("no design point")
    for corner in CORNERS:
        if corner not in supply:
            raise TableError(f"no supply at {corner}")
        for band in range(BANDS):
            if (corner, band) not in bands:
                raise TableError(f"band {band} missing at {corner}")
        for rate in RATES:
            if (corner, rate) not in windows:
                raise TableError(f"window at {rate} GHz missing at {corner}")
    used = {design[3]} | {entry[2] for entry in bands.values()} | {entry[2] for entry in windows.values()}
    for name in sorted(used - set(runs)):
        raise TableError(f"run {name!r} is cited but not listed")
    for corner in CORNERS:
        for band in range(BANDS - 1):
            if bands[corner, band + 1][0] >= bands[corner, band][0]:
                raise TableError(f"band {band + 1} at {corner} is not slower than band {band}")
    return {"runs": runs, "design": design, "supply": supply, "bands": bands, "windows": windows}


def middle(figures, corner, band):
    bottom, top, _ = figures["bands"][corner, band]
    return math.sqrt(bottom * top)


def relative_gain(figures, corner, band):
    """Band's average Kvco over the control range divided by its mid frequency (per volt)."""
    bottom, top, _ = figures["bands"][corner, band]
    span = figures["supply"][corner] - 2 * COMPLIANCE
    return (top - bottom) / (span * math.sqrt(bottom * top))


def in_use(figures, corner, band):
    bottom, top, _ = figures["bands"][corner, band]
    return any(bottom <= rate * 1e9 <= top for rate in RATES)


def icp_table(figures):
    current, kvco, frequency, _ = figures["design"]
    target = current * kvco / frequency
    codes = []
    for band in range(BANDS):
        corners = [corner for corner in CORNERS if in_use(figures, corner, band)] or list(CORNERS)
        gain = sum(relative_gain(figures, corner, band) for corner in corners) / len(corners)
        code = math.floor((target / gain - ICP_BASE) / ICP_STEP + 0.5)
        codes.append(min(max(code, 0), ICP_CODES - 1))
    return codes


def band_position(figures, corner, rate):
    """Fractional band index whose mid-control frequency is the rate, extrapolated past the ends."""
    logs = [math.log(middle(figures, corner, band)) for band in range(BANDS)]
    goal = math.log(rate * 1e9)
    segment = 0
    while segment < BANDS - 2 and goal < logs[segment + 1]:
        segment += 1
    return segment + (logs[segment] - goal) / (logs[segment] - logs[segment + 1])


def preset_table(figures):
    table = {}
    for index, rate in enumerate(RATES):
        points = []
        for corner in CORNERS:
            low, high, _ = figures["windows"][corner, rate]
            points.append((band_position(figures, corner, rate), (low + high) / 2))
        points.sort()
        for band in range(BANDS):
            if band <= points[0][0]:
                centre = points[0][1]
            elif band >= points[-1][0]:
                centre = points[-1][1]
            else:
                for (left, low_code), (right, high_code) in zip(points, points[1:]):
                    if left <= band <= right and right > left:
                        centre = low_code + (high_code - low_code) * (band - left) / (right - left)
                        break
            table[index, band] = min(max(math.floor(centre + 0.5), 0), 2 ** PRESET_BITS - 1)
    return table


def check_presets(figures, table):
    """Every band that brackets a rate at a corner must preset a code inside that corner's window."""
    for index, rate in enumerate(RATES):
        for corner in CORNERS:
            low, high, _ = figures["windows"][corner, rate]
            for band in range(BANDS):
                bottom, top, _ = figures["bands"][corner, band]
                if bottom <= rate * 1e9 <= top and not low <= table[index, band] <= high:
                    raise TableError(f"preset {table[index, band]} for band {band} at {rate} GHz lies outside "
                                     f"the {corner} window {low} to {high}")


def render(figures, icp, preset):
    runs = figures["runs"]
    lines = [
        "// Generated by scripts/make_tables.py from scripts/table_figures.txt; edit those, not this file.",
        "// The generator reads recorded figures and runs no bench. Runs behind them:",
    ]
    lines += [f"//   {name}: {runs[name]}" for name in sorted(runs)]
    lines += [
        "",
        "package rouqa_tables;",
        "",
        f"  localparam int PRESET_BITS = {PRESET_BITS};",
        "",
        "  // pump code by band, Icp = 15 uA + 3 uA x code",
        "  function automatic logic [3:0] icp_code(input logic [3:0] band);",
        "    case (band)",
    ]
    lines += [f"      4'd{band}: return 4'd{icp[band]};" for band in range(BANDS)]
    lines += [
        "      default: return 4'd0;",
        "    endcase",
        "  endfunction",
        "",
        "  // ILFD preset by rate (0 = 2.4 GHz, 1 = 2.8 GHz, 2 = 3.2 GHz) and band found",
        "  function automatic logic [PRESET_BITS-1:0] preset_code(input logic [1:0] rate, input logic [3:0] band);",
        "    case ({rate, band})",
    ]
    for index in range(len(RATES)):
        lines += [f"      {{2'd{index}, 4'd{band}}}: return 6'd{preset[index, band]};" for band in range(BANDS)]
    lines += [
        "      default: return 6'd0;",
        "    endcase",
        "  endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def generate(text):
    figures = read_figures(text)
    icp = icp_table(figures)
    preset = preset_table(figures)
    check_presets(figures, preset)
    return render(figures, icp, preset)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input", type=Path, default=INPUT)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = generate(args.input.read_text())
    except (OSError, TableError) as error:
        print(f"make_tables: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
