#!/usr/bin/env python3
"""HOGARD closed-loop bench"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hogard import measure, ngspice  # noqa: E402

F_REF = 160e6
RATIO = 20
PHASE_STEP = 1e-9
STEP_TIME = 40e-9
STOP = 2e-6
CYCLES = 32
STEP = 1 / (50 * RATIO * 160e6)

# two-run form: settling run on the phase model, then reference cycles on transistors
SETTLE_STEP = 20e-12
SETTLE_STEP_TIME = 20e-9
CHECK_CYCLES = 10
CHECK_LEAD = 100e-12
# an operating point that takes longer has fallen back on a transient that may never settle
OP_TIMEOUT = 900

# VCO control node, measured by the vco bench at 643 to 829 fF over the bands (tt)
CONTROL_FF = 730.0


# forcing taps as fractions of vdd
TAPS = {"lo2": 0.13, "lo": 0.25, "mid": 0.47, "hi": 0.69, "hi2": 0.81}

# gain calibration target, K = Icp * Kvco
LOOP_GAIN = 45e-6 * 1e9
ICP_UNIT = 15e-6

PLL_PORTS = ("vdd 0 ref_in clk_out coil_p coil_n 0 en band0 band1 band2 ilfd0 ilfd1 ilfd2 ilfd3 "
             "icp0 icp1 icp2 icp3 vctrl_force vsel0 vsel1 vsel2 mon_en dcm_en dcm_tap0 dcm_tap1 "
             "dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk clk_half clk_fb fb_state0 "
             "fb_state1 clk_mon cp_hold dcm_out")


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def pin_sources(vdd, band, ilfd_code, icp_code):
    levels = {"en": 1, "vctrl_force": 0, "mon_en": 0, "dcm_en": 0, "dcm_chop": 0, "dcm_clk": 0}
    levels.update(bits("band", band, 3))
    levels.update(bits("ilfd", ilfd_code, 4))
    levels.update(bits("icp", icp_code, 4))
    levels.update(bits("vsel", 2, 3))
    levels.update(bits("dcm_tap", 0, 6))
    return "\n".join(f"vpin_{name} {name} 0 {level * vdd:g}" for name, level in levels.items())


def reference_source(vdd, edges):
    """Pad driver with 100 ps edges, rising at the given times, low in between edges."""
    if edges is None or len(edges) == 0:
        return "vref ref_src 0 0"
    edges = np.asarray(edges)
    period = 1 / F_REF
    falls = np.append(edges[:-1] + np.diff(edges) / 2, edges[-1] + period / 2)
    points = [(0.0, 0.0)]
    for rise, fall in zip(edges, falls):
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd), (fall - 50e-12, vdd), (fall + 50e-12, 0.0)]
    body = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    return f"vref ref_src 0 pwl({body})"


def pll_netlist(includes, vdd, presets, ref_edges=None, vcp_hold=None, model=None, release=None):
    """Whole synthesizer with its coil, 30 fF ADC pin and logic loads.

    vcp_hold, a PWL list of (time, volts), opens the loop at the pump output (vcp) for tuning
    and phase pre-runs, as the pump's own forcing switches do. With release, the first level is
    held through a bench switch that opens at that time. A hold on the VCO's own node was
    dropped because the VCO ran about 1 % fast at ss once such a hold was released, for a cause
    not traced yet. With a fitted tuning law in model, the oscillator and dividers are the
    behavioural phase model of the settling run, and the tank is left out.
    """
    if model is None:
        top = [f".include {ROOT / 'spice' / 'hogard_pll.spice'}",
               "* the coil centre tap is grounded at the package, which sets the tank at 0 V DC",
               "xcoil coil_p coil_n 0 0 hogard_coil",
               f"xpll {PLL_PORTS} hogard_pll"]
    else:
        top = [settling_top(model), f"xpll {PLL_PORTS} hogard_settle"]
    lines = [
        "HOGARD synthesizer run",
        includes,
        f"vsupply vdd 0 {vdd:g}",
        reference_source(vdd, ref_edges),
        "rref ref_src ref_in 100",
        *top,
        "cadc clk_out 0 30f",
        "* logic inputs",
        "clogic_half clk_half 0 5f",
        "clogic_fb clk_fb 0 5f",
        "clogic_state0 fb_state0 0 3f",
        "clogic_state1 fb_state1 0 3f",
        "clogic_mon clk_mon 0 3f",
        "clogic_hold cp_hold 0 3f",
        "clogic_dcm dcm_out 0 3f",
        pin_sources(vdd, presets["band"], presets["ilfd_code"], presets["icp_code"]),
        ".options method=trap",
    ]
    if model is None:
        lines += ["* kick the tank at the coil pin so start-up does not wait on numerical noise",
                  "ikick 0 coil_p pulse(0 1m 50p 20p 20p 100p 1)"]
    if vcp_hold is not None and release is None:
        points = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in vcp_hold)
        lines.append(f"vhold xpll.vcp 0 pwl({points})")
    elif vcp_hold is not None:
        # Hold vcp through a bench switch that opens at the release, so that the start-up
        # currents of the pump and the VCO's control node end in the source and not in the filter.
        lines += [f"vhold hold_src 0 {vcp_hold[0][1]:.5f}",
                  f"vrelease release 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 20e-12:.6e} 0)",
                  "shold hold_src xpll.vcp release 0 bench_switch",
                  f".model bench_switch sw(vt={vdd / 2:g} vh=0.1 ron=1 roff=1e12)"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, netlist, stop, vdd, step=STEP, tank=True, start=None):
    """Operating point, then the transient from it.

    The transient's own operating point does not converge on the whole synthesizer, while a
    plain 'op' does with source stepping, so the op's node voltages start the transient (uic).
    A closed loop starts from the operating point of its open-loop phase run (start), so that the
    ILFD and the dividers lock in the same state and the feedback meets the reference edges that
    were placed on it. Started from its own operating point, the ILFD locked in another state at ss
    and ff, and the loop was acquiring when the phase step came.
    """
    run_folder = folder / name

    # Hold the tank at its 0 V DC level, stop the ILFD ring at one node and guess the idle duty
    # monitor's latch, for the operating point only. The cross-coupled pair's DC gain, the ring's
    # balanced state and the latch otherwise defeat gmin and source stepping, and the transient
    # fallback, which follows the free-running ring, took over 20 minutes. The held ring node
    # also kicks the ring at the start of the transient.
    if start is None:
        clamp = ""
        if tank:
            clamp = ("vop_p coil_p 0 0\nvop_n coil_n 0 0\nvop_ring xpll.xilfd.ring1 0 0\n"
                     f".nodeset v(xpll.xdcm.held)=0 v(xpll.xdcm.held_n)={vdd:g}\n")
        op_deck = netlist + clamp + "\n".join([
            ".control", "set num_threads=1", "op", "wrnodev nodes.txt", "rusage time", ".endc", ".end"])
        ngspice.run(op_deck + "\n", run_folder, f"{name}_op", timeout=OP_TIMEOUT)
    else:
        run_folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(start, run_folder / "nodes.txt")

    vectors = "v(xpll.ref) v(clk_fb) i(vsupply) v(xpll.vctrl) v(ref_src)"
    if tank:
        vectors += " v(coil_p) v(coil_n)"
    tran_deck = netlist + "\n".join([
        ".include nodes.txt",
        f".tran 1p {stop:.6e} 0 {step:.6e} uic",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {vectors}",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(tran_deck, run_folder, name)
    return ngspice.read_table(run_folder / "wave.txt")


def tank(wave):
    return wave["time"], wave["v(coil_p)"] - wave["v(coil_n)"]


def frequency_at(folder, includes, vdd, presets, band, level, settle=7e-9, stop=14e-9):
    """VCO frequency with vctrl held at one level, from an operating point at that level."""
    volts = level * vdd
    trial = dict(presets, band=band)
    name = f"tune_band{band}_{round(level * 100):02d}"
    netlist = pll_netlist(includes, vdd, trial, vcp_hold=[(0.0, volts), (stop, volts)])
    wave = simulate(folder, name, netlist, stop, vdd)
    t, v = tank(wave)
    hertz = measure.frequency(t, v, 0.0, start=settle)
    print(f"band {band}: {hertz / 1e6:.1f} MHz at {volts:.3f} V", flush=True)
    return hertz


def choose_band(folder, includes, vdd, presets, target):
    """Band whose V_mid frequency is nearest the target, searched as calibration does."""
    mids = {}
    low, high = 0, 7
    while low <= high:
        band = (low + high) // 2
        mids[band] = frequency_at(folder, includes, vdd, presets, band, TAPS["mid"])
        if mids[band] < target:
            low = band + 1
        else:
            high = band - 1

    # the nearest centre is one of the two bands either side of the target
    for band in (low - 1, low):
        if 0 <= band <= 7 and band not in mids:
            mids[band] = frequency_at(folder, includes, vdd, presets, band, TAPS["mid"])
    best = min(mids, key=lambda b: abs(mids[b] - target))
    volts = np.array([TAPS["lo"], TAPS["mid"], TAPS["hi"]]) * vdd
    freqs = np.array([frequency_at(folder, includes, vdd, presets, best, TAPS["lo"]), mids[best],
                      frequency_at(folder, includes, vdd, presets, best, TAPS["hi"])])
    if not freqs[0] <= target <= freqs[2]:
        raise ngspice.SimulationError(f"{target / 1e6:.1f} MHz lies outside band {best} "
                                      f"({freqs[0] / 1e6:.1f} to {freqs[2] / 1e6:.1f} MHz)")
    return best, volts, freqs


def ilfd_deck(includes, vdd, code, stop):
    """Free-running ILFD with its bias, the tank node held at its 0 V DC level."""
    pins = {"en": 1, **bits("vsel", 2, 3)}
    sources = "\n".join(f"vpin_{name} {name} 0 {level * vdd:g}" for name, level in pins.items())
    codes = "\n".join(f"vcode_{name} {name} 0 {level * vdd:g}"
                      for name, level in bits("ilfd", code, 4).items())
    return "\n".join([
        "HOGARD ILFD free-running",
        includes,
        f"vsupply vdd 0 {vdd:g}",
        sources,
        codes,
        "xbias vdd 0 en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias",
        "* bias loads standing for the VCO and pump inputs",
        "xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6",
        "xcp_in ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=10 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "vtank tank 0 0",
        "xilfd vdd 0 tank ilfd0 ilfd1 ilfd2 ilfd3 ib_ilfd ilfd_out hogard_ilfd",
        "xdiv4 vdd 0 ilfd_out clk_fb fb_state0 fb_state1 hogard_div4",
        "* kick the ring, whose DC point is metastable without injection",
        ".ic v(xilfd.ring1)=0 v(xilfd.ring2)={:g} v(xilfd.ring3)=0 v(xilfd.ring4)={:g}".format(vdd, vdd),
        ".options method=trap",
        f".tran 1p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "save v(ilfd_out)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(ilfd_out)",
        ".endc",
        ".end",
    ]) + "\n"


def choose_ilfd_code(folder, includes, vdd, target):
    """Code whose free-running frequency, times five, is nearest the target, from two codes."""
    measured = {}
    for code in (4, 12):
        name = f"ilfd_code{code}"
        ngspice.run(ilfd_deck(includes, vdd, code, 30e-9), folder / name, name)
        wave = ngspice.read_table(folder / name / "wave.txt")
        measured[code] = measure.frequency(wave["time"], wave["v(ilfd_out)"], vdd / 2, start=10e-9)
        print(f"ILFD code {code}: {measured[code] / 1e6:.1f} MHz free-running", flush=True)

    # interpolate on log frequency, since the bias DAC steps are near-geometric
    slope = (np.log(measured[12]) - np.log(measured[4])) / 8
    if slope == 0:
        raise ngspice.SimulationError("the ILFD code does not move its frequency")
    code = 4 + (np.log(target / 5) - np.log(measured[4])) / slope
    return int(np.clip(round(code), 0, 15))


def target_vctrl(volts, freqs, target):
    fit = np.polyfit(volts, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= volts[0] - 0.05) & (roots <= volts[-1] + 0.05)]
    if roots.size != 1:
        raise ngspice.SimulationError("no single control voltage gives the target on this band")
    vctrl = float(roots[0])
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    return vctrl, kvco


def pump_code(kvco):
    return int(np.clip(round(LOOP_GAIN / kvco / ICP_UNIT - 16), 0, 15))


def settling_top(model):
    """Top level of the settling run: bias, reference divider, PFD, pump and filter on transistors,
    with the oscillator and dividers as one phase model of the tuning law fitted at this corner."""
    c0, c1, c2 = model["fit"]
    return f"""\
