"""Synthesizer decks for the loop bench"""

import shutil
from pathlib import Path

import numpy as np

from hogard import ngspice

ROOT = Path(__file__).resolve().parents[1]
RATIO = 20
ILFD_RATIO = 5
OPTIONS = ".options method=trap klu"

# an operating point that takes longer has fallen back on a transient that may never settle
OP_TIMEOUT = 900

PORTS = ("vdd 0 ref_in clk_out coil_p coil_n 0 en band0 band1 band2 ilfd0 ilfd1 ilfd2 ilfd3 "
         "icp0 icp1 icp2 icp3 vctrl_force vsel0 vsel1 vsel2 mon_en dcm_en dcm_tap0 dcm_tap1 "
         "dcm_tap2 dcm_tap3 dcm_tap4 dcm_tap5 dcm_chop dcm_clk clk_half clk_fb fb_state0 "
         "fb_state1 clk_mon cp_hold dcm_out")

# The phase model's clk_fb ramps linearly over EDGE_TIME, longer than the largest time step, so that
# the ramp's samples lie on the line and place the edge exactly whatever the step. Kit inverters
# after it would square it up, but ngspice's truncation-error control lets their fast edge move by
# up to 8 ps with the time step, against a few hundredths of a picosecond for the ramp.
EDGE_TIME = 400e-12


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


def reference_source(vdd, edges, period):
    """Pad driver with 100 ps edges, rising at the given times and falling half a period later."""
    if edges is None or len(edges) == 0:
        return "vref ref_src 0 0"
    edges = np.asarray(edges, dtype=float)
    if np.any(np.diff(edges) < 0.6 * period) or edges[0] < 50e-12:
        raise ngspice.SimulationError("reference edges closer than 0.6 of a period, or before 50 ps")
    falls = np.append(edges[:-1] + np.diff(edges) / 2, edges[-1] + period / 2)
    points = [(0.0, 0.0)]
    for rise, fall in zip(edges, falls):
        points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd), (fall - 50e-12, vdd), (fall + 50e-12, 0.0)]
    body = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    return f"vref ref_src 0 pwl({body})"


def transistor_top(coil):
    return "\n".join([f".include {ROOT / 'spice' / 'hogard_pll.spice'}",
                      "* the coil's centre tap is grounded at the package, which sets the tank at 0 V DC",
                      coil,
                      f"xpll {PORTS} hogard_pll"])


def piecewise(x, points):
    """Expression that interpolates points (x, y) linearly and holds the end values beyond them."""
    xs, ys = zip(*points)
    if len(xs) < 2 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("a piecewise curve needs at least two points with rising x")
    text = f"{ys[-1]:.6e}"
    for (x0, y0), (x1, y1) in reversed(list(zip(points, points[1:]))):
        slope = (y1 - y0) / (x1 - x0)
        text = f"({x} < {x1:.6f} ? {y0:.6e} + {slope:.6e}*({x} - {x0:.6f}) : {text})"
    return f"({x} < {xs[0]:.6f} ? {ys[0]:.6e} : {text})"


def tuning_expression(x, law):
    """The tuning law's polynomial between its ends and its end tangents beyond them, in MHz."""
    inside = "0"
    for coefficient in law.coefficients:
        inside = f"({inside})*{x} + {coefficient / 1e6:.9e}"
    below = f"{law.f_low / 1e6:.6f} + {law.low_slope / 1e6:.6f}*({x} - {law.low:.6f})"
    above = f"{law.f_high / 1e6:.6f} + {law.high_slope / 1e6:.6f}*({x} - {law.high:.6f})"
    return f"({x} < {law.low:.6f} ? {below} : ({x} > {law.high:.6f} ? {above} : {inside}))"


