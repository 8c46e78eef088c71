#!/usr/bin/env python3
"""Pump bench figures: static offset, reference spur and the step after a hold"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hogard import measure, ngspice  # noqa: E402
from hogard.cpu import analysis_seconds  # noqa: E402

F_REF = 160e6
START, END = 3 / F_REF, 7 / F_REF
LEVELS = (25, 47, 69)
SKEWS = ("-20p", "20p")
KVCO_POINTS = (36, 58)


def vco_gain(folder, vdd):
    freqs = []
    for point in KVCO_POINTS:
        wave = ngspice.read_table(folder / f"pump_kvco{point}.txt")
        freqs.append(measure.frequency(wave["time"], wave["v(vdiff)"], 0.0, start=7e-9))
    return (freqs[1] - freqs[0]) / ((KVCO_POINTS[1] - KVCO_POINTS[0]) / 100 * vdd)


def level_run(folder, level, skew, vdd):
    """Edge offset, net charge into the filter and the f_ref component of vctrl over four periods."""
    wave = ngspice.read_table(folder / f"pump_l{level}.s{skew}.txt")
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2)
    offset = fb[fb > START][0] - ref[ref > START][0]
    inside = (t >= START) & (t <= END)
    charge = np.trapezoid(wave["i(vam)"][inside], t[inside])

    # remove the window's linear drift before taking the tone
    vctrl = wave["v(vctrl)"]
    first, last = np.interp([START, END], t, vctrl)
    ripple = vctrl - (first + (last - first) * (t - START) / (END - START))
    component = measure.tone(t, ripple, F_REF, START, END)
    powers = [measure.mean_power(t, -wave[name], vdd, START, END) for name in ("i(vpfd)", "i(vcpp)")]
    return offset, charge, component, powers


def hold_step(folder):
    wave = ngspice.read_table(folder / "pump_hold.txt")
    t, vctrl = wave["time"], wave["v(vctrl)"]
    before = vctrl[(t >= 25e-9) & (t <= 31.25e-9)].mean()
    after = vctrl[(t >= 143.75e-9) & (t <= 150e-9)].mean()
    return after - before


def main():
    folder = ngspice.bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    kvco = vco_gain(folder, vdd)
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # interpolate each level to the offset of zero net charge
    spurs = []
    for level in LEVELS:
        runs = [level_run(folder, level, skew, vdd) for skew in SKEWS]
        (p1, q1, c1, w1), (p2, q2, c2, w2) = runs
        zero = measure.zero_by_line(p1, q1, p2, q2)
        share = (zero - p1) / (p2 - p1)
        ripple = abs(c1 + share * (c2 - c1))
        spur = measure.spur_dbc(kvco, ripple, F_REF)
        gain = (q2 - q1) / (p2 - p1) / ((END - START) * F_REF)
        spurs.append(spur)
        print(f"level 0.{level} of vdd: ripple {ripple * 1e6:.1f} uV, spur {spur:.1f} dBc", flush=True)
        print(f"static_offset_ps = {zero * 1e12:.1f}")
        print(f"lock_gain_ua = {gain * 1e6:.0f}")
        if level == 47:
            print(f"pfd_power_uw = {np.mean([w1[0], w2[0]]) * 1e6:.0f}")
            print(f"cp_power_uw = {np.mean([w1[1], w2[1]]) * 1e6:.0f}")

    step = hold_step(folder)
    print(f"spur_dbc = {max(spurs):.1f}")
    print(f"hold_step_mv = {abs(step) * 1e3:.1f}")
    print(f"cpu_s = {analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"pump bench failed: {error}")
