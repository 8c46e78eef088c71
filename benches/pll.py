#!/usr/bin/env python3
"""HOGARD loop model and loop benches"""

import dataclasses
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hogard import measure, ngspice, oscillator, phase, synthesizer  # noqa: E402
from model import acquire, blocks, calibration, gain  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import Params  # noqa: E402
from model.tuning import TuningLaw  # noqa: E402

OUTPUT_HZ = (3120e6, 3280e6)
REFERENCES = (156e6, 160e6, 164e6)
RATIO = 20
TAPS = blocks.TAP_FRACTIONS
V_LO2, V_LO, V_MID, V_HI, V_HI2 = range(5)

# The tuning law runs through the taps and a point inside each of the two wide gaps between them,
# where the lock points lie. A cubic fitted to the taps alone missed the curve there by up to
# 3.2 MHz at ff.
POINTS = (0.13, 0.25, 0.36, 0.47, 0.58, 0.69, 0.81)
AT_TAP = [POINTS.index(fraction) for fraction in TAPS]

# Tuning laws: each level runs from its own operating point and is read in two adjacent windows at
# its end, which must agree within 0.3 MHz. A level that has not settled runs again for longer. A
# stepped run holds each level 14 ns behind the filter and reads it 1.0 to 3.3 MHz low, because the
# varactor gates still carry part of the step, so only the loop bench's lag fit uses one.
LEVEL_RUNS = (8e-9, 16e-9, 32e-9)
LEVEL_WINDOW = 1e-9
LEVEL_GAP = 0.0
DIVIDER_START = 2e-9

# the stepped run of the lag fit, whose first level also holds for the tank's start
TUNING_HOLD = 14e-9
TUNING_START = 2e-9
TUNING_WINDOW = 2e-9
TUNING_GAP = 1e-9
FIRST_GUESS = 3
BAND_STEP_GUESS = 58e6

# a band is skipped when its neighbours put it this far outside the output range
SKIP_MARGIN_HZ = 20e6

# Above the start band, a band that its neighbours put within OPENING_MARGIN_HZ of the top of the
# output range runs V_lo alone first, and is tuned in full only where V_lo lies below the top. The
# neighbours' step has missed by up to 14 MHz.
OPENING_MARGIN_HZ = 20e6

# the jitter estimate runs at the corner the specification states it at
JITTER_CORNERS = ("ss",)

# acquisition from V_mid, and the logic's cold starts, at this many feedback phases a reference
RELEASE_PHASES = 8
COLD_PHASES = 8

# ILFD chirps reach a little past the operating points of the bands they serve
TRACK_MARGIN_HZ = 20e6
EDGE_REACH = 0.2

# loop bench: a neighbour band is run where the target sits this close to the midpoint between two
# band centres, and the control node is read at these fractions of vdd, which hold the taps
CLOSE_HZ = 10e6
CONTROL_FRACTIONS = (0.13, 0.19, 0.25, 0.31, 0.36, 0.41, 0.47, 0.525, 0.58, 0.635, 0.69, 0.75, 0.81)
FORMS = ("two-run", "whole")

# settling run: 1 ns step after a few cycles in lock, 2 us in all. Its open-loop run sends the
# reference SETTLE_PROBE_LEAD ahead of the feedback, about the reference path's delay, so both reach
# the PFD together as in lock. The PFD answers ref 529 ps after it when clk_fb comes with it, but
# 636 ps after it when clk_fb comes 1 ns later (tt), and a lead of 1.1 ns left the settling run's
# static phase 174 ps off.
PHASE_STEP = 1e-9
SETTLE_FIRST_EDGE = 3e-9
SETTLE_PROBE_LEAD = 100e-12
SETTLE_STEP_TIME = 20e-9
SETTLE_STOP = 2e-6
SETTLE_MAX_STEP = 300e-12

# The settling run's deck takes the tuning law as one polynomial, fitted over the span of vctrl that
# the run covers, which rose up to 0.51 V above the preset after the phase step.
SETTLE_SPAN = (0.1, 0.55)
LOCK_CYCLES = 32
SETTLE_VECTORS = ("v(xpll.ref)", "v(clk_fb)", "v(xpll.vctrl)", "i(vsupply)")

# transistor runs: 10 reference cycles from the 1 ns lead of the settling run, vcp released 1 ns
# before it, open and closed; the whole form runs 2 us from the same start. The lead starts a period
# after the last feedback edge before CHECK_STEP_TIME, up to a period after it, so the open run
# reaches past the latest window, and each run stops CHECK_END after the last edge of its window.
# A 100 ps lead was corrected by 76 ps in the ten cycles at ff, less than the 93 ps that the
# oscillator drifted from its preset in the open run.
CHECK_FIRST_PROBE = 3e-9
CHECK_STEP_TIME = 16e-9
CHECK_CYCLES = 10
CHECK_LEAD = PHASE_STEP
CHECK_END = 1.5e-9
HOLD_RELEASE = 1e-9
MODEL_LEAD_IN = 1
CHECK_VECTORS = ("v(xpll.ref)", "v(clk_fb)", "v(xpll.vctrl)", "i(vsupply)", "v(coil_p)", "v(coil_n)")


def log(text):
    print(text, flush=True)


def spent(text):
    log(f"{text} ({ngspice.cpu_seconds():.0f} CPU-s so far)")


# block measurements

def tap(hertz, index):
    """A band's frequency at a tap, from its tuning points."""
    return hertz[AT_TAP[index]]


def band_range(hertz):
    """Frequencies at V_lo and V_hi, the band's span in the frequency plan."""
    return tap(hertz, V_LO), tap(hertz, V_HI)


def holds_output(hertz):
    low, high = band_range(hertz)
    return high > OUTPUT_HZ[0] and low < OUTPUT_HZ[1]


def predicted(tuning, band):
    """Tuning of an unmeasured band from its measured neighbours' step, or from BAND_STEP_GUESS
    while only one band is measured."""
    measured = sorted(tuning)
    steps = [np.subtract(tuning[b + 1], tuning[b]) for b in measured if b + 1 in tuning]
    step = np.mean(steps, axis=0) if steps else BAND_STEP_GUESS
    nearest = min(measured, key=lambda b: abs(b - band))
    return np.asarray(tuning[nearest]) + (band - nearest) * step


def level_runs(folder, includes, vdd, corner, band, ilfd_code, fractions=POINTS):
    return blocks.level_law(folder, includes, vdd, corner, band, LEVEL_RUNS, LEVEL_WINDOW, LEVEL_GAP,
                            ilfd_code=ilfd_code, options=blocks.FAST, fractions=fractions)


def band_centre(folder, includes, vdd, corner, band, ilfd_code=blocks.TUNING_CODE):
    """A band's settled frequency at V_mid alone."""
    return level_runs(folder, includes, vdd, corner, band, ilfd_code, (TAPS[V_MID],))["hertz"][0]


def first_band(folder, includes, vdd, corner):
    """Band to start the search from: FIRST_GUESS moved by its distance from 3200 MHz at V_mid."""
    hertz = band_centre(folder, includes, vdd, corner, FIRST_GUESS)
    band = int(np.clip(FIRST_GUESS + round((3200e6 - hertz) / BAND_STEP_GUESS), 0, 7))
    log(f"band {FIRST_GUESS} runs at {hertz / 1e6:.1f} MHz at V_mid, so the search starts at band {band}")
    return band, hertz