.subckt hogard_settle vdd vss ref_in clk_out coil_p coil_n coil_ct en
+ band0 band1 band2 ilfd0 ilfd1 ilfd2 ilfd3 icp0 icp1 icp2 icp3
+ vctrl_force vsel0 vsel1 vsel2
+ mon_en dcm_en dcm_tap0 dcm_tap1 dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk
+ clk_half clk_fb fb_state0 fb_state1 clk_mon cp_hold dcm_out
xbias vdd vss en vsel0 vsel1 vsel2 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xrefdiv vdd vss ref_in ref clk_half hogard_refdiv
xpfd vdd vss ref clk_fb up upb dn dnb cp_hold hogard_pfd
xcp vdd vss en up upb dn dnb icp0 icp1 icp2 icp3 vctrl_force vtap vlo2 vhi2 ib_cp vcp hogard_cp
xfilter vcp vctrl vss hogard_filter

* bias loads that the oscillator and the ILFD would draw
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback phase model: quadrature oscillator at f_vco / {RATIO}, amplitude held at 1
.param c0={c0:.6e} c1={c1:.6e} c2={c2:.6e}
bx vss x i = 1e-12*(-2*pi*(c0 + c1*v(vctrl,vss) + c2*v(vctrl,vss)**2)/{RATIO}*v(y,vss)
+ + 1e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(x,vss))
by vss y i = 1e-12*(2*pi*(c0 + c1*v(vctrl,vss) + c2*v(vctrl,vss)**2)/{RATIO}*v(x,vss)
+ + 1e9*(1 - v(x,vss)**2 - v(y,vss)**2)*v(y,vss))
cx x vss 1p
cy y vss 1p
ikick vss y pulse(0 10m 0 10p 10p 80p 1)
bfb fb_src vss v = v(vdd,vss)*0.5*(1 + tanh(30*v(x,vss)))
rfb fb_src clk_fb 100
cvctrl vctrl vss {model["control_ff"]:.1f}f

