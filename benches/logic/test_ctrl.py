"""Cases of hogard_ctrl around the loop model"""

import json
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from host import (CAL, CTRL, CTRL_BIST_DUTY, CTRL_BIST_FREQ, CTRL_EN, CTRL_FORCE, CTRL_MANUAL, CTRL_SEL_SHIFT,
                  CTRL_START, DUTY, FREQ, GAIN, STATUS, STATUS_BUSY, STATUS_LOL, STATUS_REF_LOST, Host, cal_word,
                  decode_cal, decode_status)
from model import calibration
from model.params import Params
from model.tuning import TuningLaw
from plant import Clocks, Comparator, Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PARAMS_PATH = os.environ["HOGARD_PARAMS"]
REFERENCES = [float(value) * 1e6 for value in os.environ["HOGARD_REF_MHZ"].split(",")]
FIGURES = os.environ["HOGARD_FIGURES"]
SEED = int(os.environ.get("HOGARD_SEED", "0"))
FEEDBACK_PHASE = float(os.environ.get("HOGARD_FEEDBACK_PHASE", "0"))
PHASES = int(os.environ.get("HOGARD_PHASES", "1"))

NOMINAL_REFERENCE = 160e6
REFERENCE_LOW, REFERENCE_HIGH = 156e6, 164e6
LOCK_LIMIT_US = 50
WAIT_LIMIT_US = 80
V_MID = 2

# outputs that must never be unknown
OUTPUTS = ("en", "band", "ilfd_code", "icp_code", "vctrl_force", "vctrl_sel", "mon_en", "dcm_en", "dcm_tap",
           "dcm_chop", "dcm_clk", "prdata", "pready", "lock", "irq")


def record(case, text, **figures):
    """Print a line and keep it for the runner's report."""
    cocotb.log.info(f"{case}: {text}")
    with open(FIGURES, "a") as handle:
        handle.write(json.dumps({"case": case, "text": text, **figures}) + "\n")


def now_us():
    return get_sim_time("ps") * 1e-6


def case_params(name):
    return Params.load(CASES / name)


async def wait_for(signal, level, limit_us):
    """Wait until signal is at level, or for limit_us; return whether it got there."""
    if int(signal.value) == level:
        return True
    edge = RisingEdge(signal) if level else signal.value_change
    deadline = get_sim_time("ps") + round(limit_us * 1e6)
    while int(signal.value) != level:
        left = deadline - get_sim_time("ps")
        if left <= 0:
            return False
        await First(edge, Timer(left, "ps"))
    return True


async def hold_resets(dut, host):
    host.idle()
    dut.por_n.value = 0
    dut.presetn.value = 0
    host.start_clock()
    await Timer(1, "ns")


async def release_resets(dut):
    await Timer(100, "ns")
    dut.por_n.value = 1
    dut.presetn.value = 1
    return now_us()


async def cold_start(dut, reference_hz, params=None, seed=0, phase=0.0):
    """Reset with the loop off, start the plant and release the resets."""
    host = Host(dut)
    await hold_resets(dut, host)
    plant = Plant(dut, params or Params.load(PARAMS_PATH), reference_hz, seed=seed, phase=phase)
    plant.start()
    start = await release_resets(dut)
    return host, plant, start


async def quiet_start(dut, reference_hz=NOMINAL_REFERENCE, monitor_ratio=None, comparator=None):
    """Reset with steady clocks and no loop model, and hold vctrl at V_mid with manual codes."""
    host = Host(dut)
    await hold_resets(dut, host)
    clocks = Clocks(dut, reference_hz, monitor_ratio=monitor_ratio, comparator=comparator)
    clocks.start()
    await release_resets(dut)
    await host.write(CTRL, CTRL_EN | CTRL_MANUAL | CTRL_FORCE | V_MID << CTRL_SEL_SHIFT | CTRL_START)
    await Timer(3, "us")
    return host, clocks


async def finish(dut, host, limit_us):
    """Wait until STATUS reads not busy; return STATUS.

    The first read waits 1 us, because a request written to CTRL takes several clk_half and pclk
    cycles to raise busy.
    """
    await Timer(1, "us")
    deadline = now_us() + limit_us
    while now_us() < deadline:
        status = await host.read(STATUS)
        if not status & STATUS_BUSY:
            return decode_status(status)
        await Timer(1, "us")
    return None


def ilfd_holds(params, band, code, taps):
    """Whether the ILFD at code holds the VCO at every tap of the band, in the model's terms."""
    law = TuningLaw(params.tuning_vctrl, params.tuning_hz[band])
    centre, half = params.ilfd_centre(code), params.ilfd_half_range(code)
    return all(abs(law.frequency(params.tap(tap)) / params.ilfd_ratio - centre) < half for tap in taps)