def tune(folder, includes, vdd, corner, band, middle, tuning, swings, waves, codes, free):
    """Run one band's tuning law with the ILFD code that its V_mid keeps, guessed from middle (Hz)
    and run again once if the law's own V_mid keeps another. Keeps its frequencies, weakest swing,
    waveforms and ILFD code."""
    code = nearest_code(free, middle)
    found = level_runs(folder, includes, vdd, corner, band, code)
    kept = nearest_code(free, tap(found["hertz"], V_MID))
    if kept != code:
        log(f"band {band}: runs at {tap(found['hertz'], V_MID) / 1e6:.1f} MHz at V_mid, where the ILFD keeps code "
            f"{kept}, not {code}, so it is tuned again")
        code = kept
        found = level_runs(folder, includes, vdd, corner, band, code)
    tuning[band] = list(found["hertz"])
    swings[band] = min(found["swing"])
    waves[band] = found["wave"]
    codes[band] = code
    low, high = band_range(found["hertz"])
    longer = [f"{POINTS[index] * vdd:.3f} V for {run * 1e9:.0f} ns" for index, run in enumerate(found["run"])
              if run > LEVEL_RUNS[0]]
    log(f"band {band}, ILFD code {code}: {tap(found['hertz'], V_LO2) / 1e6:.1f} to "
        f"{tap(found['hertz'], V_HI2) / 1e6:.1f} MHz from V_lo' to V_hi', {low / 1e6:.1f} to {high / 1e6:.1f} MHz over "
        f"the window, swing {swings[band] * 1e3:.0f} mV, largest late-window drift "
        f"{max(abs(d) for d in found['drift']) / 1e6:.2f} MHz" + (f", run again at {', '.join(longer)}" if longer else ""))


def opening(folder, includes, vdd, corner, band, ilfd_code):
    """A band's settled frequency at V_lo alone."""
    return level_runs(folder, includes, vdd, corner, band, ilfd_code, (TAPS[V_LO],))["hertz"][0]