* wire estimates, as in the synthesizer
cwire_vcp vcp vss 5f
cwire_vctrl vctrl vss 5f
cwire_ref ref vss 8f
cwire_clk_fb clk_fb vss 12f

* unused outputs
rstate0 fb_state0 vss 1meg
rstate1 fb_state1 vss 1meg
rclk_out clk_out vss 1meg
rcoil_p coil_p vss 1meg
rcoil_n coil_n vss 1meg
rclk_mon clk_mon vss 1meg
rdcm_out dcm_out vss 1meg
.ends hogard_settle"""


def phase_run(folder, includes, vdd, presets, vctrl, stop, model=None, name="phase"):
    """Open-loop run at the preset: the feedback edges and the reference path delay."""
    probes = np.arange(3e-9, stop - 5e-9, 1 / F_REF)
    netlist = pll_netlist(includes, vdd, presets, ref_edges=probes,
                          vcp_hold=[(0.0, vctrl), (stop, vctrl)], model=model)
    step = STEP if model is None else SETTLE_STEP
    wave = simulate(folder, name, netlist, stop, vdd, step=step, tank=model is None)
    t = wave["time"]
    fb = measure.crossings(t, wave["v(clk_fb)"], vdd / 2)
    ref_pfd = measure.crossings(t, wave["v(xpll.ref)"], vdd / 2)
    if fb.size < 4 or ref_pfd.size < 2:
        raise ngspice.SimulationError("the open-loop run gave too few feedback or reference edges")

    # pair each edge at the PFD with the source edge just before it
    before = np.searchsorted(probes, ref_pfd) - 1
    paired = before >= 0
    delay = float(np.median(ref_pfd[paired] - probes[before[paired]]))
    if model is None:
        t_tank, v_tank = tank(wave)
        vco = measure.frequency(t_tank, v_tank, 0.0, start=stop - 15e-9)
    else:
        vco = RATIO * measure.frequency(t, wave["v(clk_fb)"], vdd / 2, start=stop - 15e-9)
    return fb, delay, vco, folder / name / "nodes.txt"


def reference_edges(fb, step_time, stop, earliest, lead=PHASE_STEP):
    """Reference edges at the PFD: on the open-loop feedback edges, then lead ahead from step_time.

    Until step_time the reference meets every feedback edge, so the pump stays idle and the loop
    holds its preset. At step_time the reference phase steps ahead and keeps the nominal period.
    """
    before = fb[(fb < step_time) & (fb > earliest)]
    settled = fb[(fb > step_time - 25e-9) & (fb < step_time)]
    if before.size < 3 or settled.size < 3:
        raise ngspice.SimulationError("too few feedback edges before the phase step")
    period = 1 / F_REF
    after = before[-1] + period - lead + period * np.arange(int((stop - before[-1]) / period))
    return np.concatenate([before, after])


def closed_loop(folder, includes, vdd, presets, vctrl, fb, delay, step_time, stop, lead, start,
                model=None, name="loop", hold=False):
    # the pad edge takes 50 ps to its midpoint, after the source starts at 0
    edges = reference_edges(fb, step_time, stop, delay + 60e-12, lead)
    first_led = edges[np.searchsorted(edges, step_time)]
    print(f"{name}: reference on the feedback edges until {first_led * 1e9:.2f} ns, then "
          f"{lead * 1e12:.0f} ps ahead to {stop * 1e9:.0f} ns; reference path delay "
          f"{delay * 1e12:.0f} ps", flush=True)
    release = first_led - 1e-9 if hold else None
    netlist = pll_netlist(includes, vdd, presets, ref_edges=edges - delay, model=model,
                          vcp_hold=[(0.0, vctrl)] if hold else None, release=release)
    step = STEP if model is None else SETTLE_STEP
    return simulate(folder, name, netlist, stop, vdd, step=step, tank=model is None, start=start)


def lock_figures(wave, vdd):
    """Lock error and static phase over the last reference cycles, and the supply power there."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(clk_fb)"], vdd / 2)
    t_tank, v_tank = tank(wave)
    vco = measure.crossings(t_tank, v_tank, 0.0)
    spread, mean = measure.lock_error(ref, fb, vco, CYCLES, RATIO)
    window = ref[-(CYCLES + 1):]
    power = measure.mean_power(t, -wave["i(vsupply)"], vdd, window[0], window[-1])
    return spread, mean, power