def sweep_window(dut):
    """First and last code of the run that the ILFD sweep passed, read inside the sequencer."""
    start = int(dut.sequencer.best_start.value)
    return start, start + int(dut.sequencer.best_length.value) - 1


def parked(dut, plant):
    """Failed calibration: loop powered, vctrl forced at V_mid and away from the rails."""
    vdd = plant.params.vdd
    return (int(dut.vctrl_force.value) == 1 and int(dut.vctrl_sel.value) == V_MID and int(dut.lock.value) == 0
            and 0.3 * vdd < plant.loop.vctrl < 0.65 * vdd)


# reset

@cocotb.test()
async def reset_values(dut):
    """Every output known under reset with no clocks, and after release with clocks running."""
    host = Host(dut)
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "clk_half", "clk_fb", "fb_state", "clk_mon",
                 "cp_hold", "dcm_out", "pclk"):
        getattr(dut, name).value = 0
    dut.por_n.value = 0
    dut.presetn.value = 0
    await Timer(1, "ns")
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown under reset without clocks: {', '.join(unknown)}"
    expected = {"en": 0, "vctrl_force": 1, "vctrl_sel": V_MID, "mon_en": 0, "dcm_en": 0, "lock": 0, "irq": 0}
    wrong = [name for name, level in expected.items() if int(getattr(dut, name).value) != level]
    assert not wrong, f"wrong under reset: {', '.join(wrong)}"

    # Run the clocks, release, and watch the outputs through the start of calibration
    host.start_clock()
    plant = Plant(dut, Params.load(PARAMS_PATH), NOMINAL_REFERENCE)
    plant.start()
    await release_resets(dut)
    checks = 0
    while now_us() < 8:
        await Timer(50, "ns")
        unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
        assert not unknown, f"unknown at {now_us():.2f} us: {', '.join(unknown)}"
        checks += 1
    plant.stop()
    record("reset_values", f"no unknown output under reset or in {checks} checks to 8 us")


# calibration

async def shift_at_release(dut, plant, cycles):
    """Move the feedback phase by cycles of clk_fb when the logic first releases vctrl."""
    await FallingEdge(dut.vctrl_force)
    plant.loop.shift_feedback(cycles)


@cocotb.test()
async def normal_start(dut):
    """Cold start at each reference: calibrate, lock within 50 us, and report STATUS and CAL.

    At each reference the start runs PHASES times, with the feedback moved at the release of vctrl
    by FEEDBACK_PHASE plus k / PHASES cycles of clk_fb, so that PHASES of 8 spreads the release over
    a whole feedback cycle in eighths.
    """
    failures = []
    slowest = None
    for reference in REFERENCES:
        for index in range(PHASES):
            shift = (FEEDBACK_PHASE + index / PHASES) % 1.0
            host, plant, start = await cold_start(dut, reference, seed=SEED)
            shifting = cocotb.start_soon(shift_at_release(dut, plant, shift)) if shift else None
            locked = await wait_for(dut.lock, 1, WAIT_LIMIT_US)
            lock_time = now_us() - start
            await Timer(1, "us")
            offset = dut.detector.drift.value.to_signed()
            status = decode_status(await host.read(STATUS))
            cal = decode_cal(await host.read(CAL))
            gain = await host.read(GAIN)
            plant.stop()
            if shifting is not None:
                shifting.cancel()
            rule = calibration.icp_code(gain)
            where = f"{reference / 1e6:g} MHz" + (f", release moved {shift:.3f} fb cycle" if shift else "")
            text = (f"{where}: lock {'at' if locked else 'not seen by'} {lock_time:.2f} us, "
                    f"band {cal['band']}, ILFD code {cal['ilfd_code']}, gain count {gain}, "
                    f"icp code {cal['icp_code']} (rule {rule}), STATUS.locked {status['locked']}, "
                    f"cal_error {status['cal_error']}, vctrl {plant.loop.vctrl:.3f} V, count offset {offset}")
            failed = (not locked or lock_time > LOCK_LIMIT_US or not status["locked"] or status["cal_error"]
                      or cal["icp_code"] != rule)
            figures = {"lock_time_us": lock_time, "reference_mhz": reference / 1e6} if locked else {}
            record("normal_start", text, start_failed=failed, **figures)
            if failed:
                failures.append(where)
            elif slowest is None or lock_time > slowest[0]:
                slowest = (lock_time, where)
    starts = len(REFERENCES) * PHASES
    if starts > 1:
        record("normal_start", f"{starts} cold starts with seed {SEED}, {len(failures)} failed"
               + (f", slowest lock {slowest[0]:.2f} us at {slowest[1]}" if slowest else ""))
    assert not failures, f"no lock within {LOCK_LIMIT_US} us, or a wrong pump code, at {'; '.join(failures)}"


