#!/usr/bin/env python3
"""VCO bands with their real loads, ILFD margins and divide-by-32 margin"""

import os
import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from hogard import chirp, corners, duty, measure, ngspice, oscillator
from model import calibration

BANDS = range(8)
WINDOW = (0.25, 0.69)
V_MID = 0.47
POINTS = np.linspace(WINDOW[0], WINDOW[1], 6)
STEP = 6.25e-12
CENTRE_MHZ = 3200.0
OUTPUT_MHZ = (3120.0, 3280.0)

# Each tuning point starts from its own operating point, and a 20 mA kick of 100 ps puts the tank
# near its full swing at once. Two late windows must then agree within 1 MHz.
RUN = 4.6e-9
READ = 1.0e-9
SETTLED_HZ = 1e6
KICK = 20e-3

# A point whose windows disagree is run again for longer, then longer still, and fails after the last.
# With a low ib_vco the kick leaves the tank above its own swing for several nanoseconds, and the
# frequency follows the swing down.
LONGER_RUNS = (10.6e-9, 20.6e-9)

# ILFD calibration and lock edges
RATIO = 5
TUNING_CODE = 8
MAP_CODES = (0, 7, 15)
MAP_RUN = 50e-9
MAP_READ = 5e-9
HOLD = 14e-9
SLOW_RATE = 2e15
FAST_RATE = 20e15
SCOUT_RATE = 10e15
FAR = 0.11
SCOUT_LEAD_MHZ = 110.0
SCOUT_SLACK_MHZ = 10.0
LEAD_MHZ = 25.0
SLACK_MHZ = 12.0

# ILFD's own bench (argument ilfd): band ends alone, the lock edges of every calibrated code, then the
# ILFD driven by the tank across the band that comes nearest a lock edge. The neighbours that the
# configuration does not list are included as schematics.
ENDS = (0, len(POINTS) - 1)
TANK_HOLD = 8e-9
TANK_RAMP = 12e-9
TANK_TAIL = 2e-9

# A locked ILFD's phase against the tank moves with its detuning, by up to a quarter of its own cycle
# over the whole lock range, so a slip is counted once the phase has moved 1.5 tank cycles.
TANK_SLIP = 0.3
NEIGHBOUR_CELLS = ("hogard_vco", "hogard_coil", "hogard_bias", "hogard_buffer", "hogard_div32", "hogard_div4",
                   "hogard_tspc_div2")
ROOT = Path(__file__).resolve().parents[1]

# divide-by-32 chirp
DIV32_RATIO = 32
DIV32_AMPLITUDE = 0.35
DIV32_HOLD = 5e-9
DIV32_BELOW = 0.99
DIV32_REACH = 2.4
DIV32_FAR = 3.2
DIV32_RATE = 45e15

# Device bypass stays off. With bypass on, the varactors' charge leaked onto their AC-coupled gates
# and band 3 drifted 20 MHz over 150 ns, and an ILFD lock edge moved by 19 MHz. A relative tolerance
# of 3e-3 gave the same frequencies and lock edge as 1e-3 within 0.05 MHz and saves a quarter of the
# time. The divide-by-32's dynamic nodes keep the default.
OPTIONS = ".options method=trap reltol=3e-3"
DIV32_OPTIONS = ".options method=trap"

# settling runs (argument settling): long runs of three bands at V_lo, a control step through a
# resistor of the loop filter's R3 (2 kOhm), and a start from the operating point at V_mid
SETTLING_BANDS = (0, 3, 7)
SETTLING_RUN = 300e-9
SETTLING_READ = 2e-9
STEP_BAND = 3
STEP_LEVELS = (WINDOW[0], V_MID)
STEP_AT = 40e-9
STEP_RUN = 200e-9
R3 = "sky130_fd_pr__res_high_po w=1 l=4.98"

# Clock duty from the tank (argument duty): the buffer runs from the tank at the lock point of a
# 156 MHz reference, on the band that the calibration keeps, with the idle duty monitor on its pin.
# The lock point is searched on each run, so that every mismatch sample locks where its own loop would.
# The tank swings least at the bottom of the output range, which is why the row runs there. The long
# run settles a few MHz from the search's 10.6 ns reading as the swing settles.
DUTY_TARGET_MHZ = 3120.0
DUTY_LOCK_MHZ = 2.0
DUTY_HOLD_MHZ = 10.0
DUTY_STEP = 0.05
DUTY_SEARCH_POINTS = 6
DUTY_RUN = 40e-9
DUTY_READ = (24e-9, 40e-9)
DUTY_TOLERANCE = 0.002
CLAMP = (0.13, 0.81)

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
xcoil coil_p coil_n 0 0 hogard_coil q={q:g}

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
ikick 0 coil_p pulse(0 {kick:g} 50p 20p 20p 100p 1)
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
{control_node}
{points}
.endc
.end
"""

CONTROL_NODE = """\
op
ac lin 1 1meg 1meg
let cctl = -imag(i(vctl))/(2*pi*1e6)
echo control_node_farad $&cctl"""

# Reset before every point, because a second tran in one control block starts from a corrupt state.
BAND_POINT = """\
reset
alter vctl dc = {vctrl:.4f}
tran {step:g} {stop:g} {start:g} {step:g}
wrdata {name}_{index}.txt v(coil_p) v(coil_n) i(vvco)
destroy all
"""

# The ring's frequency is close to linear in the code, so three codes from their own operating
# points give the map. Its bias settles over some 40 ns after the ring starts.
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
{points}
.endc
.end
"""