def settled_figures(wave, vdd):
    """Lock error and static phase of the settling run, whose phase model makes the feedback
    edges itself, so the count of oscillator cycles is shown by the transistor run instead."""
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(clk_fb)"], vdd / 2)
    return measure.offset_spread(ref, fb, CYCLES)


def correction_figures(wave, vdd, step_time):
    """Count and correction of the transistor run after its reference phase lead.

    The VCO cycles are counted between the feedback edges paired with the first and last
    reference edges, so the count is 20 a feedback cycle whatever phase the loop corrects.
    """
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref)"], vdd / 2)
    ref = ref[ref > step_time]
    if ref.size < CHECK_CYCLES + 1:
        raise ngspice.SimulationError("the transistor run gave too few reference edges after the lead")
    window = ref[:CHECK_CYCLES + 1]
    fb = measure.crossings(t, wave["v(clk_fb)"], vdd / 2)
    offsets = measure.edge_offsets(window, fb)
    t_tank, v_tank = tank(wave)
    vco = measure.crossings(t_tank, v_tank, 0.0)

    # count between the paired feedback edges, which move with the VCO while it corrects the lead
    made = measure.cycles_between(vco, window[0] + offsets[0], window[-1] + offsets[-1])
    vctrl = np.interp(window[[0, -1]], t, wave["v(xpll.vctrl)"])
    power = measure.mean_power(t, -wave["i(vsupply)"], vdd, window[0], window[-1])
    return made, offsets[0], offsets[-1], float(vctrl[1] - vctrl[0]), power


