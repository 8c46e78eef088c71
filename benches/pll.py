#!/usr/bin/env python3
"""HOGARD loop model and loop benches"""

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

from hogard import measure, ngspice  # noqa: E402
from model import acquire, blocks, calibration, gain  # noqa: E402
from model.params import Params  # noqa: E402
from model.tuning import TuningLaw  # noqa: E402

OUTPUT_HZ = (3120e6, 3280e6)
REFERENCES = (156e6, 160e6, 164e6)
RATIO = 20
TAPS = blocks.TAP_FRACTIONS
V_LO2, V_LO, V_MID, V_HI, V_HI2 = range(5)

# tuning runs, whose first level also holds for the tank's start, each level read in two windows at its end
TUNING_HOLD = 14e-9
TUNING_START = 2e-9
TUNING_WINDOW = 2e-9
TUNING_GAP = 1e-9
FIRST_GUESS = 3
BAND_STEP_GUESS = 58e6

# a band is skipped when its neighbours put it this far outside the output range
SKIP_MARGIN_HZ = 20e6

# the jitter estimate runs at the corner the specification states it at
JITTER_CORNERS = ("ss",)

# acquisition from V_mid at this many feedback phases a reference
RELEASE_PHASES = 8

# ILFD chirps reach a little past the operating points of the bands they serve
TRACK_MARGIN_HZ = 20e6
EDGE_REACH = 0.2


def log(text):
    print(text, flush=True)


# block measurements

def band_range(hertz):
    """Frequencies at V_lo and V_hi, the band's span in the frequency plan."""
    return hertz[V_LO], hertz[V_HI]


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


def first_band(folder, includes, vdd, corner):
    """Band to start the search from: FIRST_GUESS moved by its distance from 3200 MHz at V_mid."""
    found = blocks.tuning_law(folder, includes, vdd, corner, FIRST_GUESS, TUNING_HOLD, TUNING_START, TUNING_WINDOW,
                              TUNING_GAP, options=blocks.FAST, fractions=(TAPS[V_MID],))
    hertz = found["hertz"][0]
    band = int(np.clip(FIRST_GUESS + round((3200e6 - hertz) / BAND_STEP_GUESS), 0, 7))
    log(f"band {FIRST_GUESS} runs at {hertz / 1e6:.1f} MHz at V_mid, so the search starts at band {band}")
    return band