@cocotb.test()
async def ilfd_exhausted(dut):
    """No ILFD code holds both outer taps, or none reaches the band: ILFD error, vctrl parked at V_mid."""
    failures = []
    for name in ("logic_ilfd_narrow.json", "logic_ilfd_short.json"):
        host, plant, _ = await cold_start(dut, NOMINAL_REFERENCE, params=case_params(name))
        status = await finish(dut, host, 45) or decode_status(await host.read(STATUS))
        await Timer(1, "us")
        ok = status["cal_error"] == 2 and not status["busy"] and parked(dut, plant)
        record("ilfd_exhausted", f"{name}: cal_error {status['cal_error']}, busy {status['busy']}, "
               f"lock {int(dut.lock.value)}, vctrl {plant.loop.vctrl:.3f} V {'forced' if int(dut.vctrl_force.value) else 'free'}")
        plant.stop()
        if not ok:
            failures.append(name)
    assert not failures, f"no ILFD error with vctrl parked for {', '.join(failures)}"


def pulled_scale(params, band, code, side, beyond=1e-4):
    """Scale of the ILFD table that puts the VCO at V_mid just outside one lock edge of code."""
    target = TuningLaw(params.tuning_vctrl, params.tuning_hz[band]).frequency(params.tap(V_MID)) / params.ilfd_ratio
    edge = params.ilfd_lock_edges[1] if side == "upper" else params.ilfd_lock_edges[0]
    wanted = target / ((1 + edge) * (1 + beyond if side == "upper" else 1 - beyond))
    return wanted / params.ilfd_free[code]


@cocotb.test()
async def ilfd_step_tenths(dut):
    """The ILFD table moved across one 5 % code step in tenths, and two positions that leave a code
    pulled 0.01 % beyond a lock edge: a code that holds V_lo' and V_hi' is kept every time.

    Each position runs at one of two count phases, alternating, which the seed and the reference's
    starting phase set.
    """
    base = case_params("logic_dr3.json")
    phases = ((1, 0.0), (2, 0.37 / NOMINAL_REFERENCE))
    positions = [(f"step {tenth / 10:.1f}", 1.05 ** (tenth / 10)) for tenth in range(10)]
    positions += [("code 9 pulled above", pulled_scale(base, 3, 9, "upper")),
                  ("code 7 pulled below", pulled_scale(base, 3, 7, "lower"))]
    failures = []
    for index, (name, scale) in enumerate(positions):
        seed, phase = phases[index % 2]
        params = case_params("logic_dr3.json")
        params.ilfd_free = [f * scale for f in base.ilfd_free]
        host, plant, _ = await cold_start(dut, NOMINAL_REFERENCE, params=params, seed=seed, phase=phase)
        # Stop once the monitor is turned off, which the edge tests do on success or failure
        await wait_for(dut.mon_en, 1, 5)
        await wait_for(dut.mon_en, 0, 45)
        band, code = int(dut.band.value), int(dut.ilfd_code.value)
        passed = int(dut.vctrl_sel.value) == 0 and int(dut.vctrl_force.value) == 1
        holds = ilfd_holds(params, band, code, (0, 2, 4))
        swept = sweep_window(dut)
        locking = [candidate for candidate in range(16) if ilfd_holds(params, band, candidate, (2,))]
        plant.stop()
        found = (f"phase {index % 2}, sweep passed codes {swept[0]} to {swept[1]}, "
                 f"codes {locking[0]} to {locking[-1]} lock at V_mid")
        kept = (f"kept code {code} {'which holds' if holds else 'which does NOT hold'} V_lo' and V_hi' in the model"
                if passed else "no code kept (ILFD error)")
        record("ilfd_step_tenths", f"{name}: {found}, {kept}")
        if not (passed and holds):
            failures.append(name)
    assert not failures, f"calibration failed at {', '.join(failures)}"


@cocotb.test()
async def band_out_of_reach(dut):
    """3.2 GHz below band 0 and above band 7: band error, vctrl parked at V_mid."""
    failures = []
    for name in ("logic_band_low.json", "logic_band_high.json"):
        host, plant, _ = await cold_start(dut, NOMINAL_REFERENCE, params=case_params(name))
        await Timer(12, "us")
        status = decode_status(await host.read(STATUS))
        band = int(dut.band.value)
        ok = status["cal_error"] == 1 and not status["busy"] and parked(dut, plant)
        record("band_out_of_reach", f"{name}: cal_error {status['cal_error']}, band {band}, "
               f"vctrl {plant.loop.vctrl:.3f} V")
        plant.stop()
        if not ok:
            failures.append(name)
    assert not failures, f"no band error with vctrl parked for {', '.join(failures)}"


