#!/usr/bin/env python3
"""Pump bench: VCO gain, static offset, charge gain, spur, hold step and disabled current"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from hogard import corners, measure, ngspice, oscillator, pump

TEMPLATE = Path(__file__).with_suffix(".sp")

F_REF = 160e6
RATIO = 20
# the search starts from the band that held the target in the last runs at each corner
FIRST_BAND = {"tt": 3, "ss": 6, "ff": 2}
BAND_STEP = 0.58
BANDS = range(8)

# levels as fractions of vdd, and the forcing codes of the bias multiplexer for V_lo and V_hi
LEVELS = (25, 47, 69)
GAIN_TAPS = {"lo": (0.25, (1, 0, 0)), "hi": (0.69, (1, 1, 0))}
CODE = 4
SWEEP_CODES = (0, 4, 15)

# VCO gain runs, read from two late windows that must agree within 1 MHz
VCO_STEP = 6.25e-12
VCO_RUN = 6e-9
VCO_READ = 1.5e-9
VCO_KICK = 20e-3
SETTLED_HZ = 1e6

# Lock runs start at the level and run seven reference cycles. The charge is read over cycles 4
# to 7, once the R2 drop and the dump follower have settled, and the two skews put the feedback
# edge about 20 ps either side of the reference at the PFD inputs. A tight truncation tolerance
# holds the pulse widths to 0.1 ps, where the default let them scatter by 4 ps from cycle to cycle.
SKEWS = ("-60p", "-20p")
START, END = 4 / F_REF, 7 / F_REF
LOCK_STOP = END + 50e-12

# DC currents and the disabled pump: the pump and its bias alone, with static up and dn through
# the PFD's output impedance and the output held by a source
DC_DECK = """\
Pump bench DC currents
{includes}
.param up=0 dn=0 enable=1
vdd vdd 0 {{vdd}}
vcpp vcpp 0 {{vdd}}
ven en_drive 0 {{enable*vdd}}
ren en_drive en 300
vsel1 sel1 0 {{vdd}}
xbias vdd 0 en 0 sel1 0 ib_vco ib_ilfd ib_cp vtap vlo2 vhi2 hogard_bias
xvco_in ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xilfd_in ib_ilfd ib_ilfd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup up_drive 0 {{up*vdd}}
rup up_drive up 300
vupb upb_drive 0 {{(1-up)*vdd}}
rupb upb_drive upb 300
vdn dn_drive 0 {{dn*vdd}}
rdn dn_drive dn 300
vdnb dnb_drive 0 {{(1-dn)*vdd}}
rdnb dnb_drive dnb 300
{codes}
xcp vcpp 0 en up upb dn dnb icp0 icp1 icp2 icp3 0 vtap vlo2 vhi2 ib_cp vcp hogard_cp
vhold vcp 0 {off_level:.4f}