MAP_POINT = """\
reset
{alters}
tran {step:g} {stop:g} {start:g} {step:g}
wrdata {name}_{code}.txt v(ilfd_out)
destroy all
"""

# The drive holds its start frequency, ramps at a fast rate until the switch, then at a slow rate,
# and its phase is exactly hogard.chirp.ramp_cycles.
CHIRP_DECK = """\
* {title}
{includes}
{options}

{circuit}
bdrive drive 0 v = {amplitude:.4f}*sin(2*pi*({start:.6e}*time + {half_fast:.6e}*pow(min(max(time - {hold:g}, 0), {fast_time:g}), 2) + {turn:.6e}*max(time - {switch:g}, 0) + {half_slow:.6e}*pow(max(time - {switch:g}, 0), 2)))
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


SETTLING_DECK = """\
* hogard_vco {title}
{includes}
{options}

{tank}
{neighbours}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(coil_p) v(coil_n) {probe}
.endc
.end
"""


# The idle duty monitor in place of its measured pin load
IDLE_MONITOR = """\
xdcm vdd 0 0 clk_out 0 0 0 0 0 0 0 0 dcm_out hogard_dcm
cdcm_out dcm_out 0 10f $ logic input, estimated"""


def code_levels(code, count, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(count)]


def code_sources(prefix, code, count, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {level:.4f}"
                     for bit, level in enumerate(code_levels(code, count, vdd)))


def neighbours(vdd, inj="coil_p", ilfd_codes=None):
    if ilfd_codes is None:
        ilfd_codes = code_sources("ilfd", TUNING_CODE, 4, vdd)
    return NEIGHBOURS.format(vdd=vdd, inj=inj, ilfd_codes=ilfd_codes)


def tank(band, vdd, q, vctrl):
    bits = {f"band{bit}": level for bit, level in enumerate(code_levels(band, 3, vdd))}
    return TANK.format(vdd=vdd, vmid=vctrl, q=q, kick=KICK, **bits)


def settling_deck(title, band, vdd, q, name, includes, stop, levels=None):
    """A long run at one control level, or a step between two levels through R3 at STEP_AT."""
    if levels is None:
        circuit = tank(band, vdd, q, WINDOW[0] * vdd)
    else:
        before, after, at = levels
        source = (f"vctl control 0 pwl(0 {before:.4f} {at:g} {before:.4f} {at + 100e-12:g} {after:.4f})\n"
                  f"xr3 control vctrl 0 {R3}")
        circuit = tank(band, vdd, q, before).replace(f"vctl vctrl 0 dc {before:.4f} ac 1", source)
    return SETTLING_DECK.format(title=title, includes=includes, options=OPTIONS, tank=circuit,
                                neighbours=neighbours(vdd), step=STEP, stop=whole_steps(stop, STEP),
                                name=name, probe="v(vctrl)")


def band_deck(band, vdd, q, name, includes, indices=None, run=RUN):
    """Tuning points of one band, all of them with the control node's capacitance, or the listed
    points alone over a longer run."""
    if indices is None:
        indices, control_node = range(len(POINTS)), CONTROL_NODE
    else:
        control_node = ""
    points = "".join(BAND_POINT.format(vctrl=POINTS[index] * vdd, step=STEP, stop=run, start=run - 2 * READ,
                                       name=name, index=index)
                     for index in indices)
    return BAND_DECK.format(band=band, includes=includes, options=OPTIONS, tank=tank(band, vdd, q, V_MID * vdd),
                            neighbours=neighbours(vdd), control_node=control_node, points=points)


def map_deck(vdd, name, includes):
    points = []
    for code in MAP_CODES:
        alters = "\n".join(f"alter vilfd{bit} dc = {level:.4f}"
                           for bit, level in enumerate(code_levels(code, 4, vdd)))
        points.append(MAP_POINT.format(alters=alters, step=STEP, stop=MAP_RUN, start=MAP_RUN - 2 * MAP_READ,
                                       name=name, code=code))
    return MAP_DECK.format(includes=includes, options=OPTIONS, points="".join(points),
                           neighbours=neighbours(vdd, inj="inj"))


def chirp_deck(title, circuit, node, output, amplitude, drive, stop, step, name, includes, options=OPTIONS):
    start, hold, switch, fast_rate, slow_rate = drive
    return CHIRP_DECK.format(title=title, includes=includes, options=options, circuit=circuit,
                             amplitude=amplitude, start=start, hold=hold, switch=switch,
                             fast_time=switch - hold, half_fast=0.5 * fast_rate,
                             turn=fast_rate * (switch - hold), half_slow=0.5 * slow_rate,
                             node=node, output=output, step=step, stop=whole_steps(stop, step), name=name)


def whole_steps(stop, step):
    # end on a whole number of steps, since a last step of a few yoctoseconds aborts the run
    return step * np.ceil(stop / step - 1e-6)


def control_capacitance(log, name):
    """Control node capacitance in farads, from the one echo line of ngspice's standard output."""
    found = [line.split() for line in log.splitlines() if line.startswith("control_node_farad")]
    if not found:
        raise ngspice.SimulationError(f"{name}: no control node capacitance in the log")
    if len(found) > 1 or len(found[0]) != 2:
        raise ngspice.SimulationError(f"{name}: the control node capacitance line is garbled: {found}")
    try:
        farad = float(found[0][1])
    except ValueError:
        raise ngspice.SimulationError(f"{name}: the control node capacitance is no number: {found[0][1]}") from None

    # A value outside 1 fF to 1 nF is a line cut short, such as a mantissa without its exponent.
    if not 1e-15 < farad < 1e-9:
        raise ngspice.SimulationError(f"{name}: a control node capacitance of {farad:g} F is a garbled line")
    return farad


