"""Block measurements for the loop model"""

import os
import re
from pathlib import Path

import numpy as np

from hogard import measure, ngspice, oscillator

OPTIONS = ".options method=trap"

# The pump's and the ILFD's chirp transients run on KLU like the tuning runs. The ILFD's free-running
# map stays on the default solver, because at ff its late windows lie within 0.1 MHz of their limit
# and KLU moved one across it.
FAST = ".options method=trap klu"
VCO_STEP = 6.25e-12
TAP_FRACTIONS = (0.13, 0.25, 0.47, 0.69, 0.81)
SETTLED_HZ = 1e6
WIRE_VCP = 5e-15

# ILFD code of the tuning runs unless given
TUNING_CODE = 8

# the stepped tuning run's kick, and the larger one of the runs from each level's own operating point,
# whose two late windows must agree within LEVEL_SETTLED_HZ
STEPPED_KICK = 1e-3
LEVEL_KICK = 20e-3
LEVEL_SETTLED_HZ = 0.3e6


def code_sources(prefix, code, bits, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(bits))


def subckt_line(name, netlist=None):
    """The .subckt line of a cell in the bench's netlist, following its .include lines once."""
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise ngspice.SimulationError(f"{netlist}: no netlist to read {name} from")
    texts = [netlist.read_text(errors="replace")]
    texts += [Path(path).read_text(errors="replace") for path in re.findall(r"^\.include\s+(\S+)", texts[0], re.M)
              if Path(path).is_file()]
    for text in texts:
        found = re.search(rf"^\.subckt\s+{name}\b.*$", text, re.M | re.I)
        if found:
            return found.group(0)
    raise ngspice.SimulationError(f"{netlist}: no .subckt {name}")


def coil(corner):
    """The coil instance, at its corner's Q once the coil cell takes a q parameter."""
    if "q=" not in subckt_line("hogard_coil").replace(" ", "").lower():
        return "xcoil coil_p coil_n 0 0 hogard_coil"
    from hogard import corners
    return f"xcoil coil_p coil_n 0 0 hogard_coil q={corners.coil_q(corner):g}"


# The tank's neighbours as the synthesizer wires them, with its wire estimates. The idle duty
# monitor is its measured pin load rather than the cell.
TANK = """\
* supply, bias enabled with its forcing tap at V_mid
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ pump input diode

* oscillator, band {band}
{band_sources}
xvco vdd 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
{coil}

* feedback divider, loaded by the PFD and the logic
{ilfd_sources}
xilfd vdd 0 coil_p ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cpfd clk_fb 0 20f $ PFD and logic inputs, estimated
cstate0 fb_state0 0 10f $ logic input, estimated
cstate1 fb_state1 0 10f $ logic input, estimated

* output buffer into the ADC pin and the idle duty monitor, idle divide-by-32
xbuffer vdd 0 coil_p coil_n clk_out hogard_buffer
cadc clk_out 0 30f $ ADC clock pin
cmonitor clk_out 0 1f $ idle duty monitor
xdiv32 vdd 0 0 coil_n clk_mon hogard_div32
clogic clk_mon 0 10f $ logic input, estimated

* wire
cwire_coil_p coil_p 0 10f
cwire_coil_n coil_n 0 10f
cwire_vcp vcp 0 5f
cwire_vctrl vctrl 0 5f
cwire_ilfd_out ilfd_out 0 6f
cwire_clk_fb clk_fb 0 12f
cwire_clk_out clk_out 0 8f
cwire_ib_cp ib_cp 0 4f
cwire_ib_vco ib_vco 0 4f
cwire_ib_ilfd ib_ilfd 0 4f

* start-up kick, since a noiseless symmetric tank never starts
ikick 0 coil_p pulse(0 {kick:g} 50p 20p 20p 100p 1)
.ic v(xilfd.ring1)=0 v(xilfd.ring2)={vdd:.4f} v(xilfd.ring3)=0 v(xilfd.ring4)={vdd:.4f} v(xilfd.ring5)=0
"""

# vcp steps through the levels behind the real filter, so the VCO sees R3 as in the loop.
TUNING = """\
* hogard_vco tuning law with its loads, band {band}
{includes}
{options}

{tank}
vbase vcp_base 0 dc {first:.4f}
vsteps vcp vcp_base pwl({steps})
xfilter vcp vctrl 0 hogard_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(coil_p) v(coil_n) v(vctrl) v(ilfd_out) v(clk_fb) v(fb_state0) v(fb_state1)
rusage time
.endc
.end
"""

# The oscillator with its loads and vcp held behind the real filter, from its own operating point
OWN_POINT = """\
* hogard_vco {title}, band {band}
{includes}
{options}

{tank}
vbase vcp 0 dc {level:.4f}
xfilter vcp vctrl 0 hogard_filter

.control
set num_threads=1
{analysis}
rusage time
.endc
.end
"""

# Each level runs from its own operating point. The tank rests at 0 V there, so a 20 mA kick of
# 100 ps starts it near its full swing. A reset goes before every level, because a second tran in
# one control block starts from a corrupt state, and the analysis time is printed before each
# reset, which restarts ngspice's clock.
LEVELS = "set wr_singlescale\nset wr_vecnames\n{levels}"