# reference loss

OUTAGES_US = (0.05, 0.3, 10.0)


async def outage(dut, host, plant, length_us):
    """Take the reference away for length_us from now, then clear STATUS; return what was seen."""
    start = plant.time()
    plant.add_outage(start + 1e-9, length_us * 1e-6)
    seen = {"lock_dropped": False, "irq": bool(int(dut.irq.value)),
            "during": f"tap {int(dut.vctrl_sel.value)}{' forced' if int(dut.vctrl_force.value) else ''}, "
                      f"band {int(dut.band.value)}, ILFD code {int(dut.ilfd_code.value)}, "
                      f"monitor {'on' if int(dut.mon_en.value) else 'off'}"}

    async def watch():
        while True:
            await First(dut.lock.value_change, dut.irq.value_change)
            if not int(dut.lock.value):
                seen["lock_dropped"] = True
            if int(dut.irq.value):
                seen["irq"] = True

    watcher = cocotb.start_soon(watch())
    # A read started with the outage must complete while the reference is missing
    read_start = now_us()
    seen["status_during"] = decode_status(await host.read(STATUS))
    seen["read_us"] = now_us() - read_start
    await Timer(round(length_us * 1e6) + 500_000, "ps")
    watcher.cancel()
    seen["status"] = decode_status(await host.read(STATUS))
    await host.write(STATUS, STATUS_REF_LOST | STATUS_LOL)
    await Timer(100, "ns")
    seen["cleared"] = not int(dut.irq.value) and not decode_status(await host.read(STATUS))["ref_lost"]
    return seen


@cocotb.test()
async def ref_loss_locked(dut):
    """Outages of 50 ns, 0.3 us and 10 us in lock: lock drops, ref_lost and irq are set, APB reads complete,
    and the loop relocks with the same codes. Then the frequency self-test reads a ratio of 20."""
    host, plant, _ = await cold_start(dut, NOMINAL_REFERENCE)
    assert await wait_for(dut.lock, 1, WAIT_LIMIT_US), "no first lock"
    codes = decode_cal(await host.read(CAL))
    failures = []
    for length in OUTAGES_US:
        await Timer(2, "us")
        seen = await outage(dut, host, plant, length)
        relocked = await wait_for(dut.lock, 1, 20)
        after = decode_cal(await host.read(CAL))
        status = decode_status(await host.read(STATUS))
        cleared = seen["cleared"]
        ok = (seen["lock_dropped"] and seen["irq"] and seen["status"]["ref_lost"] and relocked
              and after == codes and not status["cal_error"] and cleared)
        record("ref_loss_locked", f"{length:g} us: lock dropped {seen['lock_dropped']}, irq {seen['irq']}, "
               f"STATUS.ref_lost {seen['status']['ref_lost']}, read in {seen['read_us'] * 1e3:.0f} ns, "
               f"relocked {relocked}, codes {'kept' if after == codes else f'changed to {after}'}, "
               f"irq cleared {cleared}")
        if not ok:
            failures.append(f"{length:g} us")

    # Frequency self-test in lock
    await host.write(CTRL, CTRL_EN | CTRL_BIST_FREQ)
    status = await finish(dut, host, 130)
    count = await host.read(FREQ)
    plant.stop()
    record("ref_loss_locked", f"frequency self-test in lock: FREQ {count}, freq_fail {status and status['freq_fail']}")
    if status is None or status["freq_fail"] or abs(count - 10240) > 1:
        failures.append("self-test in lock")
    assert not failures, f"failed after {', '.join(failures)}"


# measurement unit steps and the gain count's mode
MEASURE_IDLE, MEASURE_WINDOW, MEASURE_GUARD = 0, 3, 4
MODE_CYCLES = 1

# clk_half edges from the ILFD state that the sampler takes to the count that a window reads
SAMPLER_LATENCY = 3


def phase_at(history, time):
    """ILFD phase of the model at time, between the two records that bracket it."""
    for (t0, p0), (t1, p1) in zip(history, list(history)[1:]):
        if t0 <= time <= t1:
            return p0 + (p1 - p0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"no model record brackets {time * 1e6:.4f} us")


