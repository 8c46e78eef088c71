#!/usr/bin/env python3
"""VCO bands with their real loads, ILFD margins and divide-by-32 margin"""

import os
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from hogard import measure, ngspice

BANDS = range(8)
WINDOW = (0.25, 0.69)
V_MID = 0.47
POINTS = np.linspace(WINDOW[0], WINDOW[1], 6)
STEP = 6.25e-12
SETTLE = 7e-9
STOP = 13e-9
CENTRE_MHZ = 3200.0
OUTPUT_MHZ = (3120.0, 3280.0)

# ILFD calibration and lock edges
RATIO = 5
TUNING_CODE = 8
MAP_SEGMENT = 25e-9
MAP_WINDOW = 6e-9
HOLD = 20e-9
CHIRP_RATE = 1e15
LOCK_REACH = 0.09
MARGIN_TARGET_MHZ = 20.0

# divide-by-32 chirp
DIV32_RATIO = 32
DIV32_AMPLITUDE = 0.35
DIV32_HOLD = 5e-9
DIV32_BELOW = 0.99
DIV32_REACH = 2.5
DIV32_RATE = 20e15

OPTIONS = ".options method=trap bypass=1"

# The neighbours of the tank, wired as in the synthesizer top level, with its wire estimates.
# The idle duty monitor is its measured 0.9 fF pin load, rounded up, rather than the cell.
NEIGHBOURS = """\
* bias, enabled, forcing tap at V_mid
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
* stands in for the pump's input diode on ib_cp
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22

* feedback divider
{ilfd_codes}
xilfd vdd 0 {inj} ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cpfd clk_fb 0 20f $ PFD and logic inputs, estimated
cstate0 fb_state0 0 10f $ logic input, estimated
cstate1 fb_state1 0 10f $ logic input, estimated

* wire
cwire_ilfd_out ilfd_out 0 6f
cwire_clk_fb clk_fb 0 12f
cwire_vtap vtap 0 4f
cwire_ib_cp ib_cp 0 4f
cwire_ib_vco ib_vco 0 4f
cwire_ib_ilfd ib_ilfd 0 4f

* kick the ring, whose DC point is metastable
.ic v(xilfd.ring1)=0 v(xilfd.ring2)={vdd:.4f} v(xilfd.ring3)=0 v(xilfd.ring4)={vdd:.4f} v(xilfd.ring5)=0
"""

TANK = """\
* oscillator on its own supply, so that its power reads apart
vvco vdd_vco 0 {vdd:.4f}
vctl vctrl 0 dc {vmid:.4f} ac 1
vband0 band0 0 {band0:.4f}
vband1 band1 0 {band1:.4f}
vband2 band2 0 {band2:.4f}
xvco vdd_vco 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
xcoil coil_p coil_n 0 0 hogard_coil

* output buffer into the ADC pin and the idle duty monitor
xbuffer vdd 0 coil_p coil_n clk_out hogard_buffer
cadc clk_out 0 30f $ ADC clock pin
cmonitor clk_out 0 1f $ idle duty monitor, measured 0.9 fF

* idle divide-by-32 from coil_n
xdiv32 vdd 0 0 coil_n clk_mon hogard_div32
clogic clk_mon 0 10f $ logic input, estimated

* wire
cwire_coil_p coil_p 0 10f
cwire_coil_n coil_n 0 10f
cwire_vctrl vctrl 0 5f
cwire_clk_out clk_out 0 8f

* start-up kick, since a noiseless symmetric tank never starts
ikick 0 coil_p pulse(0 1m 50p 20p 20p 100p 1)
"""

BAND_DECK = """\
* hogard_vco tuning curve with its loads, band {band}
{includes}
{options}

{tank}
{neighbours}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 1 1meg 1meg
let cctl = -imag(i(vctl))/(2*pi*1e6)
echo control_node_farad $&cctl
{points}
.endc
.end
"""

# Reset before every point, because a second tran in one control block starts from a corrupt state.
BAND_POINT = """\
reset
alter vctl dc = {vctrl:.4f}
tran {step:g} {stop:g} {settle:g} {step:g}
wrdata {name}_{index}.txt v(coil_p) v(coil_n) i(vvco)
destroy all
"""