def measure_tuning(folder, includes, vdd, corner, free):
    """Tuning laws of every band that holds part of the output range, outward from a first band, with
    the ILFD code that each band keeps on the free-running map free."""
    tuning, swings, waves, codes = {}, {}, {}, {}
    start, probed = first_band(folder, includes, vdd, corner)
    middle = probed + (start - FIRST_GUESS) * BAND_STEP_GUESS
    tune(folder, includes, vdd, corner, start, middle, tuning, swings, waves, codes, free)
    for direction in (1, -1):
        band = start + direction
        while 0 <= band <= 7:
            low, high = band_range(predicted(tuning, band))
            if high < OUTPUT_HZ[0] - SKIP_MARGIN_HZ or low > OUTPUT_HZ[1] + SKIP_MARGIN_HZ:
                log(f"band {band}: not run, its neighbours put it at {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
                break

            # check V_lo alone near the top of the range
            middle = probed if band == FIRST_GUESS else tap(predicted(tuning, band), V_MID)
            if direction > 0 and low > OUTPUT_HZ[1] - OPENING_MARGIN_HZ:
                hertz = opening(folder, includes, vdd, corner, band, nearest_code(free, middle))
                if hertz >= OUTPUT_HZ[1]:
                    log(f"band {band}: not tuned, it runs at {hertz / 1e6:.1f} MHz at V_lo")
                    break
                log(f"band {band}: runs at {hertz / 1e6:.1f} MHz at V_lo, so it is tuned")
            tune(folder, includes, vdd, corner, band, middle, tuning, swings, waves, codes, free)
            if not holds_output(tuning[band]):
                low, high = band_range(tuning[band])
                if (low >= OUTPUT_HZ[1]) if direction > 0 else (high <= OUTPUT_HZ[0]):
                    break
            band += direction
    in_range = sorted(band for band in tuning if holds_output(tuning[band]))
    if not in_range:
        raise ngspice.SimulationError("no band holds part of 3120 to 3280 MHz")
    return tuning, swings, waves, codes, in_range


def divider_delays(waves, vdd, start):
    """ILFD output edge to the clk_fb rise and to the later of the two fb_state changes, over every
    run in waves from start on."""
    clock, states = [], [[], []]
    for wave in waves:
        time = wave["time"]
        keep = time >= start
        ilfd = measure.crossings(time[keep], wave["v(ilfd_out)"][keep], vdd / 2, "rise")
        fb = measure.crossings(time[keep], wave["v(clk_fb)"][keep], vdd / 2, "rise")
        if ilfd.size < 2:
            raise ngspice.SimulationError("too few ILFD edges for the divider delay")
        period = np.median(np.diff(ilfd))

        def after(edges):
            before = ilfd[np.searchsorted(ilfd, edges) - 1]
            delays = edges - before
            return delays[(delays > 0) & (delays < period)]

        clock.append(after(fb[fb > ilfd[0]]))
        for state, name in zip(states, ("v(fb_state0)", "v(fb_state1)")):
            signal = wave[name][keep]
            changes = np.sort(np.concatenate([measure.crossings(time[keep], signal, vdd / 2, edge)
                                              for edge in ("rise", "fall")]))
            state.append(after(changes[changes > ilfd[0]]))
    clock = np.concatenate(clock) if clock else np.array([])
    states = [np.concatenate(state) if state else np.array([]) for state in states]
    if clock.size < 2 or any(state.size == 0 for state in states):
        raise ngspice.SimulationError("too few clk_fb or fb_state edges follow the ILFD within one of its periods")
    return float(np.mean(clock)), float(max(np.mean(state) for state in states))


def free_running(folder, includes, vdd):
    """The ILFD's free-running map, which the tuning runs need for the code each band keeps."""
    free, runs = blocks.ilfd_map(folder, includes, vdd)
    log("ILFD free-running: " + ", ".join(f"code {code} {hertz / 1e6:.1f} MHz" for code, hertz in runs.items()))
    return free


def measure_blocks(folder, includes, vdd, corner):
    measured = {"corner": corner, "vdd": vdd, "ilfd_free": free_running(folder, includes, vdd)}
    tuning, swings, waves, codes, in_range = measure_tuning(folder, includes, vdd, corner, measured["ilfd_free"])
    measured.update(tuning=tuning, swings=swings, in_range=in_range, ilfd_code={band: codes[band] for band in in_range})
    log(f"bands that hold part of 3120 to 3280 MHz: {', '.join(str(band) for band in in_range)}")
    return measure_around(folder, includes, vdd, corner, measured, waves, TAPS)


def measure_around(folder, includes, vdd, corner, measured, waves, control_fractions):
    """Everything the model needs besides the tuning laws, the ILFD's free-running map and the codes
    kept, for the bands in measured["in_range"], with the control node read at control_fractions of
    vdd, which hold the taps."""
    tuning, swings, in_range = measured["tuning"], measured["swings"], measured["in_range"]
    free, kept = measured["ilfd_free"], measured["ilfd_code"]

    # divider delays from a band's tuning runs once the tank has started
    measured["divider_delay"], measured["state_delay"] = divider_delays(waves[in_range[0]], vdd, DIVIDER_START)
    log(f"ILFD output to clk_fb {measured['divider_delay'] * 1e12:.0f} ps, to fb_state "
        f"{measured['state_delay'] * 1e12:.0f} ps")

    curve = blocks.control_node(folder, includes, vdd, corner, in_range, control_fractions)
    taps = [list(control_fractions).index(fraction) for fraction in TAPS]
    control = {band: [values[index] for index in taps] for band, values in curve.items()}
    measured["control"] = control
    measured["control_curve"] = {band: ([fraction * vdd for fraction in control_fractions], values)
                                 for band, values in curve.items()}
    for band in in_range:
        log(f"band {band}: control node " + ", ".join(f"{c * 1e15:.0f}" for c in control[band]) + " fF at the taps")

    measured["filter"] = blocks.filter_values(folder, includes)
    values = measured["filter"]
    log(f"filter: C1 {values['c1'] * 1e12:.3f} pF, R2 {values['r2'] / 1e3:.2f} kOhm, C2 {values['c2'] * 1e12:.2f} pF, "
        f"R3 {values['r3'] / 1e3:.2f} kOhm")

    # the code that the rule gives most often on the settled tuning laws carries the pump's
    # admittance and charge gain
    codes = Counter(code for band in in_range for f_ref in REFERENCES for code in chosen_codes(tuning[band], f_ref))
    code = codes.most_common(1)[0][0]
    pump = blocks.pump_dc(folder, includes, vdd, TAPS[V_MID] * vdd, code)
    measured["pump"] = pump
    log("pump DC current per code: " + " ".join(f"{i * 1e6:.1f}" for i in pump["icp"]) + " uA")
    log(f"pump output at code {code}: {pump['capacitance'] * 1e15:.0f} fF and {pump['branch'][0] * 1e6:.1f} uS above "
        f"{1 / (2 * math.pi * pump['branch'][1]) / 1e6:.2f} MHz, fitted within {100 * pump['fit_error']:.0f} % from "
        + ", ".join(f"{y.real * 1e6:+.1f}{y.imag * 1e6:+.1f}j uS" for y in pump["admittance"]))
    log(f"pump force buffer: sources {pump['force_source'] * 1e6:.0f} uA, sinks {pump['force_sink'] * 1e6:.0f} uA, "
        f"{pump['force_conductance'] * 1e3:.2f} mS")

    # pump charge gain at V_lo and V_hi
    charge = blocks.pump_charge(folder, includes, vdd, code, [TAPS[V_LO] * vdd, TAPS[V_HI] * vdd])
    charge["code"] = code
    measured["charge"] = charge
    for level, value, delay in zip(charge["levels"], charge["gain"], charge["delay"]):
        log(f"pump code {code} at {level:.3f} V: charge gain {value * 1e6:.1f} uA "
            f"({value / pump['icp'][code]:.3f} of its DC current), delay {delay * 1e12:.0f} ps")

    # ILFD: the tracking pole over the bands that each kept code serves
    tracking = {}
    for code in sorted(set(kept.values())):
        bands = [band for band in in_range if kept[band] == code]
        low = min(tap(tuning[band], V_LO) for band in bands) - TRACK_MARGIN_HZ
        high = max(tap(tuning[band], V_HI) for band in bands) + TRACK_MARGIN_HZ
        amplitude = min(swings[band] for band in bands)
        track = blocks.ilfd_tracking(folder, includes, vdd, code, low, high, amplitude)
        for band in bands:
            tracking[band] = blocks.band_pole(track, tap(tuning[band], V_LO) - TRACK_MARGIN_HZ,
                                              tap(tuning[band], V_HI) + TRACK_MARGIN_HZ)
            log(f"ILFD code {code} at {amplitude * 1e3:.0f} mV: tracking pole {tracking[band] / 1e6:.0f} MHz "
                f"over band {band}")
    measured["tracking"] = tracking

    # lock edges of the middle band's code, at the weakest swing of the bands it serves
    middle = in_range[len(in_range) // 2]
    code = kept[middle]
    bands = [band for band in in_range if kept[band] == code]
    amplitude = min(swings[band] for band in bands)
    centre = 5 * free[code]
    edges, held = [], []
    for start, reach in ((min(tap(tuning[band], V_LO2) for band in bands), -EDGE_REACH * centre),
                         (max(tap(tuning[band], V_HI2) for band in bands), EDGE_REACH * centre)):
        edge = blocks.ilfd_edge(folder, includes, vdd, code, start, reach, amplitude)
        edges.append(edge if edge is not None else start + reach)
        held.append(edge is None)
        log(f"ILFD code {code} lock edge {'beyond' if edge is None else 'at'} {edges[-1] / 1e6:.0f} MHz "
            f"(chirp from {start / 1e6:.0f} MHz)")
    measured["ilfd_edges"] = {"code": code, "hertz": edges, "held_to_end": held}
    return measured


def nearest_code(free, hertz):
    return int(np.argmin(np.abs(5 * np.asarray(free) - hertz)))


def chosen_codes(hertz, f_ref):
    """Pump codes that the rule gives on a band's settled tuning law, its count rounded both ways."""
    difference = calibration.count_difference(tap(hertz, V_HI2), tap(hertz, V_LO2), f_ref)
    return sorted({calibration.icp_code(math.floor(difference)), calibration.icp_code(math.ceil(difference))})


COUNTS = {}


def gain_counts(params, band, ilfd_code, f_ref):
    """The model's gain counts at a lock point, run once for each parameter set, which is kept with
    them so that its id stays its own."""
    key = (id(params), band, ilfd_code, f_ref)
    if key not in COUNTS:
        COUNTS[key] = (params, calibration.gain_counts(params, band, ilfd_code, f_ref))
    return COUNTS[key][1]


def counted_codes(params, band, ilfd_code, f_ref):
    """Pump codes that calibration reaches on the time-domain model, one count either side, and
    the count difference itself."""
    low, high = gain_counts(params, band, ilfd_code, f_ref)
    difference = high - low
    return sorted({calibration.icp_code(difference + step) for step in (-1, 0, 1)}), difference


# model parameters

def make_params(measured, run):
    corner, vdd = measured["corner"], measured["vdd"]
    tuning, in_range = measured["tuning"], measured["in_range"]
    levels = [round(fraction * vdd, 6) for fraction in POINTS]
    laws, capacitance = [], []
    for band in range(8):
        laws.append([float(f) for f in (tuning[band] if band in tuning else predicted(tuning, band))])
        nearest = min(in_range, key=lambda b: abs(b - band))
        capacitance.append(float(measured["control"][nearest][V_MID]))
    pump, charge, values = measured["pump"], measured["charge"], measured["filter"]
    ratio = [g / pump["icp"][charge["code"]] for g in charge["gain"]]
    edges = measured["ilfd_edges"]
    free = measured["ilfd_free"][edges["code"]]
    run_bands = ", ".join(str(band) for band in sorted(tuning))
    shifted = ", ".join(str(band) for band in range(8) if band not in tuning) or "none"
    held = [side for side, flag in zip(("low", "high"), edges["held_to_end"]) if flag]
    notes = (f"Measured at {corner} on the ILFD's {ilfd_netlist()} and the other blocks' schematics. "
             f"Bands {run_bands} were run, and the others ({shifted}) "
             "are shifted from their measured neighbours by the mean band step. Each tuning point is read "
             f"{LEVEL_RUNS[0] * 1e9:.0f} ns after a kick of the tank from its own operating point, with the ILFD "
             "code that the band keeps. C1 holds the filter's C1, its "
             "wire and the pump's output capacitance. The control node of each band is the small-signal value "
             f"at V_mid of the nearest band run. The pump's charge ratio is that of code {charge['code']}. The "
             f"ILFD's lock edges are those of code {edges['code']} as fractions of its free-running frequency, "
             "applied to every code. A fast chirp reads them, so they are outer bounds"
             + (f", and the {' and '.join(held)} edge held to the end of its chirp" if held else "") + ". The "
             "start time and the PFD's reset pulse are the plan's, and the monitor's 100 ps delay is nominal, "
             "since only its edges' count is used.")
    params = Params(
        corner=corner, vdd=vdd, tuning_vctrl=levels, tuning_hz=laws, control_capacitance=capacitance,
        c1=values["c1"] + blocks.WIRE_VCP + pump["capacitance"], r2=values["r2"], c2=values["c2"], r3=values["r3"],
        icp_dc=[float(i) for i in pump["icp"]], charge_levels=[float(v) for v in charge["levels"]],
        charge_ratio=[float(r) for r in ratio], pump_delay=float(np.mean(charge["delay"])),
        force_conductance=pump["force_conductance"], force_source=pump["force_source"],
        force_sink=pump["force_sink"], ilfd_free=[float(f) for f in measured["ilfd_free"]],
        ilfd_lock_edges=[float(edge / 5 / free - 1) for edge in edges["hertz"]],
        divider_delay=measured["divider_delay"], state_delay=measured["state_delay"],
        source={"generator": "benches/pll.py model", "run": run, "notes": notes})
    return params.check()


def ilfd_netlist():
    """Which netlist of the ILFD signoff gave the bench."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    return "extracted layout" if re.search(r"^\*\s*hogard_ilfd, extracted", text, re.MULTILINE) else "schematic"


def operating_points(measured, params):
    """Every lock point: each band that holds part of the output range, at each reference that
    lies in its window, at each pump code that calibration may choose there."""
    points = []
    pump, charge = measured["pump"], measured["charge"]
    ratio_levels, ratios = params.charge_levels, params.charge_ratio
    for band in measured["in_range"]:
        hertz = measured["tuning"][band]
        law = TuningLaw(params.tuning_vctrl, hertz)
        code = measured["ilfd_code"][band]
        for f_ref in REFERENCES:
            target = RATIO * f_ref
            low, high = band_range(hertz)
            if not low <= target <= high:
                continue
            vctrl = law.vctrl_at(target)
            c3 = float(np.interp(vctrl, [params.tap(index) for index in range(len(TAPS))], measured["control"][band]))
            pole = measured["tracking"][band]
            codes, difference = counted_codes(params, band, code, f_ref)
            ideal = calibration.count_difference(tap(hertz, V_HI2), tap(hertz, V_LO2), f_ref)
            log(f"band {band} at {f_ref / 1e6:.0f} MHz: gain count {difference} on the model's calibration steps, "
                f"{ideal:.1f} on the settled tuning law, pump codes {', '.join(map(str, codes))}")
            for icp_code in codes:
                icp = pump["icp"][icp_code] * float(np.interp(vctrl, ratio_levels, ratios))
                points.append(gain.OperatingPoint(
                    band=band, f_ref=f_ref, vctrl=vctrl, kvco=law.slope(vctrl), c3=c3, icp_code=icp_code, icp=icp,
                    ilfd_pole=pole, delay=params.pump_delay + params.divider_delay, c1=params.c1, r2=params.r2,
                    c2=params.c2, r3=params.r3, pump_branch=measured["pump"]["branch"],
                    notes={"ilfd_code": code, "charge_code": charge["code"]}))
    if not points:
        raise ngspice.SimulationError("no band reaches 20 times 156, 160 or 164 MHz inside its window")
    return points


# benches

def model_bench(folder, includes, vdd, corner):
    measured = measure_blocks(folder, includes, vdd, corner)
    where = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    run = f"model bench at {corner}, run folder {where}"
    params = make_params(measured, run)
    params.save(folder / "model_params.json")
    log(f"parameters written to {folder / 'model_params.json'}")

    points = operating_points(measured, params)
    worst_margin, narrowest, widest = None, None, None
    for point in points:
        bandwidth, margin = gain.margins(point)
        continuous = gain.crossing(gain.continuous_gain(point), high=0.45 * point.f_ref)
        log(f"band {point.band} at {point.f_ref / 1e6:.0f} MHz: vctrl {point.vctrl:.3f} V, Kvco "
            f"{point.kvco / 1e6:.1f} MHz/V, pump code {point.icp_code} at {point.icp * 1e6:.0f} uA, control node "
            f"{point.c3 * 1e15:.0f} fF, ILFD pole {point.ilfd_pole / 1e6:.0f} MHz: {bandwidth / 1e6:.2f} MHz and "
            f"{margin:.1f} degrees sampled, {continuous[1]:.1f} degrees with the half-period delay")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
        worst_margin = margin if worst_margin is None else min(worst_margin, margin)
        narrowest = bandwidth if narrowest is None else min(narrowest, bandwidth)
        widest = bandwidth if widest is None else max(widest, bandwidth)
    log(f"worst over {len(points)} lock points: {narrowest / 1e6:.2f} to {widest / 1e6:.2f} MHz, "
        f"{worst_margin:.1f} degrees")

    release_sweep(measured, params)
    print(f"lock_time_us = {lock_time(folder, folder / 'model_params.json'):.2f}")
    if corner in JITTER_CORNERS:
        from model import noise

        result = jitter(folder, includes, vdd, corner, measured, params, points)
        noise.write_report(folder / "phase_noise.csv", result, run)
        for name, value in sorted(result["share_ps"].items()):
            extra = ", for information" if name in result["information"] else ""
            log(f"jitter from {name}: {value:.3f} ps{extra}")
        print(f"jitter_ps = {result['jitter_ps']:.3f}")


def calibrated(measured, params, f_ref):
    """Band, ILFD code and pump code that calibration reaches at a reference: the band whose V_mid
    lies nearest 20 f_ref, the ILFD code nearest it, and the pump code of the model's count."""
    target = RATIO * f_ref
    tuning = measured["tuning"]
    band = min(tuning, key=lambda b: abs(tap(tuning[b], V_MID) - target))
    code = nearest_code(measured["ilfd_free"], tap(tuning[band], V_MID))
    low, high = gain_counts(params, band, code, f_ref)
    return band, code, calibration.icp_code(high - low)


def release_sweep(measured, params):
    """Acquisition from V_mid at RELEASE_PHASES feedback phases a reference (design review R1)."""
    worst, unlocked, slips, highest = 0.0, 0, 0, -math.inf
    for f_ref in REFERENCES:
        band, code, icp_code = calibrated(measured, params, f_ref)
        phases = [index / RELEASE_PHASES for index in range(RELEASE_PHASES)]
        for found in acquire.acquire_phases(params, band, code, icp_code, f_ref, phases):
            if math.isnan(found.lock_time):
                unlocked += 1
            else:
                worst = max(worst, found.lock_time)
            slips += found.slips
            highest = max(highest, found.vctrl_high)
        log(f"release at {f_ref / 1e6:.0f} MHz, band {band}, ILFD code {code}, pump code {icp_code}: done")
    log(f"release from V_mid over {RELEASE_PHASES} feedback phases at each reference: slowest lock "
        f"{worst * 1e6:.2f} us, {unlocked} not locked, {slips} slipped cycles at the end, vctrl at most "
        f"{highest:.3f} V against V_hi' {TAPS[V_HI2] * params.vdd:.3f} V")
    print(f"release_lock_us = {worst * 1e6:.2f}")
    print(f"release_unlocked = {unlocked}")


def lock_time(folder, params_path):
    """Cold starts of the logic around the loop model with this corner's parameters, at COLD_PHASES
    feedback phases over one clk_fb cycle at each reference (design review R1): the slowest lock."""
    command = [sys.executable, str(ROOT / "benches" / "logic" / "run.py"), "--case", "normal_start", "--params",
               str(params_path), "--ref-mhz", ",".join(f"{f / 1e6:g}" for f in REFERENCES),
               "--phases", str(COLD_PHASES), "--folder", str(folder / "logic")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith("logic:"):
            log(line)
    figures = {name: re.search(rf"^{name} = ([0-9.eE+-]+)$", done.stdout, re.M)
               for name in ("cold_starts", "cold_start_failures", "lock_time_us")}
    for name in ("cold_starts", "cold_start_failures"):
        if figures[name]:
            print(f"{name} = {int(figures[name].group(1))}", flush=True)
    if done.returncode or not (figures["cold_starts"] and figures["cold_start_failures"]):
        raise ngspice.SimulationError(f"the logic's cold starts gave no count of starts and failures (exit "
                                      f"{done.returncode}): {done.stderr.strip()[-400:]}")
    starts, failures = (int(figures[name].group(1)) for name in ("cold_starts", "cold_start_failures"))
    if starts != COLD_PHASES * len(REFERENCES) or failures:
        raise ngspice.SimulationError(f"{failures} of {starts} cold starts over {COLD_PHASES} feedback phases at "
                                      f"each reference failed to lock")
    if not figures["lock_time_us"]:
        raise ngspice.SimulationError("the logic's cold starts gave no lock time")
    return float(figures["lock_time_us"].group(1))


def jitter(folder, includes, vdd, corner, measured, params, points):
    """Integrated jitter at the 160 MHz lock point that calibration reaches."""
    from hogard import corners
    from model import noise

    band, code, icp_code = calibrated(measured, params, 160e6)
    point = next((p for p in points if p.band == band and p.f_ref == 160e6 and p.icp_code == icp_code), None)
    if point is None:
        raise ngspice.SimulationError(f"band {band} holds no lock point at 160 MHz")
    operating = {"band": band, "vctrl": point.vctrl, "icp_code": icp_code, "ilfd_code": code, "f_ref": 160e6,
                 "q": corners.coil_q(corner)}
    sources = noise.measure_sources(folder / "noise", includes, vdd, operating)
    result = noise.integrate(sources, gain.sampled_gain(point),
                             {"N": RATIO, "Icp": point.icp, "f0": RATIO * 160e6, "ilfd_pole": point.ilfd_pole})
    return result


# loop bench: lock points at the references, the phase model's fit and its presets

def calibrated_tuning(folder, includes, vdd, corner, free):
    """Tuning laws of the band that calibration chooses at each reference (V_mid nearest 20 times
    it), with the ILFD code that each keeps on the free-running map free. A neighbour whose V_mid
    may lie nearer, within CLOSE_HZ, is read at V_mid alone, and that reading stands for it in the
    choice, as the first band's does."""
    tuning, swings, waves, codes, chosen = {}, {}, {}, {}, {}
    start, probed = first_band(folder, includes, vdd, corner)
    centres = {FIRST_GUESS: probed}
    middle = probed + (start - FIRST_GUESS) * BAND_STEP_GUESS
    tune(folder, includes, vdd, corner, start, middle, tuning, swings, waves, codes, free)
    while True:
        wanted = probe = None
        for f_ref in REFERENCES:
            target = RATIO * f_ref
            mids = {band: tap(tuning[band] if band in tuning else predicted(tuning, band), V_MID) for band in range(8)}
            mids.update({band: hertz for band, hertz in centres.items() if band not in tuning})
            band = min(mids, key=lambda b: abs(mids[b] - target))
            near = [other for other in (band - 1, band + 1) if 0 <= other <= 7 and other not in tuning
                    and other not in centres and abs(mids[other] - target) - abs(mids[band] - target) < CLOSE_HZ]
            if band not in tuning:
                wanted = band
                break
            if near:
                probe = near[0]
                break
            chosen[f_ref] = band
        if wanted is not None:
            tune(folder, includes, vdd, corner, wanted, mids[wanted], tuning, swings, waves, codes, free)
        elif probe is not None:
            centres[probe] = band_centre(folder, includes, vdd, corner, probe, nearest_code(free, mids[probe]))
            log(f"band {probe} runs at {centres[probe] / 1e6:.1f} MHz at V_mid")
        else:
            return tuning, swings, waves, codes, chosen


def measure_lock_points(folder, includes, vdd, corner):
    measured = {"corner": corner, "vdd": vdd, "ilfd_free": free_running(folder, includes, vdd)}
    tuning, swings, waves, codes, chosen = calibrated_tuning(folder, includes, vdd, corner, measured["ilfd_free"])
    in_range = sorted(set(chosen.values()))
    measured.update(tuning=tuning, swings=swings, in_range=in_range, ilfd_code={band: codes[band] for band in in_range})
    log("calibration chooses " + ", ".join(f"band {band} at {f_ref / 1e6:.0f} MHz" for f_ref, band in chosen.items()))
    measure_around(folder, includes, vdd, corner, measured, waves, CONTROL_FRACTIONS)
    delays = {band: divider_delays(waves[band], vdd, DIVIDER_START) for band in in_range}
    return measured, waves, chosen, delays


def weakest_point(measured, params, chosen, delays):
    """The lock point, of those calibration reaches at the references, with the least phase margin in
    the sampled model, at each pump code that its count may give."""
    worst = None
    for f_ref, band in chosen.items():
        law = TuningLaw(params.tuning_vctrl, measured["tuning"][band])
        vctrl = law.vctrl_at(RATIO * f_ref)
        levels, farads = measured["control_curve"][band]
        c3 = float(np.interp(vctrl, levels, farads))
        code = measured["ilfd_code"][band]
        codes, difference = counted_codes(params, band, code, f_ref)
        for icp_code in codes:
            icp = measured["pump"]["icp"][icp_code] * float(np.interp(vctrl, params.charge_levels, params.charge_ratio))
            point = gain.OperatingPoint(
                band=band, f_ref=f_ref, vctrl=vctrl, kvco=law.slope(vctrl), c3=c3, icp_code=icp_code, icp=icp,
                ilfd_pole=measured["tracking"][band], delay=params.pump_delay + delays[band][0], c1=params.c1,
                r2=params.r2, c2=params.c2, r3=params.r3, pump_branch=measured["pump"]["branch"],
                notes={"ilfd_code": code, "count": difference})
            bandwidth, margin = gain.margins(point)
            log(f"band {band} at {f_ref / 1e6:.0f} MHz: vctrl {vctrl:.3f} V, Kvco {point.kvco / 1e6:.1f} MHz/V, "
                f"gain count {difference}, pump code {icp_code} at {icp * 1e6:.0f} uA, control node {c3 * 1e15:.0f} fF, "
                f"ILFD code {code}, pole {point.ilfd_pole / 1e6:.0f} MHz: {bandwidth / 1e6:.2f} MHz and "
                f"{margin:.1f} degrees")
            if worst is None or margin < worst[2]:
                worst = (point, bandwidth, margin)
    return worst


def phase_fit(folder, includes, corner, measured, params, point, delays, vdd):
    """The settling run's phase model at a lock point: the band's settled tuning law, the control
    node against vctrl, the ILFD's tracking pole, the divider delay, and the tuning's lag behind
    vctrl.

    Only a run that steps vcp through the taps behind the filter shows the lag, the varactor gates'
    slow tail after each step, so the band runs one, and the fit reads each level against its own
    end so that the law's value does not enter."""
    band = point.band
    law = TuningLaw(params.tuning_vctrl, measured["tuning"][band])
    stepped = blocks.tuning_law(folder, includes, vdd, corner, band, TUNING_HOLD, TUNING_START, TUNING_WINDOW,
                                TUNING_GAP, ilfd_code=measured["ilfd_code"][band], options=blocks.FAST)
    ends, _ = blocks.tuning_schedule(stepped["vctrl"], TUNING_HOLD, TUNING_START)
    wave = stepped["wave"]
    edges = measure.crossings(wave["time"], wave["v(coil_p)"] - wave["v(coil_n)"], 0.0)
    segments = [(ends[index - 1], ends[index]) for index in range(1, len(ends))]
    share, lag, misfit = phase.fit_control_lag(wave["time"], wave["v(vctrl)"], edges, segments,
                                               np.vectorize(law.frequency))
    log(f"band {band}: {100 * share:.1f} % of the tuning follows vctrl through a {lag * 1e9:.1f} ns lag, "
        f"fitted to its stepped run within {misfit / 1e6:.2f} MHz rms")
    curve = measured["control_curve"][band]
    return {"law": law.local(point.vctrl, *SETTLE_SPAN), "target": RATIO * point.f_ref, "control": list(zip(*curve)), "pole": point.ilfd_pole,
            "delay": delays[band][0], "share": share, "lag": lag, "first_edge": SETTLE_FIRST_EDGE, "vdd": vdd}


# loop bench: the runs

def placed_reference(fb, step_time, stop, lead, period, earliest):
    """Reference edges at the PFD: on the open-loop feedback edges after earliest until step_time,
    then lead ahead from there at the nominal period, up to half a period before stop."""
    before = fb[(fb > earliest) & (fb < step_time)]
    if before.size < 2:
        raise ngspice.SimulationError("fewer than two feedback edges before the phase step")
    count = int((stop - 0.5 * period - before[-1]) / period)
    after = before[-1] + period - lead + period * np.arange(count)
    return np.concatenate([before, after])


def open_loop_edges(wave, probes, vdd):
    """Feedback edges of an open-loop run, and the delay from the reference source to the PFD."""
    time = wave["time"]
    fb = measure.crossings(time, wave["v(clk_fb)"], vdd / 2)
    ref = measure.crossings(time, wave["v(xpll.ref)"], vdd / 2)
    before = np.searchsorted(probes, ref) - 1
    paired = before >= 0
    if fb.size < 4 or paired.sum() < 2:
        raise ngspice.SimulationError("the open-loop run gave too few feedback or reference edges")
    return fb, float(np.median(ref[paired] - probes[before[paired]]))


def edges_of(wave, vdd, stop=None):
    time = wave["time"]
    ref = measure.crossings(time, wave["v(xpll.ref)"], vdd / 2)
    fb = measure.crossings(time, wave["v(clk_fb)"], vdd / 2)
    if stop is not None:
        ref = ref[ref < stop]
    return ref, fb


def slow_edge_delay(wave, vdd):
    """How much later the PFD answers the phase model's ramped clk_fb than the reference path's own
    edge: the PFD's delay from clk_fb to dn less its delay from ref to up, in an open-loop run whose
    reference and feedback reach the PFD together."""
    time = wave["time"]
    delays = []
    for clock, output in (("v(clk_fb)", "v(xpll.dn)"), ("v(xpll.ref)", "v(xpll.up)")):
        edges = measure.crossings(time, wave[clock], vdd / 2)
        answers = measure.crossings(time, wave[output], vdd / 2)
        after = np.searchsorted(answers, edges)
        paired = after < answers.size
        delay = answers[after[paired]] - edges[paired]
        delay = delay[delay < 1e-9]
        if delay.size < 3:
            raise ngspice.SimulationError("the PFD did not answer its ref and clk_fb edges in the open-loop run")
        delays.append(float(np.median(delay)))
    return delays[0] - delays[1]


def settling_run(folder, includes, vdd, preset, vctrl, fit, f_ref):
    """Bias, reference divider, PFD, pump and filter on transistors around the fitted phase model:
    an open-loop run places the reference on the feedback edges, then the loop runs 2 us with the
    reference PHASE_STEP ahead from SETTLE_STEP_TIME. Returns the run and the slow-edge delay, by
    which the run's clk_fb ramps lead the feedback edges that they stand for."""
    period = 1 / f_ref
    top = synthesizer.settling_top(fit)
    held = synthesizer.netlist(includes, vdd, preset, top, period, hold=vctrl, tank=False)
    nodes = synthesizer.operating_point(held, folder, "settle", vdd, tank=False)
    stop = SETTLE_STEP_TIME + 2 * period
    probes = SETTLE_FIRST_EDGE - SETTLE_PROBE_LEAD + period * np.arange(int((stop - SETTLE_FIRST_EDGE) / period))
    wave = synthesizer.transient(synthesizer.netlist(includes, vdd, preset, top, period, ref_edges=probes, hold=vctrl,
                                                     tank=False),
                                 folder, "settle_phase", stop, SETTLE_MAX_STEP, nodes,
                                 SETTLE_VECTORS + ("v(xpll.up)", "v(xpll.dn)"))
    fb, delay = open_loop_edges(wave, probes, vdd)
    slow = slow_edge_delay(wave, vdd)
    edges = placed_reference(fb, SETTLE_STEP_TIME, SETTLE_STOP, PHASE_STEP, period, delay + 60e-12)
    log(f"settling run: reference on the feedback edges until {SETTLE_STEP_TIME * 1e9:.0f} ns, then "
        f"{PHASE_STEP * 1e9:.0f} ns ahead to {SETTLE_STOP * 1e6:.0f} us; reference path delay {delay * 1e12:.0f} ps; "
        f"the PFD answers the ramped clk_fb {slow * 1e12:.0f} ps later than its reference, so the ramps run that "
        f"much early")

    # move the ramps early by the slow-edge delay, so the PFD sees each feedback edge when it falls
    top = synthesizer.settling_top(dict(fit, first_edge=fit["first_edge"] - slow))
    net = synthesizer.netlist(includes, vdd, preset, top, period, ref_edges=edges - delay, tank=False)
    wave = synthesizer.transient(net, folder, "settle", SETTLE_STOP, SETTLE_MAX_STEP, nodes, SETTLE_VECTORS)
    return wave, slow


def model_response(params, preset, vctrl, ref_edges, fb_edges):
    """Feedback edges of the time-domain model started in lock at vctrl with its first feedback
    edge where the run's is, driven by the run's reference edges at the PFD."""
    period = np.median(np.diff(ref_edges))
    first = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))]
    loop = Loop(params)
    loop.advance(max(0.0, first - 0.5 * period))
    loop.start_locked(vctrl, first, band=preset["band"], ilfd_code=preset["ilfd_code"], icp_code=preset["icp_code"])
    for edge in ref_edges:
        loop.reference_edge(edge)
    events = loop.advance(ref_edges[-1] + 0.5 * period)
    return np.array([event.time for event in events if event.signal == "clk_fb"])