def measure_point(path, vdd, run=RUN):
    wave = ngspice.read_table(path)
    time = wave["time"]
    positive, negative = wave["v(coil_p)"], wave["v(coil_n)"]
    early, late = oscillator.late_windows(run, READ)
    try:
        hertz = oscillator.settled_frequency(time, positive - negative, 0.0, early, late, SETTLED_HZ)
    except oscillator.NotSettled as error:
        raise oscillator.NotSettled(f"{path.name}: the tank has not settled, {error}") from None
    inside = time >= late[0]
    swing = min(np.ptp(positive[inside]), np.ptp(negative[inside])) / 2
    if swing < 0.05:
        raise ngspice.SimulationError(f"{path}: the tank swings only {swing * 1e3:.1f} mV")
    power = measure.mean_power(time, -wave["i(vvco)"], vdd, start=early[0])
    return hertz / 1e6, swing, power


def settled_points(folder, includes, vdd, q, band, indices=None):
    """Frequency, swing and power of the tuning points of a band, all of them or the listed ones,
    running unsettled points longer."""
    indices = list(range(len(POINTS))) if indices is None else list(indices)
    name = f"band{band}"
    found, waiting, last = {}, list(indices), None
    for run, path_name in [(RUN, name)] + [(run, f"{name}_longer{count}") for count, run in enumerate(LONGER_RUNS, 1)]:
        if run != RUN:
            print(f"band {band}: point{'s' if len(waiting) > 1 else ''} {', '.join(map(str, waiting))} "
                  f"not settled ({last}), run again for {run * 1e9:.1f} ns", flush=True)
            ngspice.run(band_deck(band, vdd, q, path_name, includes, waiting, run), folder, path_name)
        unsettled = []
        for index in waiting:
            try:
                found[index] = measure_point(folder / f"{path_name}_{index}.txt", vdd, run)
            except oscillator.NotSettled as error:
                unsettled.append(index)
                last = error
        waiting = unsettled
        if not waiting:
            return [found[index] for index in indices]
    raise last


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
    """Free-running frequency of the ring at every code in MHz, fitted through the mapped codes.

    The map only chooses codes a step of some 19 MHz apart, so the two windows of a code need agree
    within 1 MHz at the ring itself.
    """
    ngspice.run(map_deck(vdd, "ilfd_map", includes), folder, "ilfd_map")
    early, late = oscillator.late_windows(MAP_RUN, MAP_READ)
    found = []
    for code in MAP_CODES:
        wave = ngspice.read_table(folder / f"ilfd_map_{code}.txt")
        try:
            hertz = oscillator.settled_frequency(wave["time"], wave["v(ilfd_out)"], vdd / 2, early, late,
                                                 SETTLED_HZ)
        except oscillator.NotSettled as error:
            raise oscillator.NotSettled(f"ILFD code {code}: the ring has not settled, {error}") from None
        except ValueError as error:
            edges = measure.crossings(wave["time"], wave["v(ilfd_out)"], vdd / 2, "rise")
            raise ngspice.SimulationError(f"ILFD code {code}: {len(edges)} rising edges in the last "
                                          f"{2 * MAP_READ * 1e9:.0f} ns, too slow to read ({error})") from None
        found.append(hertz / 1e6)
    print("ILFD free-running at codes " + ", ".join(f"{code}: {mhz:.1f}" for code, mhz in zip(MAP_CODES, found))
          + " MHz", flush=True)
    fit = np.polyfit(MAP_CODES, found, len(MAP_CODES) - 1)
    return np.polyval(fit, np.arange(16))