LEVEL = """\
rusage time
reset
alter vbase dc = {level:.4f}
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}_{index}.txt v(coil_p) v(coil_n) v(vctrl) v(ilfd_out) v(clk_fb) v(fb_state0) v(fb_state1)
destroy all
"""

# The oscillator's operating point with its loads at one control level, whose node voltages seed
# the whole synthesizer's.
VCO_NODES = "op\nwrnodev nodes.txt"

# The control node's small-signal capacitance at each level, from the oscillator's operating point
# with the tank at its 0 V DC level, where the loads across the tank play no part.
CONTROL = """\
* hogard_vco control node
{includes}
{options}

vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ pump input diode
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ILFD reference, one of 8 units
{band_sources}
xvco vdd 0 vctrl band0 band1 band2 ib_vco coil_p coil_n 0 hogard_vco
{coil}
cwire_vctrl vctrl 0 5f
vctl vctrl 0 dc 0 ac 1

.control
set num_threads=1
{points}
rusage time
.endc
.end
"""

CONTROL_POINT = """\
alter vband0 dc = {bit0:.4f}
alter vband1 dc = {bit1:.4f}
alter vband2 dc = {bit2:.4f}
alter vctl dc = {level:.4f}
ac lin 1 1meg 1meg
let farad = -imag(i(vctl))/(2*pi*1e6)
echo control_farad {index} $&farad >> figures.txt
destroy all
"""


def tuning_schedule(levels, hold, start, ramp=1e-9):
    """Times at which each level ends, and the PWL offsets that step vcp through them. The first
    level also holds for the tank's start."""
    points = [(0.0, 0.0)]
    ends = []
    time = start
    for index, level in enumerate(levels):
        if index:
            points += [(time, levels[index - 1] - levels[0]), (time + ramp, level - levels[0])]
        time += hold
        ends.append(time)
    points.append((time, levels[-1] - levels[0]))
    return ends, " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def tank_deck(vdd, corner, band, ilfd_code, kick):
    """The tank with its band and ILFD codes set and the given start-up kick."""
    return TANK.format(vdd=vdd, band=band, band_sources=code_sources("band", band, 3, vdd), coil=coil(corner),
                       ilfd_sources=code_sources("ilfd", ilfd_code, 4, vdd), kick=kick)


def tuning_deck(band, vdd, corner, includes, levels, hold, start, ilfd_code, name):
    ends, steps = tuning_schedule(levels, hold, start)
    tank = tank_deck(vdd, corner, band, ilfd_code, STEPPED_KICK)
    return TUNING.format(band=band, includes=includes, options=OPTIONS, tank=tank, first=levels[0], steps=steps,
                         step=VCO_STEP, stop=ends[-1], name=name), ends


def level_deck(band, vdd, corner, includes, levels, run, ilfd_code, name):
    steps = "".join(LEVEL.format(level=level, step=VCO_STEP, stop=run, name=name, index=index)
                    for index, level in levels.items())
    return OWN_POINT.format(title="tuning law from each level's own operating point", band=band, includes=includes,
                            options=OPTIONS, tank=tank_deck(vdd, corner, band, ilfd_code, LEVEL_KICK),
                            level=next(iter(levels.values())), analysis=LEVELS.format(levels=steps))


def control_deck(vdd, corner, includes, bands, levels):
    points = "".join(CONTROL_POINT.format(index=len(levels) * order + index, level=level,
                                          **{f"bit{bit}": vdd * ((band >> bit) & 1) for bit in range(3)})
                     for order, band in enumerate(bands) for index, level in enumerate(levels))
    return CONTROL.format(includes=includes, options=OPTIONS, vdd=vdd, band_sources=code_sources("band", 0, 3, vdd),
                          coil=coil(corner), points=points)


def control_node(folder, includes, vdd, corner, bands, fractions=TAP_FRACTIONS):
    """Control node capacitance of each band at levels that are fractions of vdd, the five taps unless
    given (F), as {band: [one value a level]}."""
    levels = [fraction * vdd for fraction in fractions]
    name = "control_node"
    figures = run_for_figures(control_deck(vdd, corner, includes, bands, levels), folder, name)
    farads = echoed(figures, "control_farad", len(bands) * len(levels))
    if not all(value > 0 for value in farads):
        raise ngspice.SimulationError("a control node capacitance is not positive")
    return {band: farads[len(levels) * order:len(levels) * (order + 1)] for order, band in enumerate(bands)}


def settled_frequency(time, differential, end, window, gap, tolerance=SETTLED_HZ):
    """Frequency from two windows before end, [end - 2 window - gap, end - window - gap] and
    [end - window, end], which must agree within tolerance, and how far it moved between them."""
    early = (end - 2 * window - gap, end - window - gap)
    late = (end - window, end)
    hertz = oscillator.settled_frequency(time, differential, 0.0, early, late, tolerance)
    return hertz, hertz - measure.frequency(time, differential, 0.0, start=early[0], stop=early[1])