def transistor_runs(folder, includes, vdd, corner, preset, vctrl, f_ref, whole=False):
    """Open-loop run with vcp held from the presets, then the closed loop from the same operating
    point with the reference on the open run's feedback edges and a lead from the step time on."""
    period = 1 / f_ref
    top = synthesizer.transistor_top(blocks.coil(corner))
    held = synthesizer.netlist(includes, vdd, preset, top, period, hold=vctrl)

    # Seed the oscillator's nodes from its own operating point, and give every node 1 TOhm to
    # ground for the operating point alone. Without the shunt, the whole synthesizer's operating
    # point at two presets fell back on ngspice's transient operating point and had not finished
    # after 900 s, where with it every deck tried converged within 20 CPU-s.
    seeds = blocks.vco_nodes(folder, includes, vdd, corner, preset["band"], vctrl, preset["ilfd_code"])
    held += "".join(f".nodeset v(xpll.xvco.{node})={volts:.6g}\n" for node, volts in seeds.items())
    held += ".options rshunt=1e12\n"
    nodes = synthesizer.operating_point(held, folder, "whole" if whole else "check_open", vdd)
    if whole:
        open_stop, lead, name = CHECK_STEP_TIME + 2 * period, PHASE_STEP, "whole"
    else:
        open_stop = CHECK_STEP_TIME + (CHECK_CYCLES + 1) * period + CHECK_END
        lead, name = CHECK_LEAD, "check_closed"
    probes = CHECK_FIRST_PROBE + period * np.arange(int((open_stop - CHECK_FIRST_PROBE) / period))
    net = synthesizer.netlist(includes, vdd, preset, top, period, ref_edges=probes, hold=vctrl)
    opened = synthesizer.transient(net, folder, "whole_open" if whole else "check_open", open_stop, blocks.VCO_STEP,
                                   nodes, CHECK_VECTORS)
    fb, delay = open_loop_edges(opened, probes, vdd)
    edges = placed_reference(fb, CHECK_STEP_TIME, SETTLE_STOP, lead, period, delay + 60e-12)
    first_led = edges[np.searchsorted(edges, CHECK_STEP_TIME)]
    if whole:
        stop = SETTLE_STOP
        edges = edges[edges < stop - 0.5 * period]
    else:
        stop = first_led + CHECK_CYCLES * period + CHECK_END
        edges = edges[edges < stop]
    log(f"{name}: reference on the feedback edges until {first_led * 1e9:.2f} ns, then {lead * 1e12:.0f} ps ahead "
        f"to {stop * 1e9:.0f} ns, vcp held until {(first_led - HOLD_RELEASE) * 1e9:.2f} ns; reference path delay "
        f"{delay * 1e12:.0f} ps")
    net = synthesizer.netlist(includes, vdd, preset, top, period, ref_edges=edges - delay, hold=vctrl,
                              release=first_led - HOLD_RELEASE)
    closed = synthesizer.transient(net, folder, name, stop, blocks.VCO_STEP, nodes, CHECK_VECTORS)
    return opened, closed, first_led


