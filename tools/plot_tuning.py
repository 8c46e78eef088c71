#!/usr/bin/env python3
"""VCO tuning curve plot from a vco bench run"""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TUNING_CSV CORNER PNG")
    curves = {}
    with open(sys.argv[1]) as table:
        for row in csv.DictReader(table):
            band = int(row["band"])
            curves.setdefault(band, ([], []))
            curves[band][0].append(float(row["vctrl_v"]))
            curves[band][1].append(float(row["frequency_mhz"]))
    if len(curves) != 8:
        sys.exit(f"{sys.argv[1]}: {len(curves)} bands, not 8")

    print(f"plotting {len(curves)} bands", flush=True)
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for band, (volts, mhz) in sorted(curves.items()):
        axes.plot(volts, mhz, marker=".", linewidth=1, label=f"band {band}")
    axes.axhspan(3120, 3280, color="0.85", zorder=0, label="output range")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("VCO frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    axes.set_title(f"VCO tuning curves with their loads ({sys.argv[2]}, schematic VCO, extracted ILFD, vco bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