.control
set num_threads=1
alterparam up = 1
reset
dc vhold {low:.4f} {high:.4f} {step:.4f}
print i(vhold)
alterparam up = 0
alterparam dn = 1
reset
dc vhold {low:.4f} {high:.4f} {step:.4f}
print i(vhold)
alterparam dn = 0
alterparam enable = 0
reset
op
let off_pump_a = -i(vcpp)
let off_output_a = i(vhold)
print off_pump_a off_output_a
rusage time
.endc
.end
"""

# the reference stops after three cycles at V_hi, and vctrl is read 60 ns after the hold, once
# the R2 drop has gone
HOLD_STOP_REF = 18.75e-9
HOLD_RUN = 87.55e-9
HOLD_BEFORE = (12.5e-9, 18.75e-9)
HOLD_AFTER = (81.25e-9, 87.5e-9)

# the disabled pump with its output held at 0.8 V
OFF_LEVEL = 0.8


def template():
    lines = TEMPLATE.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include", ".end"))]
    return "\n".join(body)


def coil_parameter(netlist):
    # give the coil the corner's Q once the cell takes a q parameter
    match = re.search(r"^\.subckt\s+hogard_coil\b(.*)$", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ngspice.SimulationError("the netlist holds no hogard_coil")
    if re.search(r"\bq\s*=", match.group(1)):
        return f" q={corners.coil_q(os.environ['SIGNOFF_CORNER']):g}"
    return ""


def deck(title, includes, coil, control):
    body = template().replace("Xcoil coil_p coil_n 0 0 hogard_coil", "Xcoil coil_p coil_n 0 0 hogard_coil" + coil)
    return f"{title}\n{includes}\n{body}\n\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n"


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def band_params(band):
    return "\n".join(f"alterparam band{bit} = {level}" for bit, level in enumerate(bits(band, 3)))


def gain_control(band):
    # the PFD stays still while the pump is forced, which saves its edges' time steps
    steps = [band_params(band), "alterparam force = 1", "alterparam ophold = 0", f"alterparam kick = {VCO_KICK:g}",
             "alterparam refstop = 0", "alterparam fbon = 0"]
    for name, (fraction, select) in GAIN_TAPS.items():
        steps += [f"alterparam frac = {fraction}"]
        steps += [f"alterparam sel{bit} = {level}" for bit, level in enumerate(select)]
        steps += ["reset", f"tran {VCO_STEP:g} {VCO_RUN:g} {VCO_RUN - 2 * VCO_READ:g} {VCO_STEP:g}",
                  f"wrdata pump_vco_{name}.txt v(coil_p) v(coil_n) v(vctrl)", "rusage time", "destroy all"]
    return "\n".join(steps)


def code_params(code):
    return "\n".join(f"alterparam icp{bit} = {level}" for bit, level in enumerate(bits(code, 4)))


def lock_control(band, code=CODE, hold=True):
    steps = [band_params(band), code_params(code), "alterparam tank = 1"]

    # lock runs
    for level in LEVELS:
        for skew in SKEWS:
            steps += [f"echo running level 0.{level} of vdd, skew {skew}", f"alterparam frac = 0.{level}",
                      f"alterparam skew = {skew}", "reset", "option trtol=1", f"tran 1p {LOCK_STOP:g} 0 25p",
                      f"wrdata pump_l{level}.s{skew}.txt v(ref) v(fb) i(vam) v(vctrl) i(vpfd) i(vcpp)",
                      "rusage time", "destroy all"]

    if not hold:
        return "\n".join(steps) + "\nrusage time"

    # missing reference in lock at V_hi
    steps += ["echo running missing reference at level 0.69", "alterparam frac = 0.69",
              f"alterparam refstop = {HOLD_STOP_REF:g}",
              "reset", f"tran 1p {HOLD_RUN:g} 0 100p", "wrdata pump_hold.txt v(vctrl) v(hold) v(ref)",
              "rusage time", "destroy all"]

    return "\n".join(steps) + "\nrusage time"


def vco_point(folder, name):
    wave = ngspice.read_table(folder / f"pump_vco_{name}.txt")
    time = wave["time"]
    early, late = oscillator.late_windows(VCO_RUN, VCO_READ)
    try:
        hertz = oscillator.settled_frequency(time, wave["v(coil_p)"] - wave["v(coil_n)"], 0.0, early, late,
                                             SETTLED_HZ)
    except oscillator.NotSettled as error:
        raise oscillator.NotSettled(f"pump_vco_{name}: the tank has not settled, {error}") from None
    return hertz, pump.window_mean(time, wave["v(vctrl)"], late[0], late[1])


def vco_gain(folder, includes, coil):
    """Kvco of the band that holds 20 times the reference between V_lo and V_hi, and that band."""
    target = RATIO * F_REF
    band, tried = FIRST_BAND.get(os.environ["SIGNOFF_CORNER"], 3), set()
    while band in BANDS and band not in tried:
        tried.add(band)
        name = f"pump_gain_b{band}"
        ngspice.run(deck("Pump bench VCO gain", includes, coil, gain_control(band)), folder, name)
        (f_lo, v_lo), (f_hi, v_hi) = (vco_point(folder, tap) for tap in GAIN_TAPS)
        print(f"band {band}: {f_lo / 1e6:.1f} MHz at {v_lo:.3f} V, {f_hi / 1e6:.1f} MHz at {v_hi:.3f} V", flush=True)
        if f_lo <= target <= f_hi:
            return (f_hi - f_lo) / (v_hi - v_lo), band
        # jump by the band step that the plan's centre spacing implies, then walk one band at a time
        steps = round((target - 0.5 * (f_lo + f_hi)) / (BAND_STEP * (f_hi - f_lo)))
        band += steps if len(tried) == 1 and steps else (1 if target > f_hi else -1)
    raise ngspice.SimulationError(f"no band holds {target / 1e6:.0f} MHz between V_lo and V_hi")


def lock_run(folder, level, skew, vdd):
    """Edge offset, charge over the window, vctrl tone at f_ref and the PFD and pump power."""
    wave = ngspice.read_table(folder / f"pump_l{level}.s{skew}.txt")
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2)
    fb = measure.crossings(t, wave["v(fb)"], vdd / 2)
    offset = fb[fb > START][0] - ref[ref > START][0]
    charge = pump.window_charge(t, wave["i(vam)"], START, END)

    # remove the window's linear drift before taking the tone
    vctrl = wave["v(vctrl)"]
    first, last = np.interp([START, END], t, vctrl)
    ripple = vctrl - (first + (last - first) * (t - START) / (END - START))
    component = measure.tone(t, ripple, F_REF, START, END)
    powers = [measure.mean_power(t, -wave[name], vdd, START, END) for name in ("i(vpfd)", "i(vcpp)")]
    return offset, charge, component, powers


def dc_currents(folder, includes, vdd, code=CODE):
    """Current out of the held output with up and with dn held, at each level, and the disabled draw."""
    low, high = LEVELS[0] / 100 * vdd, LEVELS[-1] / 100 * vdd
    step = (high - low) / (len(LEVELS) - 1)
    codes = "\n".join(f"vicp{bit} icp{bit} 0 {level * vdd:.4f}" for bit, level in enumerate(bits(code, 4)))
    text = DC_DECK.format(includes=includes, off_level=OFF_LEVEL, low=low, high=high, step=step, codes=codes)
    log = ngspice.run(text, folder, f"pump_dc{code}")
    sweeps = pump.dc_sweeps(log, len(LEVELS))
    if len(sweeps) != 2:
        raise ngspice.SimulationError(f"pump_dc{code}: {len(sweeps)} current sweeps in the log, not 2")
    up, down = sweeps
    values = ngspice.measured(log)
    off = abs(values["off_pump_a"]) + abs(values["off_output_a"])
    return dict(zip(LEVELS, up)), dict(zip(LEVELS, down)), off


def hold_step(folder):
    wave = ngspice.read_table(folder / "pump_hold.txt")
    t, vctrl = wave["time"], wave["v(vctrl)"]
    return pump.window_mean(t, vctrl, *HOLD_AFTER) - pump.window_mean(t, vctrl, *HOLD_BEFORE)


def gain_table(folder, includes, coil, vdd, band, code):
    """Lock gain and DC currents at each level for one pump code, with the static offsets."""
    ngspice.run(deck(f"Pump bench lock runs, code {code}", includes, coil, lock_control(band, code, hold=False)),
                folder, f"pump_lock{code}")
    ups, downs, _ = dc_currents(folder, includes, vdd, code)
    cycles = round((END - START) * F_REF)
    for level in LEVELS:
        runs = [lock_run(folder, level, skew, vdd) for skew in SKEWS]
        zero, gain = pump.lock_line([run[0] for run in runs], [run[1] for run in runs], cycles)
        print(f"code {code} level 0.{level}: static offset {zero * 1e12:.1f} ps, lock gain {gain * 1e6:.1f} uA, "
              f"DC up {ups[level] * 1e6:.1f} uA, DC dn {-downs[level] * 1e6:.1f} uA, "
              f"error {pump.gain_error_pct(gain, ups[level], downs[level]):.2f} %", flush=True)
        print(f"lock_gain_ua_c{code} = {gain * 1e6:.1f}")
        print(f"dc_current_ua_c{code} = {0.5 * (ups[level] - downs[level]) * 1e6:.1f}")
        print(f"gain_error_pct_c{code} = {pump.gain_error_pct(gain, ups[level], downs[level]):.2f}")


def sweep():
    """Lock gain against DC current at codes 0, 4 and 15, a sweep outside the sign-off rows."""
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    coil = coil_parameter(os.environ["SIGNOFF_NETLIST"])
    _, band = vco_gain(folder, includes, coil)
    print(f"band = {band}")
    for code in SWEEP_CODES:
        gain_table(folder, includes, coil, vdd, band, code)
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


def main():
    folder = ngspice.bench_folder()
    includes = ngspice.bench_includes()
    vdd = float(os.environ["SIGNOFF_VDD"])
    coil = coil_parameter(os.environ["SIGNOFF_NETLIST"])

    kvco, band = vco_gain(folder, includes, coil)
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    ngspice.run(deck("Pump bench lock runs", includes, coil, lock_control(band)), folder, "pump_lock")
    ups, downs, off = dc_currents(folder, includes, vdd)

    # interpolate each level to the offset of zero net charge
    cycles = round((END - START) * F_REF)
    spurs = []
    for level in LEVELS:
        runs = [lock_run(folder, level, skew, vdd) for skew in SKEWS]
        offsets = [run[0] for run in runs]
        zero, gain = pump.lock_line(offsets, [run[1] for run in runs], cycles)
        share = (zero - offsets[0]) / (offsets[1] - offsets[0])
        ripple = abs(runs[0][2] + share * (runs[1][2] - runs[0][2]))
        spur = measure.spur_dbc(kvco, ripple, F_REF)
        spurs.append(spur)
        up, down = ups[level], downs[level]
        print(f"level 0.{level} of vdd: ripple {ripple * 1e6:.1f} uV, spur {spur:.1f} dBc", flush=True)
        print(f"static_offset_ps = {zero * 1e12:.1f}")
        print(f"lock_gain_ua = {gain * 1e6:.1f}")
        print(f"dc_up_ua = {up * 1e6:.1f}")
        print(f"dc_dn_ua = {-down * 1e6:.1f}")
        print(f"gain_error_pct = {pump.gain_error_pct(gain, up, down):.2f}")
        if level == 47:
            print(f"pfd_power_uw = {np.mean([run[3][0] for run in runs]) * 1e6:.0f}")
            print(f"cp_power_uw = {np.mean([run[3][1] for run in runs]) * 1e6:.0f}")

    print(f"spur_dbc = {max(spurs):.1f}")
    print(f"hold_step_mv = {abs(hold_step(folder)) * 1e3:.1f}")
    print(f"off_current_ua = {off * 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        sweep() if sys.argv[1:] == ["codes"] or os.environ.get("HOGARD_PUMP") == "codes" else main()
    except (ngspice.SimulationError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"pump bench failed: {error}")