def tuning_law(folder, includes, vdd, corner, band, hold, start, window, gap, ilfd_code=TUNING_CODE, options=None,
               fractions=TAP_FRACTIONS):
    """Settled frequency and swing of one band at the taps (fractions of vdd)."""
    levels = [fraction * vdd for fraction in fractions]
    name = f"tune_band{band}" if len(fractions) == len(TAP_FRACTIONS) else f"tune_band{band}_{len(fractions)}"
    deck, ends = tuning_deck(band, vdd, corner, includes, levels, hold, start, ilfd_code, name)
    if options:
        deck = deck.replace(OPTIONS, options)
    ngspice.run(deck, folder / name, name)
    wave = ngspice.read_table(folder / name / f"{name}.txt")
    time = wave["time"]
    differential = wave["v(coil_p)"] - wave["v(coil_n)"]
    hertz, drift, swing = [], [], []
    for end in ends:
        frequency, moved = settled_frequency(time, differential, end, window, gap)
        hertz.append(frequency)
        drift.append(moved)
        inside = (time >= end - window) & (time <= end)
        swing.append(min(np.ptp(wave["v(coil_p)"][inside]), np.ptp(wave["v(coil_n)"][inside])) / 2)
    return {"vctrl": levels, "hertz": hertz, "drift": drift, "swing": swing, "wave": wave}


def level_law(folder, includes, vdd, corner, band, runs, window, gap, ilfd_code=TUNING_CODE, options=None,
              fractions=TAP_FRACTIONS, tolerance=LEVEL_SETTLED_HZ):
    """Settled frequency and swing of one band at the taps (fractions of vdd), each level from its
    own operating point. A level whose two late windows disagree runs again for the next of runs,
    and fails after the last."""
    name = f"levels_band{band}" if len(fractions) > 1 else f"levels_band{band}_{round(100 * fractions[0])}"
    waiting = {index: fraction * vdd for index, fraction in enumerate(fractions)}
    found, last = {}, None
    for attempt, run in enumerate(runs):
        deck_name = name if attempt == 0 else f"{name}_longer{attempt}"
        deck = level_deck(band, vdd, corner, includes, waiting, run, ilfd_code, deck_name)
        if options:
            deck = deck.replace(OPTIONS, options)
        ngspice.run(deck, folder / deck_name, deck_name)
        unsettled = {}
        for index, level in waiting.items():
            wave = ngspice.read_table(folder / deck_name / f"{deck_name}_{index}.txt")
            time = wave["time"]
            differential = wave["v(coil_p)"] - wave["v(coil_n)"]
            try:
                hertz, moved = settled_frequency(time, differential, run, window, gap, tolerance)
            except oscillator.NotSettled as error:
                unsettled[index], last = level, error
                continue
            inside = time >= run - window
            swing = min(np.ptp(wave["v(coil_p)"][inside]), np.ptp(wave["v(coil_n)"][inside])) / 2
            found[index] = {"hertz": hertz, "drift": moved, "swing": swing, "wave": wave, "run": run}
        waiting = unsettled
        if not waiting:
            break
    if waiting:
        raise ngspice.SimulationError(f"band {band}: level{'s' if len(waiting) > 1 else ''} "
                                      f"{', '.join(f'{level:.3f} V' for level in waiting.values())} not settled "
                                      f"after {runs[-1] * 1e9:.1f} ns ({last})")
    ordered = [found[index] for index in range(len(fractions))]
    return {"vctrl": [fraction * vdd for fraction in fractions], **{key: [level[key] for level in ordered]
                                                                    for key in ("hertz", "drift", "swing", "wave", "run")}}