def settling_top(fit):
    """Top level of the settling run: bias, reference divider, PFD, pump and filter on transistors,
    with the oscillator and dividers as a phase model fitted at the corner.

    fit holds law (TuningLaw of the band), target (Hz, 20 times the reference), control (pairs of
    vctrl and farads), pole (the ILFD's tracking pole, Hz), delay (ILFD edge to clk_fb, s), share
    and lag, the part of the tuning that follows vctrl through a lag of that time constant, and
    first_edge, the time of the first clk_fb rise while the oscillator runs at the target.
    """
    law, target = fit["law"], fit["target"]
    f_ref = target / RATIO
    v = "v(vctrl,vss)"
    farads = piecewise(v, [(level, value / 1e-12) for level, value in fit["control"]])
    omega = 2 * np.pi * fit["pole"]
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

* bias loads standing for the oscillator's tail and the ILFD's reference
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1.25 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Oscillator control node as measured, its charge current sensed on a 1 pF copy of vctrl. The
* nodes that only sources drive carry 1 GOhm, since KLU can't start a node without a diagonal
* element from the operating point's node voltages.
econtrol control_copy vss vctrl vss 1
rcontrol control_copy vss 1g
vcontrol control_copy control_sense 0
ccontrol control_sense vss 1p
bcontrol vctrl vss i = i(vcontrol)*{farads}

* part of the tuning follows vctrl through the oscillator's own control path
blag vss lag i = 1e-12*(v(vctrl,vss) - v(lag,vss))/{fit['lag']:.6e}
clag lag vss 1p
btune tune vss v = v(vctrl,vss) - {fit['share']:.6f}*(v(vctrl,vss) - v(lag,vss))
rtune tune vss 1g

* oscillator frequency offset from 20 times the reference (MHz), and its phase in cycles
boffset offset vss v = {tuning_expression('v(tune,vss)', law)} - {target / 1e6:.6f}
roffset offset vss 1g
bvco vss vco i = (time > 0 ? 1e-6*v(offset,vss) : 0)
cvco vco vss 1p
rvco vco vss 1e12

* ILFD phase in its own cycles, following the oscillator's fifth through its tracking pole
bilfd vss ilfd i = 1e-12*{omega:.6e}*(v(vco,vss)/{ILFD_RATIO} - v(ilfd,vss))
cilfd ilfd vss 1p
bslip slip vss v = v(vco,vss)/{ILFD_RATIO} - v(ilfd,vss)
rslip slip vss 1g

* clk_fb: the divide-by-4 of the ILFD phase, the divider's delay later
bfb_phase fb_phase vss v = {f_ref:.9e}*(time - {fit['first_edge']:.6e}) + (v(ilfd,vss) - {fit['delay']:.6e}*{omega:.6e}*v(slip,vss))/4
rfb_phase fb_phase vss 1g
bfb fb_src vss v = v(vdd,vss)*min(1, max(0, 0.5 + sin(2*pi*v(fb_phase,vss))/{2 * np.pi * f_ref * EDGE_TIME:.6e}))
rfb fb_src clk_fb 1

* wire estimates, as in the synthesizer
cwire_vcp vcp vss 5f
cwire_vctrl vctrl vss 5f
cwire_ref ref vss 8f
cwire_clk_fb clk_fb vss 12f
cwire_up up vss 3f
cwire_upb upb vss 3f
cwire_dn dn vss 3f
cwire_dnb dnb vss 3f
cwire_vtap vtap vss 4f
cwire_ib_cp ib_cp vss 4f

