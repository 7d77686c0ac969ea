#!/usr/bin/env python3
# Generates doc/vco_tuning.png from build/vco/tt/tuning.csv (run benches/vco/run.py --corner tt first).
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]


def main():
    source = ROOT / "build" / "vco" / "tt" / "tuning.csv"
    if not source.is_file():
        sys.exit(f"no {source.relative_to(ROOT)}: run benches/vco/run.py --corner tt first")
    bands = {}
    with open(source, newline="") as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if len(bands) != 16:
        sys.exit(f"{source.relative_to(ROOT)} holds {len(bands)} bands, 16 expected")

    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    for band, points in sorted(bands.items()):
        volts, freqs = zip(*points)
        axes.plot(volts, freqs, marker=".", label=str(band))
    for rate in (4.8, 5.6, 6.4):
        axes.axhline(rate, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO tuning at tt, every band")
    axes.legend(title="band", ncol=2, fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vco_tuning.png", dpi=120)


if __name__ == "__main__":
    main()
