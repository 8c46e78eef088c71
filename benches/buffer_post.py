#!/usr/bin/env python3
"""Buffer bench figures: duty, edges, power and input capacitance at clk_out"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hogard import measure, ngspice  # noqa: E402
from hogard.cpu import analysis_seconds  # noqa: E402

SETTLE = 6e-9


def main():
    folder = ngspice.bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = ngspice.read_table(folder / "buffer.txt")
    t, out = wave["time"], wave["v(clk_out)"]

    # measure whole cycles after the AC coupling has settled
    rises = measure.crossings(t, out, vdd / 2)
    rises = rises[rises > SETTLE]
    if rises.size < 21:
        raise ngspice.SimulationError(f"only {rises.size} clk_out cycles after {SETTLE * 1e9:.0f} ns")
    first, last = rises[0], rises[-1]
    period = (last - first) / (rises.size - 1)
    duty = measure.duty_cycle(t, out, vdd / 2, first - period / 4, last + period / 4)
    rise, fall = measure.transition_times(t, out, 0.1 * vdd, 0.9 * vdd, first, last)
    power = measure.mean_power(t, -wave["i(vbuf)"], vdd, first, last)

    # input capacitance from the quadrature part of each pin's current at the clock frequency
    capacitance = {}
    for side in ("p", "n"):
        voltage = measure.tone(t, wave[f"v(buffer_{side})"], 1 / period, first, last)
        current = measure.tone(t, wave[f"i(vsense_{side})"], 1 / period, first, last)
        capacitance[side] = (current / voltage).imag / (2 * np.pi / period)

    print(f"duty_pct = {100 * duty:.3f}")
    print(f"rise_ps = {rise * 1e12:.1f}")
    print(f"fall_ps = {fall * 1e12:.1f}")
    print(f"period_ps = {period * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cin_p_ff = {capacitance['p'] * 1e15:.1f}")
    print(f"cin_n_ff = {capacitance['n'] * 1e15:.1f}")
    print(f"cpu_s = {analysis_seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"buffer bench failed: {error}")