def presets_at_corner(folder, includes, vdd, target):
    presets = {"band": 4, "ilfd_code": 8, "icp_code": 4}
    presets["ilfd_code"] = choose_ilfd_code(folder, includes, vdd, target)
    band, volts, freqs = choose_band(folder, includes, vdd, presets, target)
    vctrl, kvco = target_vctrl(volts, freqs, target)
    presets.update(band=band, icp_code=pump_code(kvco))
    print(f"presets: band {band}, ILFD code {presets['ilfd_code']}, pump code {presets['icp_code']}, "
          f"vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)
    print(f"band = {band}")
    print(f"ilfd_code = {presets['ilfd_code']}")
    print(f"icp_code = {presets['icp_code']}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}", flush=True)
    return presets, vctrl, kvco, np.polyfit(volts, freqs, 2)[::-1]


def open_loop_preset(folder, includes, vdd, presets, vctrl, kvco, target, model=None, name="phase"):
    """Feedback edges at the preset, with the preset corrected once if the VCO reads off target."""
    fb, delay, vco, start = phase_run(folder, includes, vdd, presets, vctrl, STEP_TIME + 5e-9, model,
                                      name)
    print(f"{name}: open loop at {vctrl:.4f} V, VCO {vco / 1e6:.2f} MHz", flush=True)

    # the tuning points read the VCO a few MHz off, so correct the preset once
    if abs(vco - target) > 1e6:
        vctrl += (target - vco) / kvco
        fb, delay, vco, start = phase_run(folder, includes, vdd, presets, vctrl, STEP_TIME + 5e-9,
                                          model, name + "_corrected")
        print(f"{name}: open loop at {vctrl:.4f} V, VCO {vco / 1e6:.2f} MHz", flush=True)
    return vctrl, fb, delay, start


def whole_run(folder, includes, vdd, presets, vctrl, kvco, target):
    """The whole transistor loop from the presets, with the phase step, for the full run."""
    vctrl, fb, delay, start = open_loop_preset(folder, includes, vdd, presets, vctrl, kvco, target)
    wave = closed_loop(folder, includes, vdd, presets, vctrl, fb, delay, STEP_TIME, STOP, PHASE_STEP,
                       start)
    spread, mean, power = lock_figures(wave, vdd)
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"lock_error_ps = {spread * 1e12:.2f}")
    print(f"static_phase_ps = {mean * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")