# The code pins step through all 16 codes in one transient. Each code holds long enough for the
# injector gate, which settles through 120 kOhm and its coupling capacitor (about 10 ns), to
# come within 0.2 % of its final frequency.
MAP_DECK = """\
* hogard_ilfd free-running map
{includes}
{options}

rinput inj 0 100
{neighbours}
* VCO tail diode on ib_vco
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(ilfd_out)
.endc
.end
"""

# The drive holds its start frequency, then ramps, and its phase is exactly hogard.measure.chirp_cycles.
CHIRP_DECK = """\
* {title}
{includes}
{options}

{circuit}
bdrive drive 0 v = {amplitude:.4f}*sin(2*pi*({start:.6e}*time + {half_rate:.6e}*pow(max(time - {hold:g}, 0), 2)))
rdrive drive {node} 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v({output})
.endc
.end
"""

ILFD_CIRCUIT = """\
{neighbours}
* VCO tail diode on ib_vco
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
"""

DIV32_CIRCUIT = """\
vsupply vdd 0 {vdd:.4f}
xdiv32 vdd 0 vdd tank clk_mon hogard_div32
clogic clk_mon 0 10f $ logic input, estimated
"""


def code_sources(prefix, code, count, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1):.4f}"
                     for bit in range(count))


def neighbours(vdd, inj="coil_p", ilfd_codes=None):
    if ilfd_codes is None:
        ilfd_codes = code_sources("ilfd", TUNING_CODE, 4, vdd)
    return NEIGHBOURS.format(vdd=vdd, inj=inj, ilfd_codes=ilfd_codes)


def band_deck(band, vdd, name, includes):
    points = "".join(BAND_POINT.format(vctrl=fraction * vdd, step=STEP, stop=STOP, settle=SETTLE,
                                       name=name, index=index)
                     for index, fraction in enumerate(POINTS))
    bits = {f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(3)}
    tank = TANK.format(vdd=vdd, vmid=V_MID * vdd, **bits)
    return BAND_DECK.format(band=band, includes=includes, options=OPTIONS, tank=tank,
                            neighbours=neighbours(vdd), points=points)


def map_deck(vdd, name, includes):
    # step the four code pins through 0 to 15 with 50 ps edges
    pins = []
    for bit in range(4):
        points = ["0 0"]
        level = 0.0
        for code in range(1, 16):
            new = vdd * ((code >> bit) & 1)
            if new != level:
                edge = code * MAP_SEGMENT
                points += [f"{edge:g} {level:.4f}", f"{edge + 50e-12:g} {new:.4f}"]
                level = new
        pins.append(f"vilfd{bit} ilfd{bit} 0 pwl({' '.join(points)})")
    return MAP_DECK.format(includes=includes, options=OPTIONS, step=STEP,
                           stop=16 * MAP_SEGMENT, name=name,
                           neighbours=neighbours(vdd, inj="inj", ilfd_codes="\n".join(pins)))


def chirp_deck(title, circuit, node, output, amplitude, start, rate, hold, stop, step, name,
               includes):
    return CHIRP_DECK.format(title=title, includes=includes, options=OPTIONS, circuit=circuit,
                             amplitude=amplitude, start=start, half_rate=0.5 * rate, hold=hold,
                             node=node, output=output, step=step, stop=stop, name=name)


def control_capacitance(log, name):
    for line in log.splitlines():
        if line.startswith("control_node_farad"):
            return float(line.split()[1])
    raise ngspice.SimulationError(f"{name}: no control node capacitance in the log")


def measure_point(path, vdd):
    wave = ngspice.read_table(path)
    time = wave["time"]
    positive, negative = wave["v(coil_p)"], wave["v(coil_n)"]
    hertz = measure.frequency(time, positive - negative, 0.0, start=SETTLE)
    swing = min(np.ptp(positive), np.ptp(negative)) / 2
    if swing < 0.05:
        raise ngspice.SimulationError(f"{path}: the tank swings only {swing * 1e3:.1f} mV")
    power = measure.mean_power(time, -wave["i(vvco)"], vdd)
    return hertz / 1e6, swing, power


def cover(low, high):
    # merge overlapping bands and keep the stretch that holds the centre
    merged = []
    for lo, hi in sorted(zip(low, high)):
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= CENTRE_MHZ <= hi:
            return lo, hi
    return CENTRE_MHZ, CENTRE_MHZ