def vco_nodes(folder, includes, vdd, corner, band, level, ilfd_code=TUNING_CODE):
    """Node voltages inside the oscillator at its operating point with vcp at level (V), as
    {node: volts} with the instance name left off."""
    name = f"vco_nodes_band{band}"
    deck = OWN_POINT.format(title="operating point with its loads", band=band, includes=includes, options=OPTIONS,
                            tank=tank_deck(vdd, corner, band, ilfd_code, LEVEL_KICK), level=level, analysis=VCO_NODES)
    ngspice.run(deck, folder / name, name)
    path = folder / name / "nodes.txt"
    found = {}
    for line in (path.read_text() if path.is_file() else "").splitlines():
        match = re.match(r"\.ic v\(xvco\.(\S+)\) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ngspice.SimulationError(f"{path}: no node voltages of the oscillator")
    return found


# pump

# The pump runs from hogard_bias as in the synthesizer, with its output held by a source. Separate
# operating points of the pump fell back on ngspice's transient op at ff, which left some codes in
# states the circuit never settles in (code 1 read 237 uA against 281 uA at code 0), so the codes
# are stepped in one transient with up held on, each held until its current has settled. The run
# ends idle at the code of the admittance, and its last node voltages start the operating points
# of the admittance and force buffer deck.
PUMP_BIAS = """\
vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ VCO tail diode
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ILFD reference, one of 8 units
cwire_vtap vtap 0 4f
cwire_ib_cp ib_cp 0 4f
"""

PUMP_CODES = """\
* hogard_cp DC current per code
{includes}
{options}

{bias}
vup up 0 pwl({up})
vupb upb 0 pwl({upb})
vdn dn 0 0
vdnb dnb 0 {vdd:.4f}
vforce force 0 0
{codes}
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
vout vcp 0 dc {level:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt i(vout)
wrnodev {name}_nodes.txt
rusage time
.endc
.end
"""

PUMP_DC = """\
* hogard_cp output admittance and force buffer
{includes}
{options}

{bias}
vup up 0 0
vupb upb 0 {vdd:.4f}
vdn dn 0 0
vdnb dnb 0 {vdd:.4f}
vforce force 0 0
{codes}
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
vout vcp 0 dc {level:.4f} ac 1
.include {nodeset}

.control
set num_threads=1
{admittance_points}
{force_points}
rusage time
.endc
.end
"""

PUMP_ADMITTANCE = """\
ac lin 1 {hertz:g} {hertz:g}
let re = real(i(vout))
let im = imag(i(vout))
echo pump_admittance {index} $&re $&im >> figures.txt
destroy all
"""

ADMITTANCE_HZ = (0.3e6, 1e6, 3e6, 10e6, 30e6)

# the fit covers a decade either side of the crossover, and the last point is kept for the record
FIT_POINTS = 4

# the force buffer against vcp held 0.4 V either side of its tap for its current limits, and 5 mV
# below it for its conductance, since it can sink little more than its limit
FORCE_POINT = """\
alter vforce dc = {vdd:.4f}
alter vout dc = {level:.4f}
op
let current = i(vout)
echo force_current {index} $&current >> figures.txt
destroy all
"""
FORCE_OFFSETS = (-0.4, 0.4, -0.005)

# each code is held CODE_HOLD (the first FIRST_HOLD) and read over its last SETTLE_WINDOW against
# the window SETTLE_GAP before, which must agree within SETTLED_AMPERES
FIRST_HOLD = 2e-6
CODE_HOLD = 1e-6
IDLE_HOLD = 2e-6
SETTLE_WINDOW = 0.25e-6
SETTLE_GAP = 0.1e-6
SETTLED_AMPERES = 0.2e-6
CODE_RAMP = 10e-9
CODE_STEP = 20e-9


def code_ends(count=16):
    """Time at which each code's hold ends, and the end of the idle hold after them."""
    ends = [FIRST_HOLD + CODE_HOLD * code for code in range(count)]
    return ends, ends[-1] + IDLE_HOLD


def stepped(values, ends, vdd):
    """PWL text of a logic level that takes values[k] (0 or 1) after ends[k - 1]."""
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = ends[index - 1]
            points += [(time, values[index - 1] * vdd), (time + CODE_RAMP, values[index] * vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pump_codes_deck(vdd, includes, level, code, name):
    ends, stop = code_ends()
    sequence = list(range(16)) + [code]
    codes = "\n".join(f"vicp{bit} icp{bit} 0 pwl({stepped([(c >> bit) & 1 for c in sequence], ends, vdd)})"
                      for bit in range(4))
    up = [1] * 16 + [0]
    return PUMP_CODES.format(includes=includes, options=FAST, bias=PUMP_BIAS.format(vdd=vdd), vdd=vdd,
                             up=stepped(up, ends, vdd), upb=stepped([1 - u for u in up], ends, vdd), codes=codes,
                             level=level, step=CODE_STEP, stop=stop, name=name)


def window_mean(time, value, start, stop):
    """Time average of value between start and stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ngspice.SimulationError(f"the window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def code_currents(time, current, ends):
    """Settled current at the end of each code's hold, which must agree with the window before."""
    values = []
    for code, end in enumerate(ends):
        late = window_mean(time, current, end - SETTLE_WINDOW, end)
        early = window_mean(time, current, end - 2 * SETTLE_WINDOW - SETTLE_GAP, end - SETTLE_WINDOW - SETTLE_GAP)
        if abs(late - early) > SETTLED_AMPERES:
            raise ngspice.SimulationError(f"the pump's current at code {code} moved {(late - early) * 1e6:+.2f} uA "
                                          f"between two late windows")
        values.append(late)
    return values


def nodeset(path):
    """A wrnodev file's initial conditions as node sets."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in Path(path).read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise ngspice.SimulationError(f"{path} holds no node voltages")
    target = Path(path).with_suffix(".nodeset")
    target.write_text("\n".join(lines) + "\n")
    return target


def pump_dc_deck(vdd, includes, level, code, start):
    codes = code_sources("icp", code, 4, vdd)
    admittance = "".join(PUMP_ADMITTANCE.format(hertz=hertz, index=index) for index, hertz in enumerate(ADMITTANCE_HZ))
    force = "".join(FORCE_POINT.format(vdd=vdd, level=level + offset, index=index)
                    for index, offset in enumerate(FORCE_OFFSETS))
    return PUMP_DC.format(includes=includes, options=OPTIONS, bias=PUMP_BIAS.format(vdd=vdd), vdd=vdd, codes=codes,
                          level=level, nodeset=start, admittance_points=admittance, force_points=force)


def run_for_figures(deck, folder, name):
    """Run a deck whose echo lines go to figures.txt in its folder, and return that file's text.
    ngspice writes its notes to stderr unbuffered and its echo lines to stdout buffered, so in the
    log a note can split an echo line."""
    figures = Path(folder) / name / "figures.txt"
    if figures.exists():
        figures.unlink()
    ngspice.run(deck, Path(folder) / name, name)
    if not figures.is_file():
        raise ngspice.SimulationError(f"{figures}: the deck wrote no figures")
    return figures.read_text()


def echoed(text, key, count, columns=1):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 + columns and fields[0] == key:
            found[int(fields[1])] = [float(value) for value in fields[2:]]
    if sorted(found) != list(range(count)):
        raise ngspice.SimulationError(f"the figures hold {len(found)} of {count} {key} lines")
    return [found[index] if columns > 1 else found[index][0] for index in range(count)]


def pump_admittance_fit(hertz, admittance):
    """The idle pump's output admittance as s C + G s tau / (1 + s tau): a capacitance, and a
    conductance that the slow servo takes away below its corner. Returns C, (G, tau) and the
    worst relative error of the fit."""
    from scipy.optimize import least_squares

    omega = 2 * np.pi * np.asarray(hertz)
    admittance = np.asarray(admittance)

    def model(values):
        tau = 10.0 ** values[2]
        return 1j * omega * values[0] * 1e-12 + values[1] * 1e-6 * 1j * omega * tau / (1 + 1j * omega * tau)

    def error(values):
        relative = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate([relative.real, relative.imag])

    # the corner stays between 0.16 and 16 MHz and the conductance under 100 uS, so that a nearly
    # capacitive pump does not trade a large conductance against its capacitance
    found = least_squares(error, [0.5, -1.0, -7.3], bounds=([0.0, -100.0, -8.0], [100.0, 100.0, -6.0]))
    worst = float(np.max(np.abs(model(found.x) - admittance) / np.abs(admittance)))
    return found.x[0] * 1e-12, (found.x[1] * 1e-6, 10.0 ** found.x[2]), worst


def pump_dc(folder, includes, vdd, level, code):
    """DC up current of every code, the idle output admittance at one code, and the force
    buffer's current limits and conductance, all at level."""
    name = "pump_codes"
    ngspice.run(pump_codes_deck(vdd, includes, level, code, name), folder / name, name)
    wave = ngspice.read_table(folder / name / f"{name}.txt")

    # ngspice's source current flows into the source's positive node, so up reads positive
    up = code_currents(wave["time"], wave["i(vout)"], code_ends()[0])
    if not all(u > 0 for u in up) or any(b <= a for a, b in zip(up, up[1:])):
        raise ngspice.SimulationError("the pump's up current is not positive and rising with its code: "
                                      + " ".join(f"{u * 1e6:.1f}" for u in up) + " uA")
    start = nodeset(folder / name / f"{name}_nodes.txt")
    name = "pump_dc"
    figures = run_for_figures(pump_dc_deck(vdd, includes, level, code, start), folder, name)
    # current into the pump is the negative of the source's current
    admittance = [-complex(re, im) for re, im in echoed(figures, "pump_admittance", len(ADMITTANCE_HZ), 2)]
    capacitance, branch, fit_error = pump_admittance_fit(ADMITTANCE_HZ[:FIT_POINTS], admittance[:FIT_POINTS])
    force = echoed(figures, "force_current", len(FORCE_OFFSETS))
    if not force[0] > 0 > force[1]:
        raise ngspice.SimulationError("the force buffer does not pull vcp towards its tap")
    slope = force[2] / -FORCE_OFFSETS[2]
    return {"icp": up, "level": level,
            "admittance_hz": list(ADMITTANCE_HZ), "admittance": admittance, "capacitance": capacitance,
            "branch": branch, "fit_error": fit_error, "force_source": force[0], "force_sink": -force[1],
            "force_conductance": slope}


# The reference and feedback reach the PFD through kit inverter pairs from 100 ps ramps. The
# feedback's edges sit skew after the reference's, alternately +skew and -skew, so the difference
# of two periods' charge gives the charge gain and the centroid of their current difference the
# pump's delay, while the idle and reset currents cancel. A source holds vcp at the level through
# the meter. Behind a meter into the real filter, the charge that a pulse leaves on the pump's own
# output capacitance never reaches the meter, and with alternating skews that read the gain about
# a third low; the model carries that capacitance in C1 and wants the pump's whole charge.
PUMP_CHARGE = """\
* hogard_pfd and hogard_cp charge gain near lock, code {code}
{includes}
{options}
.param level=0.5

vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ VCO tail diode
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ILFD reference, one of 8 units

vref_src ref_src 0 pwl({ref_points})
xref_p1 ref_n ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n1 ref_n ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p2 ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n2 ref ref_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfb_src fb_src 0 pwl({fb_points})
xfb_p1 fb_n fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n1 fb_n fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p2 fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n2 fb fb_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cfb fb 0 10f $ logic clock input with wire

xpfd vdd 0 ref fb up upb dn dnb hold hogard_pfd
chold hold 0 5f $ logic input with wire
vforce force 0 0
{codes}
xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 icp3 force vtap vlo2 vhi2 ib_cp vcp hogard_cp
vmeter vcp vcpf 0
vlevel vcpf 0 {{level}}
cwire_vcp vcp 0 5f
cwire_up up 0 3f
cwire_upb upb 0 3f
cwire_dn dn 0 3f
cwire_dnb dnb 0 3f
cwire_vtap vtap 0 4f
cwire_ib_cp ib_cp 0 4f

* start with both flip-flops armed and the counter clear
.ic v(xpfd.xu)={vdd:.4f} v(xpfd.xd)={vdd:.4f} v(xpfd.yu)={vdd:.4f} v(xpfd.yd)={vdd:.4f}
.ic v(xpfd.k1x)=0 v(xpfd.k2x)=0 v(xpfd.k3x)=0 v(xpfd.k1y)={vdd:.4f} v(xpfd.k2y)={vdd:.4f} v(xpfd.k3y)={vdd:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{levels}
.endc
.end
"""

PUMP_LEVEL = """\
alterparam level = {level:.4f}
reset
tran 1p {stop:g} 0 {step:g}
wrdata {name}_{index}.txt v(ref) v(fb) i(vmeter) v(vcpf)
rusage time
destroy all
"""

CHARGE_PERIODS = 6
CHARGE_SKEW = 20e-12
CHARGE_STEP = 10e-12


def drive_points(edges, period, vdd, ramp=100e-12):
    """PWL text of a clock that rises at each edge and falls half a period later."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                   (edge + period / 2 - ramp / 2, vdd), (edge + period / 2 + ramp / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pump_charge_deck(vdd, includes, code, levels, f_ref, name):
    period = 1 / f_ref
    ref = 1e-9 + period * np.arange(CHARGE_PERIODS)
    skews = CHARGE_SKEW * np.where(np.arange(CHARGE_PERIODS) % 2 == 0, 1.0, -1.0)
    stop = ref[-1] + period / 2
    text = "".join(PUMP_LEVEL.format(level=level, stop=stop, step=CHARGE_STEP, name=name, index=index)
                   for index, level in enumerate(levels))
    return PUMP_CHARGE.format(code=code, includes=includes, options=FAST, vdd=vdd,
                              ref_points=drive_points(ref, period, vdd),
                              fb_points=drive_points(ref + skews, period, vdd),
                              codes=code_sources("icp", code, 4, vdd), levels=text)


def charge_run(path, vdd, f_ref):
    """Charge gain (C per s of skew) and pump delay of one level's run."""
    wave = ngspice.read_table(path)
    time, current = wave["time"], wave["i(vmeter)"]
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2)
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2)
    if ref.size != CHARGE_PERIODS or fb.size != CHARGE_PERIODS:
        raise ngspice.SimulationError(f"{path}: {ref.size} reference and {fb.size} feedback edges, "
                                      f"not {CHARGE_PERIODS}")
    period = 1 / f_ref
    grid = np.linspace(-period / 2, period / 2, 2001)
    skews, charges, shapes = fb - ref, [], []
    for edge in ref:
        shape = np.interp(edge + grid, time, current)
        shapes.append(shape)
        charges.append(np.trapezoid(shape, grid))

    # the first two periods carry the start from the initial state
    skews, charges = skews[2:], np.array(charges[2:])
    gain = np.polyfit(skews, charges, 1)[0]
    differences = [shapes[k] - shapes[k + 1] for k in range(2, CHARGE_PERIODS - 1)]
    signs = np.sign(skews[:-1])
    difference = np.mean([sign * shape for sign, shape in zip(signs, differences)], axis=0)
    delay = np.trapezoid(grid * difference, grid) / np.trapezoid(difference, grid)
    level = float(np.mean(wave["v(vcpf)"]))
    return gain, delay, level


def pump_charge(folder, includes, vdd, code, levels, f_ref=160e6):
    """Charge gain near lock (A) and pump delay (s) of one code at each vcp level."""
    name = f"pump_charge{code}"
    ngspice.run(pump_charge_deck(vdd, includes, code, levels, f_ref, name), folder / name, name)
    results = [charge_run(folder / name / f"{name}_{index}.txt", vdd, f_ref) for index in range(len(levels))]

    # ngspice's meter current flows from vcp into the holding source, so up charge reads positive
    gains = [result[0] for result in results]
    if not all(gain > 0 for gain in gains):
        raise ngspice.SimulationError("a later feedback edge did not put more charge into the filter")
    return {"levels": [result[2] for result in results], "gain": gains, "delay": [result[1] for result in results]}


# ILFD

# The ILFD with its bias and divide-by-4 loads. Its input is the tank node, held at its 0 V DC level
# through 100 ohm for the free-running map, or driven through 100 ohm for the lock range.
ILFD = """\
* {title}
{includes}
{options}

vsupply vdd 0 {vdd:.4f}
ven en 0 {vdd:.4f}
vsel0 vsel0 0 0
vsel1 vsel1 0 {vdd:.4f}
vsel2 vsel2 0 0
xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ VCO tail diode
xpump_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=112 l=2.5 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22 $ pump input diode
{codes}
{drive}
rdrive drive inj 100
xilfd vdd 0 inj ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd
xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4
cpfd clk_fb 0 20f $ PFD and logic inputs, estimated
cstate0 fb_state0 0 10f $ logic input, estimated
cstate1 fb_state1 0 10f $ logic input, estimated
cwire_inj inj 0 10f
cwire_ilfd_out ilfd_out 0 6f
cwire_clk_fb clk_fb 0 12f
cwire_ib_ilfd ib_ilfd 0 4f

* kick the ring, whose DC point is metastable
.ic v(xilfd.ring1)=0 v(xilfd.ring2)={vdd:.4f} v(xilfd.ring3)=0 v(xilfd.ring4)={vdd:.4f} v(xilfd.ring5)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
rusage time
.endc
.end
"""

ILFD_RUN = """\
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(ilfd_out)
"""

# Each code runs from its own operating point, so that the DAC's bias has nothing to settle, and its
# frequency comes from two windows of four output cycles (one divide-by-4 cycle each) at the end.
# The DAC adds one equal unit of current a code step, so the frequency is smooth in the code, and
# four codes measured give the others by a cubic in the code.
MAP_POINT = """\
alter vilfd0 dc = {bit0:.4f}
alter vilfd1 dc = {bit1:.4f}
alter vilfd2 dc = {bit2:.4f}
alter vilfd3 dc = {bit3:.4f}
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}_{code}.txt v(ilfd_out)
destroy all
"""

MAP_CODES = (0, 5, 10, 15)
MAP_CYCLES = 28
MAP_STEPS = 50
MAP_GUESS_HZ = (800e6, 500e6)
MAP_SETTLED_HZ = 1e6
WIRE_VCP = 5e-15


def window_frequency(edges, first, last):
    return (last - first) / (edges[last] - edges[first])


def ilfd_map(folder, includes, vdd):
    """Free-running output frequency of every code (Hz). Codes MAP_CODES run, each read from two
    late windows that agree within MAP_SETTLED_HZ at the output, and a cubic in the code gives the rest."""
    name = "ilfd_map"
    points = []
    for code in MAP_CODES:
        guess = MAP_GUESS_HZ[0] + (MAP_GUESS_HZ[1] - MAP_GUESS_HZ[0]) * code / 15
        points.append(MAP_POINT.format(step=1 / (MAP_STEPS * guess), stop=MAP_CYCLES / guess, name=name, code=code,
                                       **{f"bit{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}))
    deck = ILFD.format(title="hogard_ilfd free-running map", includes=includes, options=OPTIONS, vdd=vdd,
                       codes=code_sources("ilfd", 0, 4, vdd), drive="vdrive drive 0 0", points="".join(points),
                       name=name)
    ngspice.run(deck, folder / name, name)
    measured = []
    for code in MAP_CODES:
        wave = ngspice.read_table(folder / name / f"{name}_{code}.txt")
        edges = measure.crossings(wave["time"], wave["v(ilfd_out)"], vdd / 2, "rise")
        if edges.size < 12:
            raise ngspice.SimulationError(f"ILFD code {code}: {edges.size} output edges in the run")
        early, late = window_frequency(edges, -9, -5), window_frequency(edges, -5, -1)
        if abs(late - early) > MAP_SETTLED_HZ:
            raise ngspice.SimulationError(f"ILFD code {code} moved {(late - early) / 1e6:+.2f} MHz between two "
                                          f"late windows")
        measured.append(late)
    free = np.polyval(np.polyfit(MAP_CODES, measured, len(MAP_CODES) - 1), np.arange(16))
    if np.any(np.diff(free) >= 0):
        raise ngspice.SimulationError("the ILFD's free-running frequency does not fall with its code")
    return [float(value) for value in free], dict(zip(MAP_CODES, measured))


# The ILFD follows its input's fifth through its tracking pole. Its phase lag behind the input
# changes with the input frequency by its group delay, dpsi/df = 1 / (2 pi f_p) in Adler's model,
# so a slow chirp over a band gives the pole there. The lag is a running mean over four edges,
# which averages the small period pattern that the divider's load puts on the ring. The chirp
# holds its start long enough for the ring to pull in from its kick.
CHIRP_HOLD = 15e-9
CHIRP_RATE = 8e15
CHIRP_SPAN = 30e-9


def ilfd_tracking(folder, includes, vdd, code, f_start, f_stop, amplitude):
    """Input frequency (Hz) and the ILFD's lag behind the input's fifth (cycles) along a chirp
    from f_start to f_stop at the input."""
    name = f"ilfd_track{code}"
    rate = min(CHIRP_RATE, abs(f_stop - f_start) / CHIRP_SPAN) * (1 if f_stop > f_start else -1)
    sweep = (f_stop - f_start) / rate
    drive = (f"bdrive drive 0 v = {amplitude:.4f}*sin(2*pi*({f_start:.6e}*time + "
             f"{0.5 * rate:.6e}*pow(max(time - {CHIRP_HOLD:g}, 0), 2)))")
    deck = ILFD.format(title=f"hogard_ilfd tracking, code {code}", includes=includes, options=FAST, vdd=vdd,
                       codes=code_sources("ilfd", code, 4, vdd), drive=drive,
                       points=ILFD_RUN.format(step=VCO_STEP, stop=CHIRP_HOLD + sweep, name=name), name=name)
    ngspice.run(deck, folder / name, name)
    wave = ngspice.read_table(folder / name / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(ilfd_out)"], vdd / 2, "rise")
    return tracking_pole(edges, f_start, rate, CHIRP_HOLD)


def tracking_pole(edges, f_start, rate, hold, ratio=5):
    edges = edges[edges > hold]
    if edges.size < 12:
        raise ngspice.SimulationError(f"{edges.size} ILFD edges in the chirp")
    lag = measure.chirp_cycles(edges, f_start, rate, hold) / ratio - np.arange(edges.size)
    kernel = np.full(4, 0.25)
    times = np.convolve(edges, kernel, "valid")
    lag = np.convolve(lag, kernel, "valid")
    hertz = measure.chirp_frequency(times, f_start, rate, hold)

    # a slip moves the lag by a whole cycle, far from its smooth locked course
    if np.ptp(lag) > 0.25:
        raise ngspice.SimulationError(f"the ILFD's lag moved {np.ptp(lag):.2f} cycles along the chirp: it slipped")
    return {"hertz": hertz, "lag": lag}


def band_pole(track, low, high, ratio=5):
    """ILFD pole (Hz) over an input range, from the lag's straight-line slope there."""
    inside = (track["hertz"] >= low) & (track["hertz"] <= high)
    if inside.sum() < 6:
        raise ngspice.SimulationError(f"{inside.sum()} lag readings between {low / 1e6:.0f} and {high / 1e6:.0f} MHz")
    delay = np.polyfit(track["hertz"][inside] / ratio, track["lag"][inside], 1)[0]
    if not delay > 0:
        raise ngspice.SimulationError("the ILFD's lag does not grow with its input frequency")
    return float(1 / (2 * np.pi * delay))


# The lock edges of one code, from two chirps outward from inside the lock range. A slip moves the
# ILFD's lag behind the input's fifth by a whole cycle, so the edge is where the lag has moved half
# a cycle from its start. Near its edge the ring slips slowly, so at EDGE_RATE the slip shows 90 to
# 280 MHz of input beyond where a chirp 20 times slower shows it (tt), and these edges are outer
# bounds. The loop's rows use the tracking pole, which does not depend on them.
EDGE_RATE = 40e15


def ilfd_edge(folder, includes, vdd, code, f_start, reach, amplitude):
    """Input frequency (Hz) at the first slip of a chirp from f_start by reach (Hz, signed), or
    None when the ILFD held lock to the end."""
    name = f"ilfd_edge{code}_{'high' if reach > 0 else 'low'}"
    rate = EDGE_RATE if reach > 0 else -EDGE_RATE
    drive = (f"bdrive drive 0 v = {amplitude:.4f}*sin(2*pi*({f_start:.6e}*time + "
             f"{0.5 * rate:.6e}*pow(max(time - {CHIRP_HOLD:g}, 0), 2)))")
    deck = ILFD.format(title=f"hogard_ilfd lock edge, code {code}", includes=includes, options=FAST, vdd=vdd,
                       codes=code_sources("ilfd", code, 4, vdd), drive=drive,
                       points=ILFD_RUN.format(step=VCO_STEP, stop=CHIRP_HOLD + reach / rate, name=name), name=name)
    ngspice.run(deck, folder / name, name)
    wave = ngspice.read_table(folder / name / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(ilfd_out)"], vdd / 2, "rise")
    return slip_frequency(edges, f_start, rate, CHIRP_HOLD)


def slip_frequency(edges, f_start, rate, hold, ratio=5, threshold=0.5):
    edges = edges[edges > 0.75 * hold]
    if edges.size < 8:
        raise ngspice.SimulationError(f"{edges.size} ILFD edges in the chirp")
    lag = measure.chirp_cycles(edges, f_start, rate, hold) / ratio - np.arange(edges.size)
    lag = np.convolve(lag, np.full(4, 0.25), "valid")
    moved = np.nonzero(np.abs(lag - lag[0]) > threshold)[0]
    if moved.size == 0:
        return None
    return float(measure.chirp_frequency(edges[moved[0] + 3], f_start, rate, hold))


# filter

# The filter alone between a source on vcp and a short on vctrl: R3 from the DC current into the
# short, then C1, R2 and C2 from the admittance at vcp, at the corner's temperature and models.
FILTER = """\
* hogard_filter values at the corner
{includes}

vdrive vcp 0 dc 1 ac 1
vshort vctrl 0 dc 0
xfilter vcp vctrl 0 hogard_filter

.control
set num_threads=1
op
let conductance = i(vshort)
echo filter_r3 0 $&conductance >> figures.txt
{points}
rusage time
.endc
.end
"""

FILTER_POINT = """\
ac lin 1 {hertz:g} {hertz:g}
let re = -real(i(vdrive))
let im = -imag(i(vdrive))
echo filter_admittance {index} $&re $&im >> figures.txt
destroy all
"""

FILTER_HZ = (10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6, 30e6)


def filter_values(folder, includes):
    """C1, R2, C2 and R3 of hogard_filter at the bench's corner, and the worst fit error."""
    from scipy.optimize import least_squares

    name = "filter"
    points = "".join(FILTER_POINT.format(hertz=hertz, index=index) for index, hertz in enumerate(FILTER_HZ))
    figures = run_for_figures(FILTER.format(includes=includes, points=points), folder, name)
    conductance = echoed(figures, "filter_r3", 1)[0]
    if not conductance > 0:
        raise ngspice.SimulationError("no DC current through R3")
    admittance = np.array([complex(re, im) for re, im in echoed(figures, "filter_admittance", len(FILTER_HZ), 2)])
    omega = 2 * np.pi * np.array(FILTER_HZ)
    target = admittance - conductance

    def model(values):
        c1, r2, c2 = values[0] * 1e-12, values[1] * 1e3, values[2] * 1e-12
        return 1j * omega * c1 + 1j * omega * c2 / (1 + 1j * omega * r2 * c2)

    def error(values):
        relative = (model(values) - target) / np.abs(target)
        return np.concatenate([relative.real, relative.imag])

    found = least_squares(error, [0.2, 9.5, 55.0], bounds=([0.0, 0.1, 0.1], [100.0, 1e3, 1e3]))
    c1, r2, c2 = found.x[0] * 1e-12, found.x[1] * 1e3, found.x[2] * 1e-12
    worst = float(np.max(np.abs(model(found.x) - target) / np.abs(target)))
    if worst > 0.02:
        raise ngspice.SimulationError(f"C1, R2 and C2 fit the filter's admittance only to {100 * worst:.1f} %")
    return {"c1": c1, "r2": r2, "c2": c2, "r3": 1 / conductance, "fit_error": worst}
