#!/usr/bin/env python3
"""Closed loop with behavioural stand-ins, swapped for transistor blocks one at a time

Development bench, outside every sign-off row. Example:
    python3 benches/dev/loop_swap.py --real filter,cp --corner tt --band 4 --vctrl 0.85
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from hogard import ngspice  # noqa: E402

BLOCKS = ("bias", "refdiv", "pfd", "cp", "filter", "vco", "coil", "ilfd", "div4", "buffer", "div32", "dcm")
BEHAVIOURAL = ROOT / "benches" / "dev" / "behavioural"
CORNERS = {"tt": 1.8, "ss": 1.71, "ff": 1.89}


def includes(real, corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f".lib {kit / 'sky130.lib.spice'} {corner}", f".include {BEHAVIOURAL / 'models.spice'}"]
    if "div4" in real or "div32" in real or "refdiv" in real:
        lines.append(f".include {ROOT / 'spice' / 'hogard_tspc_div2.spice'}")
    for block in BLOCKS:
        source = ROOT / "spice" if block in real else BEHAVIOURAL
        lines.append(f".include {source / f'hogard_{block}.spice'}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--real", default="", help="blocks on transistors, comma-separated")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--ilfd", type=int, default=8)
    parser.add_argument("--icp", type=int, default=4)
    parser.add_argument("--vctrl", type=float, default=0.85)
    parser.add_argument("--stop", type=float, default=loop.STOP)
    parser.add_argument("--folder", default="build/dev_loop")
    args = parser.parse_args()

    real = {name for name in args.real.split(",") if name}
    unknown = real - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")
    if "vco" in real:
        real.add("coil")

    folder = (ROOT / args.folder / ("real-" + "-".join(sorted(real)) if real else "behavioural")).resolve()
    vdd = CORNERS[args.corner]
    text = includes(real, args.corner)
    presets = {"band": args.band, "ilfd_code": args.ilfd, "icp_code": args.icp}

    # open-loop phase, then the closed loop from the given presets
    start = ngspice.cpu_seconds()
    print(f"transistor blocks: {', '.join(sorted(real)) or 'none'}", flush=True)
    fb, delay, vco, operating_point = loop.phase_run(folder, text, vdd, presets, args.vctrl,
                                                     loop.STEP_TIME + 5e-9)
    print(f"open loop: VCO {vco / 1e6:.2f} MHz", flush=True)
    wave = loop.closed_loop(folder, text, vdd, presets, args.vctrl, fb, delay, loop.STEP_TIME, args.stop,
                            loop.PHASE_STEP, operating_point)
    spread, mean, power = loop.lock_figures(wave, vdd)
    print(f"lock error {spread * 1e12:.2f} ps, static phase {mean * 1e12:.2f} ps, "
          f"power {power * 1e3:.2f} mW, {ngspice.cpu_seconds() - start:.0f} CPU s")


if __name__ == "__main__":
    main()