def lock_edge(folder, includes, vdd, code, amplitude, start_mhz, switch_mhz, stop_mhz, rates, name):
    """Drive frequency in MHz at the first slip of a chirp from start_mhz, fast until switch_mhz and
    slow on to stop_mhz, and whether the slip came on the slow ramp; None while lock holds."""
    direction = np.sign(stop_mhz - start_mhz)
    fast_rate, slow_rate = rates
    switch = HOLD + abs(switch_mhz - start_mhz) * 1e6 / fast_rate
    stop = switch + abs(stop_mhz - switch_mhz) * 1e6 / slow_rate
    drive = (start_mhz * 1e6, HOLD, switch, direction * fast_rate, direction * slow_rate)
    circuit = ILFD_CIRCUIT.format(neighbours=neighbours(vdd, inj="inj",
                                                        ilfd_codes=code_sources("ilfd", code, 4, vdd)))
    deck = chirp_deck(f"hogard_ilfd lock edge, code {code}", circuit, "inj", "ilfd_out", amplitude, drive,
                      stop, STEP, name, includes)
    ngspice.run(deck, folder, name)
    edges = output_edges(folder / f"{name}.txt", "ilfd_out", vdd)
    cycles = chirp.ramp_cycles(edges, *drive)

    # take the phase reference once the injection has pulled the ring in
    slip = measure.slip_time(edges, cycles, RATIO, after=0.75 * HOLD)
    if slip is None:
        return None
    return float(chirp.ramp_frequency(slip, *drive)) / 1e6, slip >= switch


def lock_limit(folder, includes, vdd, code, amplitude, band_end, centre, direction, guess):
    """Lock edge in MHz beyond band_end, on a slow ramp that starts near a guess of the edge.

    Every chirp holds at 5 f_free, where the ring locks at once, then ramps fast past the band's end.
    Without a guess, one fast chirp finds the edge first. A chirp that slips before its slow ramp,
    or never, is run again slowly from the band's end.
    """
    label = "low" if direction < 0 else "high"
    name = f"ilfd_code{code}_{label}"
    far = centre * (1 + direction * FAR)
    lead, slack = LEAD_MHZ, SLACK_MHZ
    if guess is None:
        scout = lock_edge(folder, includes, vdd, code, amplitude, centre, centre, far,
                          (SCOUT_RATE, SCOUT_RATE), name + "_scout")
        if scout is None:
            raise ngspice.SimulationError(f"ILFD code {code}: no {label} lock edge up to {far:.0f} MHz")
        guess, lead, slack = scout[0], SCOUT_LEAD_MHZ, SCOUT_SLACK_MHZ

    # ramp fast to the lead, but never short of the band's end, then slowly through the edge
    switch = guess - direction * lead
    if (switch - band_end) * direction < 0:
        switch = band_end
    found = lock_edge(folder, includes, vdd, code, amplitude, centre, switch, guess + direction * slack,
                      (FAST_RATE, SLOW_RATE), name)
    if found is None or not found[1]:
        found = lock_edge(folder, includes, vdd, code, amplitude, centre, band_end, far,
                          (FAST_RATE, SLOW_RATE), name + "_slow")
    if found is None or not found[1]:
        raise ngspice.SimulationError(f"ILFD code {code}: no {label} lock edge on the slow ramp from "
                                      f"{band_end:.1f} to {far:.0f} MHz")
    return found[0]