* unused inputs and outputs
rband0 band0 vss 1meg
rband1 band1 vss 1meg
rband2 band2 vss 1meg
rilfd0 ilfd0 vss 1meg
rilfd1 ilfd1 vss 1meg
rilfd2 ilfd2 vss 1meg
rilfd3 ilfd3 vss 1meg
rmon_en mon_en vss 1meg
rdcm_en dcm_en vss 1meg
rdcm_tap0 dcm_tap0 vss 1meg
rdcm_tap1 dcm_tap1 vss 1meg
rdcm_tap2 dcm_tap2 vss 1meg
rdcm_tap3 dcm_tap3 vss 1meg
rdcm_tap4 dcm_tap4 vss 1meg
rdcm_tap5 dcm_tap5 vss 1meg
rdcm_chop dcm_chop vss 1meg
rdcm_clk dcm_clk vss 1meg
rcoil_ct coil_ct vss 1meg
rstate0 fb_state0 vss 1meg
rstate1 fb_state1 vss 1meg
rclk_out clk_out vss 1meg
rcoil_p coil_p vss 1meg
rcoil_n coil_n vss 1meg
rclk_mon clk_mon vss 1meg
rdcm_out dcm_out vss 1meg
.ends hogard_settle
xpll {PORTS} hogard_settle"""


def netlist(includes, vdd, presets, top, period, ref_edges=None, hold=None, release=None, tank=True):
    """The synthesizer or the settling run's top with its pins, loads and reference.

    hold (V) holds vcp through a bench-only switch, which opens at release when release is given;
    without a release it stays closed to the end, so the loop stays open. A held vcp opens the loop
    at the pump output, as the pump's own forcing switches do.
    """
    lines = [
        "HOGARD synthesizer run",
        includes,
        f"vsupply vdd 0 {vdd:g}",
        reference_source(vdd, ref_edges, period),
        "rref ref_src ref_in 100",
        top,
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
        OPTIONS,
    ]
    if tank:
        lines += ["* kick the tank at the coil pin so that start-up does not wait on numerical noise",
                  "ikick 0 coil_p pulse(0 1m 50p 20p 20p 100p 1)"]
    if hold is not None:
        control = f"vrelease release 0 {vdd:g}"
        if release is not None:
            control = f"vrelease release 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 20e-12:.6e} 0)"
        lines += ["* bench-only hold of vcp, through a switch",
                  f"vhold hold_src 0 {hold:.5f}",
                  control,
                  "rrelease release 0 1meg",
                  "shold hold_src xpll.vcp release 0 bench_switch",
                  f".model bench_switch sw(vt={vdd / 2:g} vh=0.1 ron=1 roff=1e12)"]
    return "\n".join(lines) + "\n"


def operating_point(netlist_text, folder, name, vdd, tank=True):
    """Node voltages of the operating point, written to folder/name/nodes.txt.

    The transient's own operating point does not converge on the whole synthesizer, while a plain
    'op' does with source stepping, so the op's node voltages start the transient (uic). The tank is
    held at its 0 V DC level, one ILFD ring node is held and the idle duty monitor's latch is
    guessed, for the operating point only, because the cross-coupled pair's DC gain, the ring's
    balanced state and the latch otherwise defeat gmin and source stepping. The held ring node also
    kicks the ring at the start of the transient.
    """
    clamp = ""
    if tank:
        clamp = ("vop_p coil_p 0 0\nvop_n coil_n 0 0\nvop_ring xpll.xilfd.ring1 0 0\n"
                 f".nodeset v(xpll.xdcm.held)=0 v(xpll.xdcm.held_n)={vdd:g}\n")
    deck = netlist_text + clamp + "\n".join([
        ".control", "set num_threads=1", "op", "wrnodev nodes.txt", "rusage time", ".endc", ".end"]) + "\n"
    ngspice.run(deck, Path(folder) / name, f"{name}_op", timeout=OP_TIMEOUT)
    return Path(folder) / name / "nodes.txt"


def transient(netlist_text, folder, name, stop, step, start, vectors):
    """Transient from the node voltages in start (uic), writing the vectors to wave.txt."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    if Path(start).resolve() != (run_folder / "nodes.txt").resolve():
        shutil.copyfile(start, run_folder / "nodes.txt")
    names = " ".join(vectors)
    deck = netlist_text + "\n".join([
        ".include nodes.txt",
        f".tran 1p {stop:.6e} 0 {step:.6e} uic",
        ".control",
        "set num_threads=1",
        f"save {names}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {names}",
        "rusage time",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice.run(deck, run_folder, name)
    return ngspice.read_table(run_folder / "wave.txt")