async def watch_gain_windows(dut, plant, windows):
    """Append the model's own ILFD cycle count over each gain window that the logic completes.

    The model runs up to a reference period ahead of the logic, so its phase is recorded at every
    clk_half edge with its own time, and read back at the edge whose ILFD state the window's two
    samples hold.
    """
    measure = dut.sequencer.measure
    history = deque(maxlen=SAMPLER_LATENCY + 6)
    edges = deque(maxlen=SAMPLER_LATENCY + 1)
    last = MEASURE_IDLE
    opened = closed = None
    while True:
        await RisingEdge(dut.clk_half)
        await ReadOnly()
        edges.append(plant.time())
        history.append((plant.loop.now, plant.loop.ilfd_phase))
        step = int(measure.step.value)
        if step == last:
            continue
        sampled = edges[0]
        if step == MEASURE_WINDOW:
            opened = phase_at(history, sampled)
        elif last == MEASURE_WINDOW and step == MEASURE_GUARD:
            closed = phase_at(history, sampled)
        elif last == MEASURE_GUARD and step == MEASURE_IDLE and int(measure.job.value) == MODE_CYCLES:
            windows.append(closed - opened)
        last = step


async def calibrate_watched(dut, outages_us=(), length_us=0.0):
    """Cold start at 160 MHz with reference outages at the given times; return what was seen."""
    host, plant, start = await cold_start(dut, NOMINAL_REFERENCE)
    windows = []
    watcher = cocotb.start_soon(watch_gain_windows(dut, plant, windows))
    seen = []
    shift = 0.0
    for at_us in outages_us:
        await Timer(round((start + at_us + shift - now_us()) * 1e6), "ps")
        seen.append(await outage(dut, host, plant, length_us))
        shift += length_us + 0.5
    locked = await wait_for(dut.lock, 1, WAIT_LIMIT_US)
    watcher.cancel()
    result = decode_cal(await host.read(CAL))
    gain = await host.read(GAIN)
    plant.stop()
    true_gain = windows[-1] - windows[-2] if len(windows) >= 2 else float("nan")
    return {"seen": seen, "locked": locked, "cal": result, "gain": gain, "true_gain": true_gain}


@cocotb.test()
async def ref_loss_calibrating(dut):
    """Outages during calibration (band search, ILFD sweep and gain counts): ref_lost and irq are set,
    APB reads complete, and the result matches the run without an outage.

    Each gain window reads the floor or the ceiling of its true ILFD count, depending on the phase at
    which it opens, so the count difference can read any whole number within 2 of its true value, and
    a run without an outage at another count phase could read any of them. The result matches when
    the band and ILFD code are the same, the gain count lies within 2 of the true difference of the
    run without an outage, and the pump code is the rule's code for the count read. The true
    difference is the model's own count over the same windows.
    """
    clean = await calibrate_watched(dut)
    reference, reference_gain, true_gain = clean["cal"], clean["gain"], clean["true_gain"]
    failures = []
    if not clean["locked"] or not abs(reference_gain - true_gain) <= 2:
        failures.append("the run without an outage")
    record("ref_loss_calibrating", f"without an outage: {reference}, gain count {reference_gain} "
           f"against a true difference of {true_gain:.2f}, locked {clean['locked']}")

    # outage starts in the band search, the ILFD sweep and the gain count of the run above
    times = (4.0, 12.0, 24.0)
    for length in OUTAGES_US:
        found = await calibrate_watched(dut, times, length)
        for at_us, item in zip(times, found["seen"]):
            record("ref_loss_calibrating", f"{length:g} us outage from {at_us:g} us hit {item['during']}")
        flagged = all(item["status"]["ref_lost"] and item["irq"] and item["cleared"] for item in found["seen"])
        cal, gain = found["cal"], found["gain"]
        rule = calibration.icp_code(gain)
        codes = (cal["band"], cal["ilfd_code"]) == (reference["band"], reference["ilfd_code"])
        ok = (flagged and found["locked"] and codes and abs(gain - true_gain) <= 2 and cal["icp_code"] == rule)
        record("ref_loss_calibrating", f"{length:g} us outages at 4, 12 and 24 us: ref_lost and irq "
               f"{'every time' if flagged else 'NOT every time'}, locked {found['locked']}, {cal}, gain count "
               f"{gain} (own true difference {found['true_gain']:.2f}), pump code rule {rule}")
        if not ok:
            failures.append(f"{length:g} us")
    assert not failures, f"no match with {', '.join(failures)}"