def tank_edges(wave):
    return measure.crossings(wave["time"], wave["v(coil_p)"] - wave["v(coil_n)"], 0.0)


def check_figures(opened, closed, first_led, vdd, params, preset, vctrl, f_ref):
    """Count, correction against the open-loop drift and the model's prediction, and power, over the
    CHECK_CYCLES reference cycles from the first moved edge."""
    period = 1 / f_ref
    ref, fb = edges_of(closed, vdd)
    window = ref[ref > first_led - 0.25 * period][:CHECK_CYCLES + 1]
    if window.size < CHECK_CYCLES + 1:
        raise ngspice.SimulationError("the closed-loop run gave too few reference edges after the lead")
    closed_offsets = measure.edge_offsets(window, fb)
    _, fb_open = edges_of(opened, vdd)
    open_offsets = measure.edge_offsets(window, fb_open)
    advance = phase.cycles_advanced(tank_edges(closed), window[0] + closed_offsets[0], window[-1] + closed_offsets[-1])

    # the open run's VCO over the two halves of the window
    middle = window[CHECK_CYCLES // 2]
    differential = opened["v(coil_p)"] - opened["v(coil_n)"]
    try:
        vco = oscillator.settled_frequency(opened["time"], differential, 0.0, (window[0], middle), (middle, window[-1]))
    except oscillator.NotSettled as error:
        raise ngspice.SimulationError(f"the open-loop VCO has not settled: {error}") from error

    corrected, drift = phase.correction(closed_offsets, open_offsets)

    # the model from lock a few cycles before the lead, as the closed run is once vcp is released
    driven = ref[(ref > window[0] - (MODEL_LEAD_IN + 0.5) * period) & (ref < window[-1] + 0.5 * period)]
    predicted = measure.edge_offsets(window, model_response(params, preset, vctrl, driven, fb))
    expected = float(predicted[0] - predicted[-1])

    # vctrl over the window against the open run's, whose VCO moves its own control node as it settles
    grid = np.linspace(window[0], window[-1], 2000)
    closed_vctrl, open_vctrl = (np.interp(grid, wave["time"], wave["v(xpll.vctrl)"]) for wave in (closed, opened))
    raised = float(np.mean(closed_vctrl - open_vctrl))
    moved = float(open_vctrl[-1] - open_vctrl[0])
    power = measure.mean_power(closed["time"], -closed["i(vsupply)"], vdd, window[0], window[-1])
    return {"made": round(advance), "advance": advance, "first": closed_offsets[0], "last": closed_offsets[-1], "open_first": open_offsets[0],
            "open_last": open_offsets[-1], "correction": corrected, "drift": drift, "expected": expected,
            "vctrl_raised": raised, "open_vctrl_moved": moved, "power": power, "vco": vco}


def compare(params, preset, vctrl, ref, fb, name, step_time):
    """Largest difference between the model's and a run's response to the phase step, and the
    model's own lock figures. The model starts in lock MODEL_LEAD_IN cycles before the step, where
    the run's loop is closed and its reference on its feedback edges."""
    period = np.median(np.diff(ref))
    ref = ref[ref > step_time - (MODEL_LEAD_IN + 0.5) * period]
    model_fb = model_response(params, preset, vctrl, ref, fb)
    run_offsets = measure.edge_offsets(ref, fb)
    model_offsets = measure.edge_offsets(ref, model_fb)
    share, at = phase.largest_difference(ref, (ref, run_offsets), (ref, model_offsets), PHASE_STEP)
    spread, mean = measure.offset_spread(ref, model_fb, LOCK_CYCLES)
    log(f"model against the {name}: largest difference {share:.2f} % of the step at {at * 1e9:.1f} ns; model lock "
        f"error {spread * 1e12:.2f} ps, static phase {mean * 1e12:.2f} ps")
    samples = np.searchsorted(ref, step_time) + np.array([0, 4, 8, 16, 32, 64, 128])
    samples = samples[samples < ref.size]
    log("fb - ref after the step, run against model: " + ", ".join(
        f"{ref[k] * 1e9:.0f} ns {run_offsets[k] * 1e12:.0f}/{model_offsets[k] * 1e12:.0f} ps" for k in samples))
    return share, spread, mean


def loop_bench(folder, includes, vdd, corner):
    form = os.environ.get("HOGARD_LOOP", "two-run")
    if form not in FORMS:
        raise ngspice.SimulationError(f"HOGARD_LOOP is {form}, not {' or '.join(FORMS)}")
    where = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    log(f"{form} form")

    # blocks at the lock points that calibration reaches, and the model's weakest of them
    measured, waves, chosen, delays = measure_lock_points(folder, includes, vdd, corner)
    params = make_params(measured, f"loop bench at {corner}, run folder {where}")
    spent("blocks measured")
    point, bandwidth, margin = weakest_point(measured, params, chosen, delays)
    f_ref, band = point.f_ref, point.band
    preset = {"band": band, "ilfd_code": measured["ilfd_code"][band], "icp_code": point.icp_code}
    vctrl = point.vctrl
    log(f"the model predicts the least phase margin, {margin:.1f} degrees at {bandwidth / 1e6:.2f} MHz, for band {band} "
        f"at {f_ref / 1e6:.0f} MHz with pump code {point.icp_code}, so the loop runs there")
    print(f"f_ref_mhz = {f_ref / 1e6:.0f}")
    print(f"band = {band}")
    print(f"ilfd_code = {preset['ilfd_code']}")
    print(f"icp_code = {preset['icp_code']}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_mhz_v = {point.kvco / 1e6:.1f}")
    print(f"model_margin_deg = {margin:.2f}")
    print(f"model_bandwidth_mhz = {bandwidth / 1e6:.3f}", flush=True)

    # the model at this lock point: its own control node and divider delay
    capacitance = list(params.control_capacitance)
    capacitance[band] = point.c3
    params = dataclasses.replace(params, control_capacitance=capacitance, divider_delay=delays[band][0],
                                 state_delay=delays[band][1]).check()
    params.save(folder / "loop_params.json")

    if form == "whole":
        whole_form(folder, includes, vdd, corner, preset, vctrl, f_ref, params)
        return

    spent("lock point chosen")
    fit = phase_fit(folder, includes, corner, measured, params, point, delays, vdd)
    wave, slow = settling_run(folder, includes, vdd, preset, vctrl, fit, f_ref)
    ref, fb = edges_of(wave, vdd, SETTLE_STOP - 0.5 / f_ref)
    fb = fb + slow
    print(f"settle_fb_shift_ps = {slow * 1e12:.2f}")
    spread, mean = measure.offset_spread(ref, fb, LOCK_CYCLES)
    spent(f"settling run: lock error {spread * 1e12:.2f} ps, static phase {mean * 1e12:.2f} ps")
    share, model_spread, model_mean = compare(params, preset, vctrl, ref, fb, "settling run", SETTLE_STEP_TIME)
    print(f"model_lock_error_ps = {model_spread * 1e12:.2f}")
    print(f"model_static_phase_ps = {model_mean * 1e12:.2f}")
    print(f"agreement_pct = {share:.2f}", flush=True)

    # transistors from lock, open and closed, with the lead to show the correction against the drift
    opened, closed, first_led = transistor_runs(folder, includes, vdd, corner, preset, vctrl, f_ref)
    check = check_figures(opened, closed, first_led, vdd, params, preset, vctrl, f_ref)
    spent("transistor runs done")
    log(f"transistor runs: open-loop VCO {check['vco'] / 1e6:.2f} MHz against {RATIO * f_ref / 1e6:.0f}; fb - ref "
        f"{check['first'] * 1e12:.1f} to {check['last'] * 1e12:.1f} ps closed, {check['open_first'] * 1e12:.1f} to "
        f"{check['open_last'] * 1e12:.1f} ps open; correction {check['correction'] * 1e12:.1f} ps against "
        f"{check['expected'] * 1e12:.1f} ps from the model and {check['drift'] * 1e12:.1f} ps of open-loop drift; "
        f"{check['made']} VCO cycles ({check['advance']:.3f} of phase) in {CHECK_CYCLES} reference cycles, vctrl {check['vctrl_raised'] * 1e3:.2f} mV above the "
        f"open run's on average, whose own vctrl moved {check['open_vctrl_moved'] * 1e3:.2f} mV")
    print(f"check_correction_ps = {check['correction'] * 1e12:.2f}")
    print(f"check_predicted_ps = {check['expected'] * 1e12:.2f}")
    print(f"check_drift_ps = {check['drift'] * 1e12:.2f}")
    print(f"check_vco_cycles = {check['made']}")
    print(f"check_vctrl_mv = {check['vctrl_raised'] * 1e3:.2f}", flush=True)
    failures = []
    if check["made"] != RATIO * CHECK_CYCLES:
        failures.append(f"made {check['made']} VCO cycles, not {RATIO * CHECK_CYCLES}")
    if not check["vctrl_raised"] > 0:
        failures.append("did not raise vctrl against a reference lead, beside the open run")
    if not check["correction"] >= 0.5 * check["expected"]:
        failures.append("corrected less than half of what the model predicts")
    if not check["correction"] > abs(check["drift"]):
        failures.append("corrected no more than the open-loop drift")
    if failures:
        raise ngspice.SimulationError("the transistor run " + "; ".join(failures))
    print(f"lock_error_ps = {spread * 1e12:.2f}")
    print(f"static_phase_ps = {mean * 1e12:.2f}")
    print(f"power_mw = {check['power'] * 1e3:.2f}")


def whole_form(folder, includes, vdd, corner, preset, vctrl, f_ref, params):
    """The whole transistor loop for 2 us from its presets, with the phase step, and the model."""
    _, wave, first_led = transistor_runs(folder, includes, vdd, corner, preset, vctrl, f_ref, whole=True)
    ref, fb = edges_of(wave, vdd, SETTLE_STOP - 0.5 / f_ref)
    spread, mean = measure.offset_spread(ref, fb, LOCK_CYCLES)

    # count the oscillator's cycles by its phase between the window's first and last feedback edges,
    # which a slip moves by five or more, so that a tank edge near a reference edge does not count
    window = ref[-(LOCK_CYCLES + 1):]
    offsets = measure.edge_offsets(window, fb)
    advance = phase.cycles_advanced(tank_edges(wave), window[0] + offsets[0], window[-1] + offsets[-1])
    made = round(advance)
    log(f"the oscillator advanced {advance:.3f} cycles between the feedback edges of the last {LOCK_CYCLES} "
        f"reference cycles")
    print(f"vco_cycles = {made}")
    if made != RATIO * LOCK_CYCLES:
        raise ngspice.SimulationError(f"the whole loop made {made} VCO cycles in its last {LOCK_CYCLES} reference "
                                      f"cycles, not {RATIO * LOCK_CYCLES}")
    power = measure.mean_power(wave["time"], -wave["i(vsupply)"], vdd, window[0], window[-1])
    log(f"whole transistor loop: lock error {spread * 1e12:.2f} ps, static phase {mean * 1e12:.2f} ps, "
        f"{power * 1e3:.2f} mW")
    share, model_spread, model_mean = compare(params, preset, vctrl, ref, fb, "whole transistor loop", first_led)
    print(f"model_lock_error_ps = {model_spread * 1e12:.2f}")
    print(f"model_static_phase_ps = {model_mean * 1e12:.2f}")
    print(f"agreement_pct = {share:.2f}")
    print(f"lock_error_ps = {spread * 1e12:.2f}")
    print(f"static_phase_ps = {mean * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit("usage: benches/pll.py model|loop")
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    start = ngspice.cpu_seconds()
    log(f"{sys.argv[1]} bench at {corner}, vdd {vdd:g} V")
    if sys.argv[1] == "model":
        model_bench(folder, includes, vdd, corner)
    else:
        loop_bench(folder, includes, vdd, corner)
    print(f"cpu_s = {ngspice.cpu_seconds() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, IndexError) as error:
        print(f"pll bench failed: {error}", file=sys.stderr)
        sys.exit(1)