def ilfd_margins(folder, includes, vdd, curves, swings, began):
    free = free_running_map(folder, includes, vdd)
    print("ILFD free-running map, fitted: " + " ".join(f"{mhz:.1f}" for mhz in free) + " MHz, "
          f"{clock.time() - began:.0f} s", flush=True)

    # keep the bands that hold part of the output range
    chosen = {}
    for band in BANDS:
        low, high = curves[band][0], curves[band][-1]
        if high > OUTPUT_MHZ[0] and low < OUTPUT_MHZ[1]:
            chosen[band] = int(np.argmin(np.abs(RATIO * free - (low + high) / 2)))
            print(f"band {band}: ILFD code {chosen[band]}, 5 f_free {RATIO * free[chosen[band]]:.1f} MHz, "
                  f"band {low:.1f} to {high:.1f} MHz", flush=True)

    # Find each edge of every code in use at the weakest swing of its bands. The first code's edges,
    # as offsets from 5 f_free, place the slow ramps of the next.
    margins, offsets = {}, {-1: [], 1: []}
    for code in sorted(set(chosen.values())):
        bands = [band for band in chosen if chosen[band] == code]
        amplitude = min(swings[band] for band in bands)
        centre = RATIO * free[code]
        edges = {}
        for direction, band_end in ((-1, min(curves[band][0] for band in bands)),
                                    (1, max(curves[band][-1] for band in bands))):
            guess = centre * (1 + np.mean(offsets[direction])) if offsets[direction] else None
            edges[direction] = lock_limit(folder, includes, vdd, code, amplitude, band_end, centre,
                                          direction, guess)
            offsets[direction].append(edges[direction] / centre - 1)
        print(f"ILFD code {code} at {amplitude * 1e3:.0f} mV: lock {edges[-1]:.1f} to "
              f"{edges[1]:.1f} MHz, {clock.time() - began:.0f} s", flush=True)
        for band in bands:
            margins[band] = (curves[band][0] - edges[-1], edges[1] - curves[band][-1])
    return margins, chosen


def neighbour_includes(includes):
    """The bench's includes, with the schematic of every neighbour cell that the netlist lacks."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
    if "hogard_ilfd" not in defined:
        raise ngspice.SimulationError("the netlist does not define hogard_ilfd")
    extra = [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in NEIGHBOUR_CELLS if cell not in defined]
    return "\n".join([includes] + extra)


def tank_lock(folder, includes, vdd, q, band, code):
    """Time of the ILFD's first slip against the tank while the control sweeps the band, or None."""
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    ramp_end = TANK_HOLD + TANK_RAMP
    held = f"vctl vctrl 0 dc {low:.4f} ac 1"
    circuit = tank(band, vdd, q, low)
    if held not in circuit:
        raise ngspice.SimulationError("the tank deck has no control source to sweep")
    circuit = circuit.replace(held, f"vctl vctrl 0 pwl(0 {low:.4f} {TANK_HOLD:g} {low:.4f} {ramp_end:g} {high:.4f})")
    name = f"tank_band{band}"
    deck = SETTLING_DECK.format(title=f"injecting hogard_ilfd at code {code}, band {band}", includes=includes,
                                options=OPTIONS, tank=circuit,
                                neighbours=neighbours(vdd, ilfd_codes=code_sources("ilfd", code, 4, vdd)),
                                step=STEP, stop=whole_steps(ramp_end + TANK_TAIL, STEP), name=name,
                                probe="v(ilfd_out)")
    ngspice.run(deck, folder, name)
    wave = ngspice.read_table(folder / f"{name}.txt")
    tank_edges = measure.crossings(wave["time"], wave["v(coil_p)"] - wave["v(coil_n)"], 0.0, "rise")
    edges = measure.crossings(wave["time"], wave["v(ilfd_out)"], vdd / 2, "rise")
    inside = (edges > tank_edges[0]) & (edges < tank_edges[-1])
    cycles = np.interp(edges[inside], tank_edges, np.arange(tank_edges.size))
    return measure.slip_time(edges[inside], cycles, RATIO, after=TANK_HOLD, threshold=TANK_SLIP)