@cocotb.test()
async def loss_of_lock(dut):
    """One reference edge dropped in lock: STATUS.lol and irq are set without ref_lost, and the loop
    reacquires from V_mid with the same codes.

    The loop itself rides over the missing edge, but clk_half loses a cycle, so the logic counts one
    reference period (4 ILFD cycles) more than it expects, as it would for a cycle slip. The case
    prints the lock detector's count offset just before the edge is dropped.
    """
    host, plant, _ = await cold_start(dut, NOMINAL_REFERENCE)
    assert await wait_for(dut.lock, 1, WAIT_LIMIT_US), "no first lock"
    codes = decode_cal(await host.read(CAL))
    await Timer(2, "us")
    offset = dut.detector.drift.value.to_signed()
    plant.add_outage(plant.time() + 1e-9, plant.period)
    dropped = await wait_for(dut.lock, 0, 5)
    forced = await wait_for(dut.vctrl_force, 1, 2)
    relocked = await wait_for(dut.lock, 1, 20)
    await Timer(1, "us")
    status = decode_status(await host.read(STATUS))
    after = decode_cal(await host.read(CAL))
    irq = int(dut.irq.value)
    plant.stop()
    record("loss_of_lock", f"count offset {offset} in lock: lock dropped {dropped}, vctrl forced to V_mid {forced}, "
           f"relocked {relocked}, STATUS.lol {status['lol']}, ref_lost {status['ref_lost']}, irq {irq}, "
           f"codes {'kept' if after == codes else f'changed to {after}'}")
    assert dropped and forced and relocked and status["lol"] and not status["ref_lost"] and irq and after == codes


async def count_releases(dut, plant, seen):
    """Count releases of vctrl until the monitor comes on again for a band search."""
    while "recalibrated" not in seen:
        await First(FallingEdge(dut.vctrl_force), RisingEdge(dut.mon_en))
        if int(dut.mon_en.value):
            seen["recalibrated"] = now_us()
            seen["vctrl"] = plant.loop.vctrl
        else:
            seen["releases"] += 1


# Reference step plan
# Margins are at the VCO. The band guard is three units of the band window's count, so that the logic
# picks the model's nearest band at both references.
STEP_MARGIN = 15e6
BAND_GUARD = 7.5e6
STEP_GRID = [REFERENCE_LOW + 0.5e6 * index for index in range(17)]
V_LO_TAP, V_HI_TAP = 0, 4


def band_choice(params, reference_hz):
    """Band whose frequency at V_mid is nearest 20 times the reference in the model, and the distance
    of that target from halfway to the next nearest band, Hz."""
    target = params.ilfd_ratio * params.div4_ratio * reference_hz
    errors = sorted((abs(TuningLaw(params.tuning_vctrl, hertz).frequency(params.tap(V_MID)) - target), band)
                    for band, hertz in enumerate(params.tuning_hz))
    return errors[0][1], (errors[1][0] - errors[0][0]) / 2


def nearest_band(params, reference_hz):
    """Band whose frequency at V_mid is nearest 20 times the reference, in the model."""
    return band_choice(params, reference_hz)[0]


def band_reach(params, band):
    """Band's frequencies at V_lo' and V_hi', the clamps of the loop."""
    law = TuningLaw(params.tuning_vctrl, params.tuning_hz[band])
    return law.frequency(params.tap(V_LO_TAP)), law.frequency(params.tap(V_HI_TAP))


def step_margin(params, band, start_hz, stepped_hz):
    """How far 20 times the stepped reference lies beyond the band's reach, Hz (negative if inside)."""
    bottom, top = band_reach(params, band)
    target = params.ilfd_ratio * params.div4_ratio * stepped_hz
    return target - top if stepped_hz > start_hz else bottom - target


def step_plan(params):
    """Start and stepped references in the reference range, both clear of a band boundary, whose step
    takes 20 times the reference at least STEP_MARGIN beyond the start band's reach.

    The start nearest 160 MHz is taken, then the widest margin. With no such pair, the pair of widest
    margin is returned for the case to report.
    """
    plans = []
    for start in STEP_GRID:
        band, guard = band_choice(params, start)
        if guard < BAND_GUARD:
            continue
        for stepped in STEP_GRID:
            if stepped == start or band_choice(params, stepped)[1] < BAND_GUARD:
                continue
            margin = step_margin(params, band, start, stepped)
            plans.append((margin < STEP_MARGIN, abs(start - NOMINAL_REFERENCE), -margin, start, stepped, band))
    if not plans:
        raise AssertionError("no reference in the range lies clear of a band boundary")
    ready = [plan for plan in plans if not plan[0]]
    chosen = min(ready) if ready else min(plans, key=lambda plan: plan[2])
    return chosen[3], chosen[4], chosen[5], -chosen[2]