def two_runs(folder, includes, vdd, presets, vctrl, kvco, target, fit):
    """Settling run on the fitted phase model, then reference cycles on transistors in lock."""
    model = {"fit": fit, "control_ff": CONTROL_FF}
    settle_vctrl, fb, delay, start = open_loop_preset(folder, includes, vdd, presets, vctrl, kvco,
                                                      target, model, "settle_phase")
    wave = closed_loop(folder, includes, vdd, presets, settle_vctrl, fb, delay, SETTLE_STEP_TIME, STOP,
                       PHASE_STEP, start, model, "settle")
    spread, mean = settled_figures(wave, vdd)
    print(f"settling run: lock error {spread * 1e12:.2f} ps, static phase {mean * 1e12:.2f} ps", flush=True)

    # transistors from lock, with a small lead to show the sign of the correction
    vctrl, fb, delay, start = open_loop_preset(folder, includes, vdd, presets, vctrl, kvco, target)
    stop = STEP_TIME + (CHECK_CYCLES + 1.5) / F_REF
    wave = closed_loop(folder, includes, vdd, presets, vctrl, fb, delay, STEP_TIME, stop, CHECK_LEAD,
                       start, name="transistor", hold=True)
    made, first, last, moved, power = correction_figures(wave, vdd, STEP_TIME)
    print(f"transistor run: {made} VCO cycles in {CHECK_CYCLES} reference cycles, fb - ref "
          f"{first * 1e12:.1f} ps then {last * 1e12:.1f} ps, vctrl moved {moved * 1e3:.2f} mV", flush=True)
    if made != RATIO * CHECK_CYCLES:
        raise ngspice.SimulationError(f"the transistor run made {made} VCO cycles, "
                                      f"not {RATIO * CHECK_CYCLES}")
    if not (moved > 0 and abs(last) < abs(first)):
        raise ngspice.SimulationError("the transistor run did not correct a reference lead by "
                                      "speeding up the VCO")

    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"check_offset_start_ps = {first * 1e12:.2f}")
    print(f"check_offset_end_ps = {last * 1e12:.2f}")
    print(f"check_vctrl_mv = {moved * 1e3:.2f}")
    print(f"lock_error_ps = {spread * 1e12:.2f}")
    print(f"static_phase_ps = {mean * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")


def main():
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    form = os.environ.get("HOGARD_LOOP", "two-run")
    if form not in ("two-run", "whole"):
        raise ngspice.SimulationError(f"HOGARD_LOOP is {form}, not two-run or whole")
    target = RATIO * F_REF
    start = ngspice.cpu_seconds()
    print(f"loop bench at {corner}, {form} form, target {target / 1e6:.0f} MHz", flush=True)

    presets, vctrl, kvco, fit = presets_at_corner(folder, includes, vdd, target)
    if form == "whole":
        whole_run(folder, includes, vdd, presets, vctrl, kvco, target)
    else:
        two_runs(folder, includes, vdd, presets, vctrl, kvco, target, fit)
    print(f"cpu_s = {ngspice.cpu_seconds() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
