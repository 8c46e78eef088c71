#!/usr/bin/env python3
"""Duty-cycle monitor bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hogard import measure, ngspice  # noqa: E402

# Three monitors run side by side, one for each input duty cycle.
# The VCO and buffer are not yet in this bench. Each monitor is driven instead by a pulse
# source through two kit inverters into the 30 fF ADC pin, which gives a real source
# impedance and edges of 40 to 45 ps (10 to 90 %).
DUTIES = (45, 50, 55)
PERIOD = 312.5e-12
EDGE = 30e-12
# Pulse high times that land each pin duty near its target, from the drive alone at each corner
HIGH_TIME = {
    "tt": {45: 103.3e-12, 50: 117.2e-12, 55: 131.2e-12},
    "ss": {45: 112.3e-12, 50: 123.1e-12, 55: 133.8e-12},
    "ff": {45: 105.6e-12, 50: 121.0e-12, 55: 136.2e-12},
}

# The pin run resolves 3.2 GHz and measures the pin. The search run then holds each pin at its
# measured average. The divider and filter are linear, so the mean at the comparator is the same,
# and the 3.2 GHz ripple that it drops is printed from the pin run. This keeps the 80 MHz search
# out of a 6.25 ps timestep, which would cost about 20 CPU minutes.
PIN_START = 1.5e-9
PIN_STOP = 6e-9
RIPPLE_WINDOW = (5.5e-9, 5.5e-9 + PERIOD)

CLOCK_PERIOD = 12.5e-9
SLOT = 2 * CLOCK_PERIOD
BITS = 6
SETTLE = 50e-9
SEARCH_STARTS = (SETTLE, SETTLE + (BITS + 1) * SLOT)
STOP = SEARCH_STARTS[1] + BITS * SLOT + 1e-9

# Divider nodes as fractions of the pin average (upper section 51k of 249k)
PRESET = {"upper_mid": 0.898, "average": 0.5, "lower_mid": 0.102, "filtered": 0.5}
TAP_MIDDLE = 20


def pin_figures(time, voltage, level, start, stop):
    """Duty at the half-supply crossing and mean voltage, both over whole periods."""
    duty = measure.duty_cycle(time, voltage, level, start, stop)
    mean = measure.period_mean(time, voltage, level, start, stop)
    return duty, mean


def simulate(folder, name, text):
    return ngspice.measured(ngspice.run(text, folder, name))


def header_lines(header, netlist, title):
    return [title, f".include {header}", f".include {netlist}", "", ".options method=trap",
            "vdd vdd 0 {vdd}", "venable enable_source 0 {vdd}"]


def monitor_lines(duty, clk_node, chop_node, taps):
    m = f"d{duty}"
    tap_nodes = " ".join(taps)
    return [
        f"ren_{m} enable_source en_{m} 300",
        f"rchop_{m} {chop_node} chop_{m} 300",
        f"rclk_{m} clock_source dcm_clk_{m} 300",
        f"vsupply_{m} vdd_{m} 0 {{vdd}}",
        f"xdcm_{m} vdd_{m} 0 en_{m} {clk_node} {tap_nodes} chop_{m} dcm_clk_{m} out_{m} hogard_dcm",
        f"cout_{m} out_{m} 0 10f",
    ]


def clock_source():
    return f"vclock clock_source 0 pulse(0 {{vdd}} {CLOCK_PERIOD / 2:.6g} 50p 50p {CLOCK_PERIOD / 2 - 50e-12:.6g} {CLOCK_PERIOD:.6g})"


def preset_line(averages):
    presets = []
    for duty, average in averages.items():
        for node, fraction in PRESET.items():
            presets.append(f"v(xdcm_d{duty}.{node})={fraction * average:.5f}")
    return ".ic " + " ".join(presets)


def pin_deck(header, netlist, vdd, folder, high_time):
    lines = header_lines(header, netlist, "* hogard_dcm pins at 3.2 GHz")
    lines += [clock_source(), "vchop chop_source 0 0"]
    for bit in range(BITS):
        level = "{vdd}" if TAP_MIDDLE >> bit & 1 else "0"
        lines.append(f"vtap{bit} tap_source{bit} 0 {level}")
    for duty in DUTIES:
        m = f"d{duty}"
        lines += [
            f"* Drive at {duty} %",
            f"vpulse_{m} source_{m} 0 pulse(0 {{vdd}} 0 {EDGE:.3g} {EDGE:.3g} {high_time[duty]:.6g} {PERIOD:.6g})",
            f"xdrive1p_{m} middle_{m} source_{m} vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
            f"xdrive1n_{m} middle_{m} source_{m} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xdrive2p_{m} clk_{m} middle_{m} vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58",
            f"xdrive2n_{m} clk_{m} middle_{m} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            f"cadc_{m} clk_{m} 0 30f",
        ]
        taps = []
        for bit in range(BITS):
            lines.append(f"rtap{bit}_{m} tap_source{bit} tap{bit}_{m} 300")
            taps.append(f"tap{bit}_{m}")
        lines += monitor_lines(duty, f"clk_{m}", "chop_source", taps)
    lines.append(preset_line({duty: duty / 100 * vdd for duty in DUTIES}))

    saved = " ".join(f"v(clk_d{duty})" for duty in DUTIES)
    lines += [".control", "set num_threads=1", f"tran 5p {PIN_STOP:.6g} 0 6.25p"]
    for duty in DUTIES:
        start, stop = RIPPLE_WINDOW
        lines.append(f"meas tran ripple_d{duty} pp v(xdcm_d{duty}.average) from={start:.6g} to={stop:.6g}")
        lines.append(f"meas tran ripple_filtered_d{duty} pp v(xdcm_d{duty}.filtered) from={start:.6g} to={stop:.6g}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {folder}/dcm_pins.txt {saved}",
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slot_times(search, bit):
    """Start and end of the trial slot of one bit, MSB first."""
    start = SEARCH_STARTS[search] + (BITS - 1 - bit) * SLOT
    return start, start + SLOT


def decision_grid():
    """Breakpoints every 20 ps for 0.4 ns after each comparator edge whose decision is held."""
    edges = sorted(slot_times(search, bit)[1] - CLOCK_PERIOD / 2 for search in range(2) for bit in range(BITS))
    points = [f"{edge + step * 20e-12:.8g} {0.001 * (step % 2):g}" for edge in edges for step in range(21)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return ["vgrid grid 0 pwl(" + rows[0]] + ["+ " + row for row in rows[1:]] + ["+ )"]


def search_deck(header, netlist, vdd, averages):
    lines = header_lines(header, netlist, "* hogard_dcm chopped tap searches")
    lines += [
        ".model sample_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)",
        clock_source(),
        f"vchop chop_source 0 pulse(0 {{vdd}} {SEARCH_STARTS[1] - SLOT / 2:.6g} 100p 100p 1 2)",
    ]

    # Force short steps through each held decision, because a 250 ps step can pass over
    # the latch regeneration and return the wrong sign
    lines += decision_grid()

    # Time the searches, MSB first, in 1 V logic
    for search in range(2):
        for bit in range(BITS):
            start, stop = slot_times(search, bit)
            until = SEARCH_STARTS[1] if search == 0 else STOP
            sample = stop - 4.5e-9
            lines += [
                f"vtrial{search}_{bit} trial{search}_{bit} 0 pulse(0 1 {start:.6g} 50p 50p {SLOT - 50e-12:.6g} 1)",
                f"vkeep{search}_{bit} keep{search}_{bit} 0 pulse(0 1 {stop:.6g} 50p 50p {until - stop - 50e-12:.6g} 1)",
                f"vsample{search}_{bit} sample{search}_{bit} 0 pulse(0 1 {sample:.6g} 50p 50p 3n 1)",
            ]

    for duty in DUTIES:
        m = f"d{duty}"
        lines += [f"* Monitor at {duty} %", f"vpin_{m} pin_{m} 0 {averages[duty]:.6f}"]

        # Set each bit from its trial slot and its held decision
        taps = []
        for bit in range(BITS):
            terms = " + ".join(f"v(trial{s}_{bit}) + v(keep{s}_{bit})*v(hold{s}_{bit}_{m})/{{vdd}}" for s in range(2))
            lines += [f"bbit{bit}_{m} bit_source{bit}_{m} 0 v = {{vdd}}*min(1, {terms})",
                      f"rbit{bit}_{m} bit_source{bit}_{m} tap{bit}_{m} 300"]
            taps.append(f"tap{bit}_{m}")

        # Hold dcm_out after the second comparator edge of each slot
        for search in range(2):
            for bit in range(BITS):
                hold = f"hold{search}_{bit}_{m}"
                lines += [f"ssample{search}_{bit}_{m} out_{m} {hold} sample{search}_{bit} 0 sample_switch",
                          f"chold{search}_{bit}_{m} {hold} 0 5f"]
        lines += monitor_lines(duty, f"pin_{m}", "chop_source", taps)
    lines.append(preset_line(averages))

    lines += [".control", "set num_threads=1", f"tran 50p {STOP:.6g} 0 250p"]
    for duty in DUTIES:
        for search in range(2):
            for bit in range(BITS):
                lines.append(f"meas tran hold{search}_{bit}_d{duty} find v(hold{search}_{bit}_d{duty}) at={STOP:.6g}")
        lines.append(f"meas tran supply_d{duty} avg i(vsupply_d{duty}) from={SEARCH_STARTS[0]:.6g} to={STOP:.6g}")
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = ngspice.bench_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Measure the pins at 3.2 GHz
    print(f"dcm: {corner}, vdd {vdd} V, pins at 3.2 GHz", flush=True)
    high_time = HIGH_TIME.get(os.environ.get("SIGNOFF_PROCESS", corner), HIGH_TIME["tt"])
    measured = simulate(folder, "dcm_pins", pin_deck(header, netlist, vdd, folder, high_time))
    print(f"dcm: pin run done at {ngspice.cpu_seconds():.0f} CPU seconds", flush=True)
    pins = ngspice.read_table(folder / "dcm_pins.txt")
    duties, averages = {}, {}
    for duty in DUTIES:
        duties[duty], averages[duty] = pin_figures(pins["time"], pins[f"v(clk_d{duty})"], vdd / 2, PIN_START, PIN_STOP)
        ripple = 100 * measured[f"ripple_d{duty}"] / vdd
        ripple_filtered = 100 * measured[f"ripple_filtered_d{duty}"] / vdd
        print(f"dcm: pin {100 * duties[duty]:.3f} %, mean {averages[duty]:.4f} V, "
              f"ripple {ripple:.4f} % of vdd at the first pole, {ripple_filtered:.4f} % at the comparator", flush=True)

    # Run both chopped searches
    print("dcm: searches with each pin held at its mean", flush=True)
    measured = simulate(folder, "dcm_search", search_deck(header, netlist, vdd, averages))
    print(f"dcm: search run done at {ngspice.cpu_seconds():.0f} CPU seconds", flush=True)
    errors = []
    for duty in DUTIES:
        codes = []
        for search in range(2):
            code = sum(1 << bit for bit in range(BITS) if measured[f"hold{search}_{bit}_d{duty}"] > vdd / 2)
            codes.append(min(code, 40))

        # Place each flip half a tap above the last tap below the average
        reading = 40 + 0.25 * (codes[0] + codes[1] + 1)
        error = reading - 100 * duties[duty]
        offset_mv = (codes[1] - codes[0]) / 2 * 0.0025 * vdd * 1000
        power_uw = -measured[f"supply_d{duty}"] * vdd * 1e6
        print(f"dcm: flip taps {codes[0]} and {codes[1]}, reading {reading:.2f} %, error {error:+.3f} %, "
              f"offset before chopping {offset_mv:+.1f} mV, supply {power_uw:.1f} uW", flush=True)
        errors.append(error)

    worst = max(errors, key=abs)
    print(f"error_pct = {worst:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
