#!/usr/bin/env python3
"""Output phase noise by source from a jitter estimate"""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_report(path):
    header = {"run": None, "jitter": None, "share": {}, "information": set()}
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if not line.startswith("#"):
            break
        fields = line[1:].split()
        if fields[0] == "run":
            header["run"] = " ".join(fields[1:])
        elif fields[0] == "jitter_ps":
            header["jitter"] = float(fields[1])
        elif fields[0] == "share_ps":
            header["share"][fields[1]] = float(fields[2])
            if fields[-1] == "information":
                header["information"].add(fields[1])
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if header["run"] is None or header["jitter"] is None or not rows:
        sys.exit(f"{path}: no run, no jitter or no spectra")
    return header, rows


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py PHASE_NOISE_CSV CORNER PNG")
    header, rows = read_report(sys.argv[1])
    frequency = [float(row["frequency_hz"]) for row in rows]
    names = [name for name in rows[0] if name != "frequency_hz"]

    print(f"plotting {len(names)} sources from {header['run']}", flush=True)
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=100)
    for name in sorted(names, key=lambda n: -header["share"].get(n, 0)):
        share = header["share"].get(name, 0)
        extra = ", for information" if name in header["information"] else ""
        style = ":" if name in header["information"] else "-"
        axes.semilogx(frequency, [float(row[name]) for row in rows], style, linewidth=1,
                      label=f"{name.replace('_', ' ')} ({share:.2f} ps{extra})")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axes.set_ylim(bottom=-170)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6.5, loc="lower left")
    axes.set_title(f"Phase noise by source at clk_out, an estimate ({sys.argv[2]}, model)\n"
                   f"{header['run']}: {header['jitter']:.2f} ps rms, 10 kHz to 80 MHz", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
