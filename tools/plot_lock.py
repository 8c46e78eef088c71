#!/usr/bin/env python3
"""Lock transient plot from a loop bench run"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hogard import measure, ngspice  # noqa: E402


def main():
    if len(sys.argv) not in (5, 6):
        sys.exit("usage: plot_lock.py WAVE VDD PNG TITLE [FB_SHIFT_PS]")
    wave = ngspice.read_table(sys.argv[1])
    vdd = float(sys.argv[2])
    shift = float(sys.argv[5]) * 1e-12 if len(sys.argv) == 6 else 0.0
    t = wave["time"]

    # offset of each feedback edge from its reference edge; a settling run's ramped clk_fb runs
    # early by the shift that its bench printed
    ref = measure.crossings(t, wave["v(xpll.ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(clk_fb)"], vdd / 2) + shift
    ref = ref[(ref > fb[0] - 3e-9) & (ref < fb[-1] + 3e-9)]
    offsets = measure.edge_offsets(ref, fb)

    print(f"plotting {ref.size} reference cycles", flush=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    # stop at the last reference edge, since the run's reference ends there and the PFD then pumps down
    keep = t <= ref[-1]
    top.plot(t[keep] * 1e6, wave["v(xpll.vctrl)"][keep], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(ref * 1e6, offsets * 1e12, ".", markersize=2)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.grid(alpha=0.3)
    figure.suptitle(sys.argv[4], fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"wrote {sys.argv[3]}")


if __name__ == "__main__":
    main()