@cocotb.test()
async def reference_step(dut):
    """The reference steps in lock beyond the reach of the locked band at V_lo' or V_hi': STATUS.lol
    and irq are set without ref_lost, the loop is released once more with the same codes, and then
    the logic calibrates again and locks at the new reference in the band nearest 20 times it at V_mid.

    The start and stepped references come from the parameter file, within 156 to 164 MHz, so that the
    step leaves the band by at least STEP_MARGIN at the VCO. A file that allows no such step fails.
    """
    params = Params.load(PARAMS_PATH)
    start_hz, stepped, planned, margin = step_plan(params)
    ratio = params.ilfd_ratio * params.div4_ratio
    if margin < STEP_MARGIN:
        problem = (f"no step within {REFERENCE_LOW / 1e6:g} to {REFERENCE_HIGH / 1e6:g} MHz leaves its band by "
                   f"{STEP_MARGIN / 1e6:g} MHz: at best {start_hz / 1e6:g} to {stepped / 1e6:g} MHz leaves band "
                   f"{planned} by {margin / 1e6:.1f} MHz")
        record("reference_step", problem)
        raise AssertionError(problem)
    host, plant, _ = await cold_start(dut, start_hz, params=params)
    assert await wait_for(dut.lock, 1, WAIT_LIMIT_US), f"no first lock at {start_hz / 1e6:g} MHz"
    codes = decode_cal(await host.read(CAL))
    margin = step_margin(params, codes["band"], start_hz, stepped)
    bottom, top = band_reach(params, codes["band"])
    reach = (f"band {codes['band']} at {start_hz / 1e6:g} MHz reaches "
             + (f"{top / 1e6:.1f} MHz at V_hi'" if stepped > start_hz else f"{bottom / 1e6:.1f} MHz at V_lo'")
             + f" against {ratio * stepped / 1e6:.0f} MHz after the step to {stepped / 1e6:g} MHz")
    if margin < STEP_MARGIN:
        problem = f"{reach}, {margin / 1e6:.1f} MHz beyond it, so the step may not unlock the loop"
        record("reference_step", problem)
        raise AssertionError(problem)
    await Timer(2, "us")
    seen = {"releases": 0}
    watcher = cocotb.start_soon(count_releases(dut, plant, seen))
    step_us = now_us()
    plant.retune(plant.time(), stepped)
    dropped = await wait_for(dut.lock, 0, 5)
    dropped_us = now_us() - step_us
    relocked = await wait_for(dut.lock, 1, 60)
    relock_us = now_us() - step_us
    watcher.cancel()
    await Timer(1, "us")
    status = decode_status(await host.read(STATUS))
    after = decode_cal(await host.read(CAL))
    gain = await host.read(GAIN)
    irq = int(dut.irq.value)
    plant.stop()
    rule = calibration.icp_code(gain)
    recalibrated = seen.get("recalibrated")
    nearest = nearest_band(params, stepped)
    record("reference_step", f"{reach}: lock dropped {dropped} after {dropped_us:.2f} us, STATUS.lol {status['lol']}, "
           f"ref_lost {status['ref_lost']}, irq {irq}, {seen['releases']} release before calibrating again"
           + (f" at {recalibrated - step_us:.2f} us from vctrl {seen['vctrl']:.3f} V" if recalibrated
              else " (never calibrated again)")
           + f", relocked {relocked} at {relock_us:.2f} us with {after} (nearest band {nearest}), gain count {gain}, "
           f"pump code rule {rule}, cal_error {status['cal_error']}")
    assert (dropped and status["lol"] and irq and not status["ref_lost"] and seen["releases"] == 1 and recalibrated
            and relocked and status["locked"] and not status["cal_error"] and after["band"] == nearest
            and after["icp_code"] == rule), "no loss of lock, single release and new calibration"


# self-tests

@cocotb.test()
async def bist_frequency(dut):
    """Frequency self-test at VCO-to-reference ratios of 20, 19, 21 and 20.02."""
    failures = []
    for ratio in (20, 19, 21, 20.02):
        host, clocks = await quiet_start(dut, monitor_ratio=ratio)
        before = await host.read(FREQ)
        await host.write(CTRL, CTRL_EN | CTRL_MANUAL | CTRL_FORCE | V_MID << CTRL_SEL_SHIFT | CTRL_BIST_FREQ)
        status = await finish(dut, host, 130)
        count = await host.read(FREQ)
        clocks.stop()
        expected_fail = ratio != 20
        record("bist_frequency", f"ratio {clocks.monitor_ratio_exact:.5f}: FREQ {count}, "
               f"freq_fail {status and status['freq_fail']}")
        if status is None or status["freq_fail"] != expected_fail or before != 0:
            failures.append(f"{ratio:g}")
    assert not failures, f"wrong verdict at ratios {', '.join(failures)}"