def ilfd_rows(folder, includes, vdd, q):
    includes = neighbour_includes(includes)
    began = clock.time()

    # tune every band at the ends of the control window
    curves, swings, _, _ = tune_bands(folder, includes, vdd, q, began, ENDS)
    margins, chosen = ilfd_margins(folder, includes, vdd, curves, swings, began)

    # sweep the band that comes nearest a lock edge, with the tank itself driving the ILFD
    band = min(margins, key=lambda item: min(margins[item]))
    slip = tank_lock(folder, includes, vdd, q, band, chosen[band])
    if slip is not None:
        raise ngspice.SimulationError(f"band {band}: the ILFD at code {chosen[band]} slipped against the "
                                      f"tank at {slip * 1e9:.2f} ns of the sweep from V_lo to V_hi")
    print(f"band {band}: the tank holds the ILFD at code {chosen[band]} from V_lo to V_hi, "
          f"{clock.time() - began:.0f} s", flush=True)

    for band in sorted(margins):
        print(f"band {band}: margins {margins[band][0]:.1f} MHz below and {margins[band][1]:.1f} MHz above")
    print(f"margin_mhz = {min(min(pair) for pair in margins.values()):.1f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


def div32_top(folder, includes, vdd, below, reach, name):
    """Highest input in Hz that the divide-by-32 still divides on a chirp from below to reach times
    the top of band 7, or None when it divides to the end."""
    start = below * 1e6
    stop = DIV32_HOLD + (reach - below) * 1e6 / DIV32_RATE
    step = min(STEP, 1 / (50 * reach * 1e6))
    drive = (start, DIV32_HOLD, DIV32_HOLD, DIV32_RATE, DIV32_RATE)
    deck = chirp_deck("hogard_div32 top frequency", DIV32_CIRCUIT.format(vdd=vdd), "tank", "clk_mon",
                      DIV32_AMPLITUDE, drive, stop, step, name, includes, DIV32_OPTIONS)
    ngspice.run(deck, folder, name)
    edges = output_edges(folder / f"{name}.txt", "clk_mon", vdd)

    # skip the first output edges, which follow the divider's random start state
    edges = edges[edges > DIV32_HOLD]
    cycles = chirp.ramp_cycles(edges, *drive)
    last = measure.divided_until(edges, cycles, DIV32_RATIO)

    # a divider that stops leaves no wrong period, so the edges must also run to the sweep's end
    period = DIV32_RATIO / float(chirp.ramp_frequency(stop, *drive))
    if last == edges[-1] and last > stop - 2 * period:
        return None
    return float(chirp.ramp_frequency(last, *drive))


def div32_margin(folder, includes, vdd, top):
    highest = div32_top(folder, includes, vdd, DIV32_BELOW * top, DIV32_REACH * top, "div32")
    if highest is None:
        # still dividing at the end, so sweep on from just below it
        highest = div32_top(folder, includes, vdd, (DIV32_REACH - 0.05) * top, DIV32_FAR * top, "div32_far")
    if highest is None:
        raise ngspice.SimulationError(f"divide-by-32: still divides at {DIV32_FAR * top:.0f} MHz, the end "
                                      "of the sweep, so its top frequency is not found")
    print(f"divide-by-32: divides up to {highest / 1e6:.1f} MHz", flush=True)
    return highest / 1e6


def frequency_trace(path):
    """Window starts and the tank frequency in MHz over consecutive windows."""
    starts, hertz = oscillator.frequency_trace(*tank_wave(path), 0.0, SETTLING_READ)
    return starts, hertz / 1e6


def settling(folder, includes, vdd, q):
    # long runs: how far the frequency moves after the start-up window of the tuning points
    for band in SETTLING_BANDS:
        name = f"settle_band{band}"
        ngspice.run(settling_deck(f"long run, band {band}", band, vdd, q, name, includes, SETTLING_RUN),
                    folder, name)
        starts, mhz = frequency_trace(folder / f"{name}.txt")
        final = mhz[-1]
        late = starts >= RUN - 2 * READ
        marks = " ".join(f"{mhz[np.searchsorted(starts, mark)]:.2f}" for mark in (4e-9, 10e-9, 50e-9, 100e-9, 200e-9))
        print(f"band {band} at {WINDOW[0] * vdd:.3f} V: {marks} and {final:.2f} MHz at 4, 10, 50, 100, 200 "
              "and 300 ns", flush=True)
        print(f"settle_drift_mhz = {np.max(np.abs(mhz[late] - final)):.2f}")

    # control step through R3 while the tank runs
    before, after = (level * vdd for level in STEP_LEVELS)
    name = "settle_step"
    ngspice.run(settling_deck(f"control step, band {STEP_BAND}", STEP_BAND, vdd, q, name, includes, STEP_RUN,
                              (before, after, STEP_AT)), folder, name)
    starts, mhz = frequency_trace(folder / f"{name}.txt")
    initial = mhz[np.searchsorted(starts, STEP_AT - 4 * SETTLING_READ)]
    final = mhz[-1]
    within = oscillator.settling_time(starts, mhz, STEP_AT, SETTLED_HZ / 1e6)
    tail = mhz[np.searchsorted(starts, STEP_AT + 10e-9)] - final
    print(f"step {before:.3f} to {after:.3f} V: {initial:.2f} to {final:.2f} MHz, {tail:+.2f} MHz from the "
          f"end 10 ns after the step", flush=True)
    print(f"step_within_1mhz_ns = {within * 1e9:.1f}")
    print(f"step_tail_10ns_mhz = {tail:.2f}")

    # a start from the operating point at V_mid, stepped to V_lo at once, against the long run's own start
    name = "settle_from_mid"
    ngspice.run(settling_deck(f"start from V_mid, band {STEP_BAND}", STEP_BAND, vdd, q, name, includes, 20e-9,
                              (after, before, 0.1e-9)), folder, name)
    other = measure.frequency(*tank_wave(folder / f"{name}.txt"), 0.0, start=7e-9, stop=14e-9) / 1e6
    own = measure.frequency(*tank_wave(folder / f"settle_band{STEP_BAND}.txt"), 0.0, start=7e-9, stop=14e-9) / 1e6
    print(f"band {STEP_BAND} at {before:.3f} V read at 7 to 14 ns: {own:.2f} MHz from its own operating point, "
          f"{other:.2f} MHz from the one at {after:.3f} V", flush=True)
    print(f"start_offset_mhz = {other - own:.2f}")


def tuning_point(folder, includes, vdd, q, band, vctrl, name):
    """Frequency in MHz, swing and power at one control level, run longer while unsettled.

    It starts with the first of the longer runs, because at the least bias current the short run
    has not settled."""
    last = None
    for count, run in enumerate(LONGER_RUNS):
        label = f"{name}_{count}"
        point = BAND_POINT.format(vctrl=vctrl, step=STEP, stop=run, start=run - 2 * READ, name=label, index=0)
        deck = BAND_DECK.format(band=band, includes=includes, options=OPTIONS, tank=tank(band, vdd, q, vctrl),
                                neighbours=neighbours(vdd), control_node="", points=point)
        ngspice.run(deck, folder, label)
        try:
            return measure_point(folder / f"{label}_0.txt", vdd, run)
        except oscillator.NotSettled as error:
            print(f"band {band} at {vctrl:.4f} V not settled ({error})", flush=True)
            last = error
    raise last


def lock_point(folder, includes, vdd, q, target):
    """Band that the calibration keeps for target (MHz), and the control level at which the tank runs there."""

    # search the band at V_mid as the calibration does
    middle = {}

    def at_middle(band):
        if band not in middle:
            middle[band] = tuning_point(folder, includes, vdd, q, band, V_MID * vdd, f"middle{band}")[0]
            print(f"band {band}: {middle[band]:.1f} MHz at V_mid", flush=True)
        return middle[band]

    band = calibration.kept_band(at_middle, target, BANDS)

    # step the control level by the secant of the last two points
    low, high = CLAMP[0] * vdd, CLAMP[1] * vdd
    levels, found = [V_MID * vdd], [middle[band]]
    for index in range(DUTY_SEARCH_POINTS):
        if abs(found[-1] - target) <= DUTY_LOCK_MHZ:
            return band, levels[-1], found[-1]
        if len(levels) == 1:
            level = levels[0] + np.sign(target - found[0]) * DUTY_STEP * vdd
        else:
            slope = (found[-1] - found[-2]) / (levels[-1] - levels[-2])
            if not slope > 0:
                raise ngspice.SimulationError(f"band {band}: the frequency does not rise with the control "
                                              f"between {levels[-2]:.4f} and {levels[-1]:.4f} V")
            level = levels[-1] + (target - found[-1]) / slope
        level = min(max(level, low), high)
        if level == levels[-1]:
            raise ngspice.SimulationError(f"band {band} does not reach {target:.1f} MHz within the control's "
                                          f"clamps, {found[-1]:.1f} MHz at {level:.4f} V")
        levels.append(level)
        found.append(tuning_point(folder, includes, vdd, q, band, level, f"search{index}")[0])
        print(f"band {band}: {found[-1]:.1f} MHz at {level:.4f} V", flush=True)
    if abs(found[-1] - target) <= DUTY_LOCK_MHZ:
        return band, levels[-1], found[-1]
    raise ngspice.SimulationError(f"band {band}: no control level within {DUTY_LOCK_MHZ:g} MHz of {target:.1f} MHz "
                                  f"after {DUTY_SEARCH_POINTS} points, last {found[-1]:.1f} MHz")


def duty_rows(folder, includes, vdd, q):
    band, vctrl, _ = lock_point(folder, includes, vdd, q, DUTY_TARGET_MHZ)
    print(f"lock point: band {band}, vctrl {vctrl:.4f} V", flush=True)

    # run the buffer from the tank into its pin and the idle duty monitor
    held = "cmonitor clk_out 0 1f $ idle duty monitor, measured 0.9 fF"
    circuit = tank(band, vdd, q, vctrl)
    if held not in circuit:
        raise ngspice.SimulationError("the tank deck has no duty monitor load to replace")
    circuit = circuit.replace(held, IDLE_MONITOR)
    deck = SETTLING_DECK.format(title=f"driving hogard_buffer, band {band}", includes=includes, options=OPTIONS,
                                tank=circuit, neighbours=neighbours(vdd), step=STEP, stop=whole_steps(DUTY_RUN, STEP),
                                name="duty", probe="v(clk_out)")
    ngspice.run(deck, folder, "duty")
    wave = ngspice.read_table(folder / "duty.txt")
    time, positive, negative = wave["time"], wave["v(coil_p)"], wave["v(coil_n)"]

    # read the tank and the pin over two late windows that must agree
    start, stop = DUTY_READ
    middle = (start + stop) / 2
    hertz = oscillator.settled_frequency(time, positive - negative, 0.0, (start, middle), (middle, stop), SETTLED_HZ)
    if abs(hertz / 1e6 - DUTY_TARGET_MHZ) > DUTY_HOLD_MHZ:
        raise ngspice.SimulationError(f"the tank settled at {hertz / 1e6:.1f} MHz, more than {DUTY_HOLD_MHZ:g} MHz "
                                      f"from the lock point")
    late = time >= start
    swing = min(np.ptp(positive[late]), np.ptp(negative[late])) / 2
    try:
        pin, _, windows, _ = duty.settled_pin(time, wave["v(clk_out)"], vdd / 2, start, stop, 2, DUTY_TOLERANCE,
                                              DUTY_TOLERANCE * vdd)
    except ValueError as error:
        raise ngspice.SimulationError(f"clk_out: {error}") from error
    print(f"tank {hertz / 1e6:.1f} MHz, swing {swing * 1e3:.0f} mV, pin {100 * pin:.3f} % "
          f"(windows {' and '.join(f'{100 * value:.3f}' for value in windows)})", flush=True)

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"tank_mhz = {hertz / 1e6:.1f}")
    print(f"swing_mv = {swing * 1e3:.0f}")
    print(f"duty_pct = {100 * pin:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


def tank_wave(path):
    wave = ngspice.read_table(path)
    return wave["time"], wave["v(coil_p)"] - wave["v(coil_n)"]


def run_bench(mode):
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Take the coil Q from the temperature, since the duty row runs a corner at another temperature than
    # its own; HOGARD_COIL_Q runs another Q
    temp = os.environ["SIGNOFF_TEMP"]
    q = float(os.environ.get("HOGARD_COIL_Q") or corners.coil_q_at(temp))
    print(f"corner {corner}: vdd {vdd:.3f} V, {temp} C, coil Q {q:g}", flush=True)
    if mode == "settling":
        settling(folder, includes, vdd, q)
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    elif mode == "ilfd":
        ilfd_rows(folder, includes, vdd, q)
    elif mode == "duty":
        duty_rows(folder, includes, vdd, q)
    else:
        tuning_rows(folder, includes, vdd, q)


def tune_bands(folder, includes, vdd, q, began, indices=None):
    """Frequency in MHz at the tuning points of every band, all of them with the control node's
    capacitance or the listed ones alone, and each band's weakest swing and the points' powers."""
    curves, swings, powers, control = {}, {}, [], {}
    for band in BANDS:
        name = f"band{band}"
        log = ngspice.run(band_deck(band, vdd, q, name, includes, indices), folder, name)
        if indices is None:
            control[band] = control_capacitance(log, name)
        found = settled_points(folder, includes, vdd, q, band, indices)
        curves[band] = np.array([point[0] for point in found])
        swings[band] = min(point[1] for point in found)
        powers += [point[2] for point in found]
        print(f"band {band}: {curves[band][0]:.1f} to {curves[band][-1]:.1f} MHz, "
              f"swing {swings[band] * 1e3:.0f} mV, {clock.time() - began:.0f} s", flush=True)
    return curves, swings, powers, control


def tuning_rows(folder, includes, vdd, q):
    window = (WINDOW[1] - WINDOW[0]) * vdd
    volts = POINTS * vdd
    began = clock.time()

    # tune every band
    curves, swings, powers, control = tune_bands(folder, includes, vdd, q, began)

    # write the curves for the plot
    with open(folder / "tuning.csv", "w") as table:
        table.write("band,vctrl_v,frequency_mhz\n")
        for band in BANDS:
            for vctrl, mhz in zip(volts, curves[band]):
                table.write(f"{band},{vctrl:.4f},{mhz:.2f}\n")

    margins, _ = ilfd_margins(folder, includes, vdd, curves, swings, began)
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
    print(f"div32_margin_pct = {100 * (top / curves[7][-1] - 1):.1f}")

    low, high = cover([curves[band][0] for band in BANDS], [curves[band][-1] for band in BANDS])
    print(f"cover_low_mhz = {low:.1f}")
    print(f"cover_high_mhz = {high:.1f}")
    print(f"swing_mv = {1e3 * min(swings.values()):.0f}")
    print(f"power_mw = {1e3 * max(powers):.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


def main():
    if sys.argv[1:] not in ([], ["settling"], ["ilfd"], ["duty"]):
        sys.exit("usage: vco.py [settling | ilfd | duty]")
    try:
        run_bench(sys.argv[1] if sys.argv[1:] else "rows")
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"vco bench failed: {error}")


if __name__ == "__main__":
    main()