def output_edges(path, node, vdd):
    wave = ngspice.read_table(path)
    return measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")


def free_running_map(folder, includes, vdd):
    ngspice.run(map_deck(vdd, "ilfd_map", includes), folder, "ilfd_map")
    wave = ngspice.read_table(folder / "ilfd_map.txt")
    free = []
    for code in range(16):
        end = (code + 1) * MAP_SEGMENT
        free.append(measure.frequency(wave["time"], wave["v(ilfd_out)"], vdd / 2,
                                      start=end - MAP_WINDOW, stop=end) / 1e6)
    return np.array(free)


def lock_edge(folder, includes, vdd, code, amplitude, start_mhz, direction, reach_mhz, name):
    """Input frequency in MHz at the first slip of a chirp outward from start_mhz.

    Returns None when the ILFD held lock to the end of the chirp.
    """
    rate = direction * CHIRP_RATE
    stop = HOLD + reach_mhz * 1e6 / CHIRP_RATE
    circuit = ILFD_CIRCUIT.format(neighbours=neighbours(vdd, inj="inj",
                                                        ilfd_codes=code_sources("ilfd", code, 4, vdd)))
    deck = chirp_deck(f"hogard_ilfd lock edge, code {code}", circuit, "inj", "ilfd_out", amplitude,
                      start_mhz * 1e6, rate, HOLD, stop, STEP, name, includes)
    ngspice.run(deck, folder, name)
    edges = output_edges(folder / f"{name}.txt", "ilfd_out", vdd)
    cycles = measure.chirp_cycles(edges, start_mhz * 1e6, rate, HOLD)

    # take the phase reference once the injection has pulled the ring in
    slip = measure.slip_time(edges, cycles, RATIO, after=0.75 * HOLD)
    if slip is None:
        return None
    return float(measure.chirp_frequency(slip, start_mhz * 1e6, rate, HOLD)) / 1e6


def ilfd_margins(folder, includes, vdd, curves, swings):
    free = free_running_map(folder, includes, vdd)
    print("ILFD free-running map: " + " ".join(f"{mhz:.1f}" for mhz in free) + " MHz", flush=True)

    # keep the bands that hold part of the output range
    chosen = {}
    for band in BANDS:
        low, high = curves[band][0], curves[band][-1]
        if high > OUTPUT_MHZ[0] and low < OUTPUT_MHZ[1]:
            chosen[band] = int(np.argmin(np.abs(RATIO * free - (low + high) / 2)))
            print(f"band {band}: ILFD code {chosen[band]}, 5 f_free {RATIO * free[chosen[band]]:.1f} MHz, "
                  f"band {low:.1f} to {high:.1f} MHz", flush=True)

    # chirp once each way for every code in use, at the weakest swing of its bands
    margins = {}
    for code in sorted(set(chosen.values())):
        bands = [band for band in chosen if chosen[band] == code]
        amplitude = min(swings[band] for band in bands)
        centre = RATIO * free[code]
        edges = {}
        for direction, label, start in ((-1, "low", min(curves[band][0] for band in bands)),
                                        (1, "high", max(curves[band][-1] for band in bands))):
            reach = max(abs(centre * (1 + direction * LOCK_REACH) - start), 4 * MARGIN_TARGET_MHZ)
            name = f"ilfd_code{code}_{label}"
            edge = lock_edge(folder, includes, vdd, code, amplitude, start, direction, reach, name)
            if edge is None:
                # lock held to the end, so chirp again twice as far
                edge = lock_edge(folder, includes, vdd, code, amplitude, start, direction, 2 * reach,
                                 name + "_far")
            if edge is None:
                raise ngspice.SimulationError(f"code {code}: no {label} lock edge within "
                                              f"{2 * reach:.0f} MHz of {start:.1f} MHz")
            edges[label] = edge
        print(f"ILFD code {code} at {amplitude * 1e3:.0f} mV: lock {edges['low']:.1f} to "
              f"{edges['high']:.1f} MHz", flush=True)
        for band in bands:
            margins[band] = (curves[band][0] - edges["low"], edges["high"] - curves[band][-1])
    return margins