@cocotb.test()
async def bist_duty(dut):
    """Duty self-test at 45, 50 and 55 %, and with a noiseless comparator offset of -15 to +15 mV."""
    failures = []
    settings = [(duty, 0.0) for duty in (45, 50, 55)]
    settings += [(duty, offset) for offset in (-15e-3, -10e-3, 10e-3, 15e-3) for duty in (45, 50, 55)]
    for duty, offset in settings:
        comparator = Comparator(duty / 100, vdd=1.8, offset=offset)
        host, clocks = await quiet_start(dut, comparator=comparator)
        before = await host.read(DUTY)
        await host.write(CTRL, CTRL_EN | CTRL_MANUAL | CTRL_FORCE | V_MID << CTRL_SEL_SHIFT | CTRL_BIST_DUTY)
        status = await finish(dut, host, 10)
        reading = 40 + 0.25 * await host.read(DUTY)
        monitor_off = not int(dut.dcm_en.value)
        clocks.stop()
        error = reading - duty
        record("bist_duty", f"{duty} % with {offset * 1e3:+.0f} mV: DUTY reads {reading:.2f} %, error {error:+.2f} %, "
               f"monitor {'off' if monitor_off else 'ON'} after")
        if status is None or abs(error) > 0.3 or not monitor_off or before != 0:
            failures.append(f"{duty} % {offset * 1e3:+.0f} mV")
    assert not failures, f"duty reading off by more than 0.3 % at {', '.join(failures)}"


# registers

@cocotb.test()
async def registers(dut):
    """Reset values, every writable field, W1C, read-only registers, manual CAL, and unused addresses."""
    host = Host(dut)
    await hold_resets(dut, host)
    clocks = Clocks(dut, NOMINAL_REFERENCE)
    clocks.start()
    await release_resets(dut)
    problems = []

    def expect(what, got, wanted):
        if got != wanted:
            problems.append(f"{what}: read {got:#06x}, expected {wanted:#06x}")

    # Reset values
    expect("CTRL after reset", await host.read(CTRL), CTRL_EN | V_MID << CTRL_SEL_SHIFT)
    for address, name in ((FREQ, "FREQ"), (DUTY, "DUTY"), (GAIN, "GAIN")):
        expect(f"{name} after reset", await host.read(address), 0)

    # CTRL fields; start and self-test bits read 0
    word = CTRL_EN | CTRL_MANUAL | CTRL_FORCE | 3 << CTRL_SEL_SHIFT
    await host.write(CTRL, word | CTRL_START)
    expect("CTRL", await host.read(CTRL), word)

    # CAL is written in manual mode only, and drives the codes once the manual start is done
    await host.write(CAL, cal_word(5, 11, 13))
    await Timer(3, "us")
    expect("CAL in manual mode", await host.read(CAL), cal_word(5, 11, 13))
    levels = (int(dut.band.value), int(dut.ilfd_code.value), int(dut.icp_code.value), int(dut.vctrl_sel.value))
    if levels != (5, 11, 13, 3):
        problems.append(f"manual codes and tap reach the outputs as {levels}, expected (5, 11, 13, 3)")
    await host.write(CTRL, CTRL_EN | CTRL_FORCE | V_MID << CTRL_SEL_SHIFT)
    await host.write(CAL, cal_word(1, 2, 3))
    await host.write(CTRL, word)
    await Timer(1, "us")
    expect("CAL written outside manual mode", await host.read(CAL), cal_word(5, 11, 13))

    # Read-only registers ignore writes
    for address, name in ((FREQ, "FREQ"), (DUTY, "DUTY"), (GAIN, "GAIN")):
        await host.write(address, 0xFFFF)
        expect(f"{name} after a write", await host.read(address), 0)

    # STATUS: lol and ref_lost are write-1-to-clear, the other bits read only
    await host.write(CTRL, word | CTRL_START)
    await Timer(3, "us")
    before = await host.read(STATUS)
    await host.write(STATUS, 0xFFFF & ~(STATUS_LOL | STATUS_REF_LOST))
    expect("STATUS after writing its read-only bits", await host.read(STATUS), before)

    # Unused addresses read 0 and change nothing
    snapshot = [await host.read(address) for address in (CTRL, STATUS, CAL, FREQ, DUTY, GAIN)]
    for address in (0x01, 0x02, 0x03, 0x05, 0x18, 0x1C, 0x1F):
        await host.write(address, 0xFFFF)
        expect(f"unused address {address:#04x}", await host.read(address), 0)
    after = [await host.read(address) for address in (CTRL, STATUS, CAL, FREQ, DUTY, GAIN)]
    if after != snapshot:
        problems.append(f"writes to unused addresses changed the registers from {snapshot} to {after}")

    # Host reset returns the settings
    dut.presetn.value = 0
    await Timer(100, "ns")
    dut.presetn.value = 1
    expect("CTRL after a host reset", await host.read(CTRL), CTRL_EN | V_MID << CTRL_SEL_SHIFT)
    clocks.stop()
    record("registers", "every register checked" if not problems else f"{len(problems)} problems: {'; '.join(problems)}")
    assert not problems, "; ".join(problems)