def measure_tuning(folder, includes, vdd, corner):
    """Tuning laws of every band that holds part of the output range, outward from a first band."""
    tuning, swings, waves = {}, {}, {}
    start = first_band(folder, includes, vdd, corner)

    def run(band):
        found = blocks.tuning_law(folder, includes, vdd, corner, band, TUNING_HOLD, TUNING_START, TUNING_WINDOW,
                                  TUNING_GAP, options=blocks.FAST)
        tuning[band] = list(found["hertz"])
        swings[band] = min(found["swing"])
        waves[band] = found["wave"]
        low, high = band_range(found["hertz"])
        log(f"band {band}: {found['hertz'][V_LO2] / 1e6:.1f} to {found['hertz'][V_HI2] / 1e6:.1f} MHz from V_lo' to "
            f"V_hi', {low / 1e6:.1f} to {high / 1e6:.1f} MHz over the window, swing {swings[band] * 1e3:.0f} mV, "
            f"largest late-window drift {max(abs(d) for d in found['drift']) / 1e6:.2f} MHz")

    run(start)
    for direction in (1, -1):
        band = start + direction
        while 0 <= band <= 7:
            low, high = band_range(predicted(tuning, band))
            if high < OUTPUT_HZ[0] - SKIP_MARGIN_HZ or low > OUTPUT_HZ[1] + SKIP_MARGIN_HZ:
                log(f"band {band}: not run, its neighbours put it at {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
                break
            run(band)
            if not holds_output(tuning[band]):
                beyond = tuning[band][V_LO] >= OUTPUT_HZ[1] if direction > 0 else tuning[band][V_HI] <= OUTPUT_HZ[0]
                if beyond:
                    break
            band += direction
    in_range = sorted(band for band in tuning if holds_output(tuning[band]))
    if not in_range:
        raise ngspice.SimulationError("no band holds part of 3120 to 3280 MHz")
    return tuning, swings, waves, in_range


def divider_delays(wave, vdd, start):
    """ILFD output edge to the clk_fb rise and to the later of the two fb_state changes."""
    time = wave["time"]
    keep = time >= start
    ilfd = measure.crossings(time[keep], wave["v(ilfd_out)"][keep], vdd / 2, "rise")
    fb = measure.crossings(time[keep], wave["v(clk_fb)"][keep], vdd / 2, "rise")
    if ilfd.size < 8 or fb.size < 2:
        raise ngspice.SimulationError("too few ILFD or clk_fb edges for the divider delay")
    period = np.median(np.diff(ilfd))

    def after(edges):
        before = ilfd[np.searchsorted(ilfd, edges) - 1]
        delays = edges - before
        return delays[(delays > 0) & (delays < period)]

    clock = after(fb[fb > ilfd[0]])
    states = []
    for name in ("v(fb_state0)", "v(fb_state1)"):
        signal = wave[name][keep]
        changes = np.sort(np.concatenate([measure.crossings(time[keep], signal, vdd / 2, edge)
                                          for edge in ("rise", "fall")]))
        states.append(after(changes[changes > ilfd[0]]))
    if clock.size == 0 or any(state.size == 0 for state in states):
        raise ngspice.SimulationError("a divider output does not follow the ILFD within one of its periods")
    return float(np.mean(clock)), float(max(np.mean(state) for state in states))


def measure_blocks(folder, includes, vdd, corner):
    measured = {"corner": corner, "vdd": vdd}
    tuning, swings, waves, in_range = measure_tuning(folder, includes, vdd, corner)
    measured.update(tuning=tuning, swings=swings, in_range=in_range)
    log(f"bands that hold part of 3120 to 3280 MHz: {', '.join(str(band) for band in in_range)}")

    # divider delays from a tuning run once the tank has started
    measured["divider_delay"], measured["state_delay"] = divider_delays(waves[in_range[0]], vdd,
                                                                        TUNING_START + TUNING_HOLD / 2)
    log(f"ILFD output to clk_fb {measured['divider_delay'] * 1e12:.0f} ps, to fb_state "
        f"{measured['state_delay'] * 1e12:.0f} ps")

    control = blocks.control_node(folder, includes, vdd, corner, in_range)
    measured["control"] = control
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
    c3 = float(np.mean([control[band][V_MID] for band in in_range]))
    charge = blocks.pump_charge(folder, includes, vdd, code, [TAPS[V_LO] * vdd, TAPS[V_HI] * vdd], c3)
    charge["code"] = code
    measured["charge"] = charge
    for level, value, delay in zip(charge["levels"], charge["gain"], charge["delay"]):
        log(f"pump code {code} at {level:.3f} V: charge gain {value * 1e6:.1f} uA "
            f"({value / pump['icp'][code]:.3f} of its DC current), delay {delay * 1e12:.0f} ps")

    # ILFD: free-running map, then the tracking pole over the bands that each kept code serves
    free, runs = blocks.ilfd_map(folder, includes, vdd)
    measured["ilfd_free"] = free
    log("ILFD free-running: " + ", ".join(f"code {code} {hertz / 1e6:.1f} MHz" for code, hertz in runs.items()))
    kept = {band: nearest_code(free, tuning[band][V_MID]) for band in in_range}
    measured["ilfd_code"] = kept
    tracking = {}
    for code in sorted(set(kept.values())):
        bands = [band for band in in_range if kept[band] == code]
        low = min(tuning[band][V_LO] for band in bands) - TRACK_MARGIN_HZ
        high = max(tuning[band][V_HI] for band in bands) + TRACK_MARGIN_HZ
        amplitude = min(swings[band] for band in bands)
        track = blocks.ilfd_tracking(folder, includes, vdd, code, low, high, amplitude)
        for band in bands:
            tracking[band] = blocks.band_pole(track, tuning[band][V_LO] - TRACK_MARGIN_HZ,
                                              tuning[band][V_HI] + TRACK_MARGIN_HZ)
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
    for start, reach in ((min(tuning[band][V_LO2] for band in bands), -EDGE_REACH * centre),
                         (max(tuning[band][V_HI2] for band in bands), EDGE_REACH * centre)):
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
    difference = calibration.count_difference(hertz[V_HI2], hertz[V_LO2], f_ref)
    return sorted({calibration.icp_code(math.floor(difference)), calibration.icp_code(math.ceil(difference))})


def counted_codes(params, band, ilfd_code, f_ref):
    """Pump codes that calibration reaches on the time-domain model, one count either side, and
    the count difference itself."""
    low, high = calibration.gain_counts(params, band, ilfd_code, f_ref)
    difference = high - low
    return sorted({calibration.icp_code(difference + step) for step in (-1, 0, 1)}), difference


# model parameters

def make_params(measured, run):
    corner, vdd = measured["corner"], measured["vdd"]
    tuning, in_range = measured["tuning"], measured["in_range"]
    levels = [round(fraction * vdd, 6) for fraction in TAPS]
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
    notes = (f"Measured at {corner} on the schematic netlists. Bands {run_bands} were run, and the others ({shifted}) "
             "are shifted from their measured neighbours by the mean band step. C1 holds the filter's C1, its "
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
            c3 = float(np.interp(vctrl, params.tuning_vctrl, measured["control"][band]))
            pole = measured["tracking"][band]
            codes, difference = counted_codes(params, band, code, f_ref)
            ideal = calibration.count_difference(hertz[V_HI2], hertz[V_LO2], f_ref)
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
    band = min(tuning, key=lambda b: abs(tuning[b][V_MID] - target))
    code = nearest_code(measured["ilfd_free"], tuning[band][V_MID])
    low, high = calibration.gain_counts(params, band, code, f_ref)
    return band, code, calibration.icp_code(high - low)


def release_sweep(measured, params):
    """Acquisition from V_mid at RELEASE_PHASES feedback phases a reference (design review R1)."""
    worst, unlocked, slips, highest = 0.0, 0, 0, -math.inf
    for f_ref in REFERENCES:
        band, code, icp_code = calibrated(measured, params, f_ref)
        for index in range(RELEASE_PHASES):
            found = acquire.acquire(params, band, code, icp_code, f_ref, index / RELEASE_PHASES)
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
    """Cold start of the logic around the loop model with this corner's parameters."""
    command = [sys.executable, str(ROOT / "benches" / "logic" / "run.py"), "--case", "normal_start", "--params",
               str(params_path), "--ref-mhz", ",".join(f"{f / 1e6:g}" for f in REFERENCES),
               "--folder", str(folder / "logic")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith("logic:"):
            log(line)
    found = re.search(r"^lock_time_us = ([0-9.eE+-]+)$", done.stdout, re.M)
    if done.returncode or not found:
        raise ngspice.SimulationError(f"the logic's normal start gave no lock time (exit {done.returncode}): "
                                      f"{done.stderr.strip()[-400:]}")
    return float(found.group(1))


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


def loop_bench(folder, includes, vdd, corner):
    # The transistor loop and its comparison with the model go here, built from benches/loop.py.
    raise ngspice.SimulationError("the loop mode of benches/pll.py is not written yet")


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