def div32_margin(folder, includes, vdd, top):
    start = DIV32_BELOW * top * 1e6
    stop = DIV32_HOLD + (DIV32_REACH - DIV32_BELOW) * top * 1e6 / DIV32_RATE
    step = min(STEP, 1 / (50 * DIV32_REACH * top * 1e6))
    deck = chirp_deck("hogard_div32 top frequency", DIV32_CIRCUIT.format(vdd=vdd), "tank", "clk_mon",
                      DIV32_AMPLITUDE, start, DIV32_RATE, DIV32_HOLD, stop, step, "div32", includes)
    ngspice.run(deck, folder, "div32")
    edges = output_edges(folder / "div32.txt", "clk_mon", vdd)

    # skip the first output edges, which follow the divider's random start state
    edges = edges[edges > DIV32_HOLD]
    cycles = measure.chirp_cycles(edges, start, DIV32_RATE, DIV32_HOLD)
    last = measure.divided_until(edges, cycles, DIV32_RATIO)

    # a divider that stops leaves no wrong period, so the edges must also run to the sweep's end
    final = float(measure.chirp_frequency(stop, start, DIV32_RATE, DIV32_HOLD))
    period = DIV32_RATIO / final
    if last == edges[-1] and last > stop - 2 * period:
        print(f"divide-by-32: divides to the end of the sweep at {final / 1e6:.0f} MHz", flush=True)
        return None
    highest = float(measure.chirp_frequency(last, start, DIV32_RATE, DIV32_HOLD)) / 1e6
    print(f"divide-by-32: divides up to {highest:.1f} MHz", flush=True)
    return highest


def main():
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    window = (WINDOW[1] - WINDOW[0]) * vdd
    volts = POINTS * vdd
    began = clock.time()

    # tune every band
    curves, swings, powers, control = {}, {}, [], {}
    for band in BANDS:
        name = f"band{band}"
        log = ngspice.run(band_deck(band, vdd, name, includes), folder, name)
        control[band] = control_capacitance(log, name)
        found = [measure_point(folder / f"{name}_{index}.txt", vdd) for index in range(len(POINTS))]
        curves[band] = np.array([point[0] for point in found])
        swings[band] = min(point[1] for point in found)
        powers += [point[2] for point in found]
        print(f"band {band}: {curves[band][0]:.1f} to {curves[band][-1]:.1f} MHz, "
              f"swing {swings[band] * 1e3:.0f} mV, {clock.time() - began:.0f} s", flush=True)

    # write the curves for the plot
    with open(folder / "tuning.csv", "w") as table:
        table.write("band,vctrl_v,frequency_mhz\n")
        for band in BANDS:
            for vctrl, mhz in zip(volts, curves[band]):
                table.write(f"{band},{vctrl:.4f},{mhz:.2f}\n")

    margins = ilfd_margins(folder, includes, vdd, curves, swings)
    print(f"ILFD margins done, {clock.time() - began:.0f} s", flush=True)
    top = div32_margin(folder, includes, vdd, curves[7][-1])
    print(f"divide-by-32 done, {clock.time() - began:.0f} s", flush=True)

    # report per band
    spans = [curves[band][-1] - curves[band][0] for band in BANDS]
    for band in BANDS:
        slopes = np.diff(curves[band]) / np.diff(volts)
        print(f"band_span_mhz = {spans[band]:.2f}")
        print(f"kvco_mhz_v = {spans[band] / window:.1f}")
        print(f"slope_dev_pct = {100 * np.max(np.abs(slopes / (spans[band] / window) - 1)):.1f}")
        print(f"vctrl_cap_ff = {control[band] * 1e15:.0f}")
    for band in list(BANDS)[:-1]:
        shared = curves[band][-1] - curves[band + 1][0]
        print(f"band_overlap = {shared / max(spans[band], spans[band + 1]):.4f}")
    for band in sorted(margins):
        print(f"ilfd_margin_low_mhz = {margins[band][0]:.1f}")
        print(f"ilfd_margin_high_mhz = {margins[band][1]:.1f}")
    if top is not None:
        print(f"div32_margin_pct = {100 * (top / curves[7][-1] - 1):.1f}")

    low, high = cover([curves[band][0] for band in BANDS], [curves[band][-1] for band in BANDS])
    print(f"cover_low_mhz = {low:.1f}")
    print(f"cover_high_mhz = {high:.1f}")
    print(f"swing_mv = {1e3 * min(swings.values()):.0f}")
    print(f"power_mw = {1e3 * max(powers):.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
