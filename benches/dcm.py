#!/usr/bin/env python3
"""Duty-cycle monitor bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from hogard import corners, duty, measure, ngspice  # noqa: E402

DUTIES = (45, 50, 55)
V_MID = 0.47
OUTPUT_MHZ = (3120.0, 3280.0)

# Band nearest 3.2 GHz at V_mid with three buffers on the tank, at every corner the bench runs at.
# Process alone does not fix it, because the crossing corners move ib_vco and the coil's Q.
BAND = {"tt": 4, "ss": 6, "ff": 1, "ss_cold": 4, "ff_hot_low": 3, "ss_passive_low": 2, "ff_passive_high": 6}

# Bench-only offset currents into each buffer's gate_p, drawn from its gate_n, in uA.
# They shift the two self-biased gates apart and so move the pin duty to 45, 50 and 55 %.
OFFSET_UA = {
    "tt": {45: -7.48, 50: -0.83, 55: 5.78},
    "ss": {45: -5.36, 50: -0.78, 55: 3.87},
    "ff": {45: -9.02, 50: -1.01, 55: 6.95},
    "ss_cold": {45: -0.91, 50: 0.52, 55: 1.86},
    "ff_hot_low": {45: -7.29, 50: -0.41, 55: 6.37},
    "ss_passive_low": {45: -6.09, 50: -0.01, 55: 6.11},
    "ff_passive_high": {45: -3.96, 50: 0.79, 55: 5.54},
}

# The pin run resolves 3.2 GHz and reads each pin over two late windows that must agree
PIN_STEP = 6.25e-12
PIN_STOP = 16e-9
PIN_WINDOWS = (13.5e-9, 16e-9)
DUTY_TOLERANCE = 0.0005
MEAN_TOLERANCE = 0.0005

# Search timing as the logic runs it: dcm_clk toggles on every clk_half edge, each tap holds for
# eight clk_half cycles, and the decision of the comparator edge in cycle 5 is kept
HALF_PERIOD = 12.5e-9
SLOT = 8 * HALF_PERIOD
KEPT_CYCLE = 5
BITS = 6
WARM_TAP = 20
SEARCH_STARTS = (HALF_PERIOD, HALF_PERIOD + BITS * SLOT)
STOP = SEARCH_STARTS[1] + (BITS - 1) * SLOT + (KEPT_CYCLE + 2) * HALF_PERIOD
SEARCH_STEP = 6.25e-9


def simulate(folder, name, text):
    return ngspice.measured(ngspice.run(text, folder, name))


def header_lines(header, netlist, title, options):
    return [title, f".include {header}", f".include {netlist}", "", f".options {options}", "vdd vdd 0 {vdd}"]


def monitor_lines(duty_pct, clk_node, chop_node, clock_node, taps):
    m = f"d{duty_pct}"
    tap_nodes = " ".join(taps)
    return [
        f"ren_{m} enable_source en_{m} 300",
        f"rchop_{m} {chop_node} chop_{m} 300",
        f"rclk_{m} {clock_node} dcm_clk_{m} 300",
        f"vsupply_{m} vdd_{m} 0 {{vdd}}",
        f"xdcm_{m} vdd_{m} 0 en_{m} {clk_node} {tap_nodes} chop_{m} dcm_clk_{m} out_{m} hogard_dcm",
        f"cout_{m} out_{m} 0 10f",
    ]


def clock_source():
    return (f"vclock clock_source 0 pulse(0 {{vdd}} {SEARCH_STARTS[0] + HALF_PERIOD:.6g} 50p 50p "
            f"{HALF_PERIOD - 50e-12:.6g} {2 * HALF_PERIOD:.6g})")


def pin_deck(header, netlist, vdd, folder, band, offsets, q):
    lines = header_lines(header, netlist, "* hogard_dcm pins from the VCO and three buffers", "method=trap")

    # Bias the VCO as in the synthesizer, with the pump's and the ILFD's input diodes on their lines
    lines += [
        "ven en 0 {vdd}",
        "vsel0 vsel0 0 0",
        "vsel1 vsel1 0 {vdd}",
        "vsel2 vsel2 0 0",
        "xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias",
        "xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22",
        "xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.25 nf=8 ad=2.9 as=3.625 pd=23.16 ps=28.95",
        "cwire_ib_vco ib_vco 0 4f",
        "cwire_ib_ilfd ib_ilfd 0 4f",
        "cwire_ib_cp ib_cp 0 4f",
    ]

    # Hold vctrl at V_mid, as the locked loop does
    lines.append(f"vctl vctrl 0 {V_MID * vdd:.4f}")
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} 0 {vdd * (band >> bit & 1):.4f}")
    lines += [
        "xvco vdd 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco",
        f"xcoil coil_p coil_n 0 0 hogard_coil q={q:g}",
        "cwire_coil_p coil_p 0 10f",
        "cwire_coil_n coil_n 0 10f",
        "cwire_vctrl vctrl 0 5f",
        "ikick 0 coil_p pulse(0 1m 50p 20p 20p 100p 1) $ start-up kick, a noiseless tank never starts",
    ]

    # Drive three buffers straight from the tank, each into its pin
    # The synthesizer's tank carries one buffer, the ILFD and the divide-by-32. Here the other two
    # buffers take the place of the ILFD and the divide-by-32, so that every buffer sees the real
    # tank. The tank then runs about 6 MHz lower and swings 4 % less than with its synthesizer loads
    # at tt, and the run prints its frequency and swing.
    # Each pin carries the enabled monitor's input, its 51 kOhm first section as in the cell and then
    # the other 449 kOhm, because the three real monitors would make this run three times longer.
    for duty_pct in DUTIES:
        m = f"d{duty_pct}"
        lines += [
            f"* Buffer at {duty_pct} %",
            f"xbuffer_{m} vdd 0 coil_p coil_n clk_{m} hogard_buffer",
            f"ioffset_{m} xbuffer_{m}.gate_n xbuffer_{m}.gate_p {offsets[duty_pct] * 1e-6:.4g} $ bench-only offset",
            f"cadc_{m} clk_{m} 0 30f $ ADC clock pin",
            f"cwire_clk_{m} clk_{m} 0 8f",
            f"xmonitor_{m} clk_{m} monitor_{m} 0 sky130_fd_pr__res_high_po w=0.35 l=50",
            f"xmonitor_rest_{m} monitor_{m} 0 0 sky130_fd_pr__res_high_po w=0.69 l=947",
        ]

    saved = ["v(coil_p)", "v(coil_n)"] + [f"v(clk_d{duty_pct})" for duty_pct in DUTIES]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 5p {PIN_STOP:.6g} 0 {PIN_STEP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/dcm_pins.txt {' '.join(saved)}",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slot_times(search, bit):
    """Start and end of the slot in which one bit is tried, MSB first."""
    start = SEARCH_STARTS[search] + (BITS - 1 - bit) * SLOT
    return start, start + SLOT


def kept_edge(search, bit):
    return slot_times(search, bit)[0] + KEPT_CYCLE * HALF_PERIOD


def decision_grid():
    """Breakpoints every 50 ps for 0.4 ns after each comparator edge whose decision is kept."""
    edges = sorted(kept_edge(search, bit) for search in range(2) for bit in range(BITS))
    points = [f"{edge + step * 50e-12:.8g} {0.001 * (step % 2):g}" for edge in edges for step in range(9)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["vgrid grid 0 pwl(" + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ )"]


def search_deck(header, netlist, vdd, averages):
    # Hold each pin at its measured mean. Only the kit's linear resistors and capacitors and the
    # divider's foot switch lie between the pin and the comparator, so the mean there is unchanged.
    # The 3.2 GHz ripple that this drops is far below a tap (0.003 % of vdd at the comparator at tt),
    # and the operating point starts each filter at its final value.
    # KLU halves the matrix time here. reltol stays at its default, because 3e-3 flipped a kept
    # decision against a run with 250 ps steps.
    lines = header_lines(header, netlist, "* hogard_dcm chopped tap searches", "method=trap klu")
    lines += [
        ".model sample_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)",
        "venable enable_source 0 {vdd}",
        f"vchop chop_source 0 pulse(0 {{vdd}} {SEARCH_STARTS[1]:.6g} 100p 100p 1 2)",
    ]
    lines.append(clock_source())

    # Force short steps through each kept decision, because a long step can pass over
    # the latch regeneration and return the wrong sign
    lines += decision_grid()

    # Time the searches in 1 V logic, with the warm-up tap before them
    lines.append(f"vwarm warm 0 pulse(1 0 {SEARCH_STARTS[0]:.6g} 50p 50p 1 2)")
    for search in range(2):
        for bit in range(BITS):
            start, stop = slot_times(search, bit)
            until = SEARCH_STARTS[1] if search == 0 else STOP
            sample = kept_edge(search, bit) + HALF_PERIOD
            lines += [
                f"vtrial{search}_{bit} trial{search}_{bit} 0 pulse(0 1 {start:.6g} 50p 50p {SLOT - 50e-12:.6g} 1)",
                f"vkeep{search}_{bit} keep{search}_{bit} 0 pulse(0 1 {stop:.6g} 50p 50p {max(until - stop - 50e-12, 50e-12):.6g} 1)",
                f"vsample{search}_{bit} sample{search}_{bit} 0 pulse(0 1 {sample:.6g} 50p 50p {HALF_PERIOD - 100e-12:.6g} 1)",
            ]

    for duty_pct in DUTIES:
        m = f"d{duty_pct}"
        lines += [f"* Monitor at {duty_pct} %", f"vpin_{m} pin_{m} 0 {averages[duty_pct]:.6f}"]

        # Set each bit from its trial slot and its kept decision
        taps = []
        for bit in range(BITS):
            terms = " + ".join(f"v(trial{s}_{bit}) + v(keep{s}_{bit})*v(hold{s}_{bit}_{m})/{{vdd}}" for s in range(2))
            if WARM_TAP >> bit & 1:
                terms += " + v(warm)"
            lines += [f"bbit{bit}_{m} bit_source{bit}_{m} 0 v = {{vdd}}*min(1, {terms})",
                      f"rbit{bit}_{m} bit_source{bit}_{m} tap{bit}_{m} 300"]
            taps.append(f"tap{bit}_{m}")

        # Hold dcm_out while the comparator is in reset after each kept decision, as the logic's
        # synchroniser samples it. The sample edges share the clock's breakpoints to save time steps.
        for search in range(2):
            for bit in range(BITS):
                hold = f"hold{search}_{bit}_{m}"
                lines += [f"ssample{search}_{bit}_{m} out_{m} {hold} sample{search}_{bit} 0 sample_switch",
                          f"chold{search}_{bit}_{m} {hold} 0 5f"]
        lines += monitor_lines(duty_pct, f"pin_{m}", "chop_source", "clock_source", taps)

    lines += [".control", "set num_threads=1", f"tran 50p {STOP:.6g} 0 {SEARCH_STEP:.6g}"]
    for duty_pct in DUTIES:
        for search in range(2):
            for bit in range(BITS):
                lines.append(f"meas tran hold{search}_{bit}_d{duty_pct} find v(hold{search}_{bit}_d{duty_pct}) at={STOP:.6g}")
        lines.append(f"meas tran supply_d{duty_pct} avg i(vsupply_d{duty_pct}) from={SEARCH_STARTS[0]:.6g} to={STOP:.6g}")
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = ngspice.bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in BAND:
        raise ngspice.SimulationError(f"no band or offsets for corner {corner!r}: expected one of {', '.join(BAND)}")
    band = BAND[corner]
    offsets = OFFSET_UA[corner]
    q = corners.coil_q(corner)

    # Measure the pins at 3.2 GHz
    print(f"dcm: {corner}, vdd {vdd} V, band {band}, coil Q {q:g}, pins from the VCO and buffers", flush=True)
    ngspice.run(pin_deck(header, netlist, vdd, folder, band, offsets, q), folder, "dcm_pins")
    print(f"dcm: pin run done at {ngspice.cpu_seconds():.0f} CPU seconds", flush=True)
    pins = ngspice.read_table(folder / "dcm_pins.txt")
    time = pins["time"]

    # Check that the tank runs in the output range
    start, stop = PIN_WINDOWS
    tank = pins["v(coil_p)"] - pins["v(coil_n)"]
    hertz = measure.frequency(time, tank, 0.0, start, stop)
    late = time >= start
    swing = min(np.ptp(pins["v(coil_p)"][late]), np.ptp(pins["v(coil_n)"][late])) / 2
    print(f"dcm: tank at {hertz / 1e6:.1f} MHz, swing {swing * 1e3:.0f} mV", flush=True)
    if not OUTPUT_MHZ[0] <= hertz / 1e6 <= OUTPUT_MHZ[1]:
        raise ngspice.SimulationError(f"the tank runs at {hertz / 1e6:.1f} MHz, outside "
                                      f"{OUTPUT_MHZ[0]:.0f} to {OUTPUT_MHZ[1]:.0f} MHz")

    # Read each pin from two late windows that must agree
    duties, averages = {}, {}
    for duty_pct in DUTIES:
        try:
            duties[duty_pct], averages[duty_pct], window_duties, _ = duty.settled_pin(
                time, pins[f"v(clk_d{duty_pct})"], vdd / 2, start, stop, 2, DUTY_TOLERANCE,
                MEAN_TOLERANCE * vdd)
        except ValueError as error:
            raise ngspice.SimulationError(f"pin at {duty_pct} %: {error}") from error
        print(f"dcm: pin {100 * duties[duty_pct]:.3f} % (windows "
              f"{' and '.join(f'{100 * value:.3f}' for value in window_duties)}), mean "
              f"{averages[duty_pct]:.4f} V, mean less duty {100 * (averages[duty_pct] / vdd - duties[duty_pct]):+.3f} %",
              flush=True)

    # Run both chopped searches with each pin held at its mean, and compare
    print("dcm: searches with each pin held at its mean", flush=True)
    measured = simulate(folder, "dcm_search", search_deck(header, netlist, vdd, averages))
    print(f"dcm: search run done at {ngspice.cpu_seconds():.0f} CPU seconds", flush=True)
    errors = []
    for duty_pct in DUTIES:
        codes = [duty.search_code([measured[f"hold{search}_{bit}_d{duty_pct}"] for bit in range(BITS)], vdd / 2)
                 for search in range(2)]
        reading = duty.reading_pct(codes)
        error = reading - 100 * duties[duty_pct]
        offset_mv = (codes[1] - codes[0]) / 2 * duty.TAP_PCT / 200 * vdd * 1000
        power_uw = -measured[f"supply_d{duty_pct}"] * vdd * 1e6
        print(f"dcm: flip taps {codes[0]} and {codes[1]}, reading {reading:.2f} %, error {error:+.3f} %, "
              f"offset before chopping {offset_mv:+.1f} mV, supply {power_uw:.1f} uW", flush=True)
        errors.append(error)

    worst = max(errors, key=abs)
    print(f"error_pct = {worst:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"dcm bench failed: {error}")
