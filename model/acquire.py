"""Acquisition from V_mid over a cycle of feedback phases"""

import copy
import math
from dataclasses import dataclass

import numpy as np

from model.loop import Loop

V_MID = 2
LOCK_PS = 10.0
LOCK_CYCLES = 64


@dataclass
class Acquisition:
    phase: float  # feedback phase moved at release, cycles of clk_fb
    lock_time: float  # release to the first of LOCK_CYCLES edges within LOCK_PS, s (nan if never)
    vctrl_low: float  # lowest vctrl after release, V
    vctrl_high: float  # highest vctrl after release, V
    slips: int  # reference cycles in the last LOCK_CYCLES with no feedback edge or two


def acquire(params, band, ilfd_code, icp_code, f_ref, phase, forced=3e-6, run=12e-6, seed=0):
    """Force V_mid until forced past the start, then release on a reference edge with the feedback
    moved by phase (cycles), as calibration leaves the loop, and follow it for run."""
    return next(acquire_phases(params, band, ilfd_code, icp_code, f_ref, (phase,), forced, run, seed))


def acquire_phases(params, band, ilfd_code, icp_code, f_ref, phases, forced=3e-6, run=12e-6, seed=0):
    """acquire at each of phases. The loop held at V_mid up to the release does not depend on the
    phase, so it runs once and each phase goes on from a copy of it."""
    loop = Loop(params, seed=seed)
    loop.set_inputs(0.0, en=1, band=band, ilfd_code=ilfd_code, icp_code=icp_code, vctrl_force=1, vctrl_sel=V_MID)
    period = 1 / f_ref
    release = params.start_time + forced
    edge = 0.5 * period
    while edge < release:
        loop.reference_edge(edge)
        loop.advance(edge)
        edge += period
    held, first = loop, edge

    # release on the first edge after the release time
    for phase in phases:
        loop, edge = copy.deepcopy(held), first
        loop.shift_feedback(phase)
        loop.set_inputs(edge, vctrl_force=0)
        references, feedback, low, high = [], [], math.inf, -math.inf
        while edge < release + run:
            loop.reference_edge(edge)
            events = loop.advance(edge)
            references.append(edge)
            feedback += [event.time for event in events if event.signal == "clk_fb"]
            low, high = min(low, loop.vctrl), max(high, loop.vctrl)
            edge += period
        yield settle(np.array(references), np.array(feedback), release, phase, low, high)


def settle(references, feedback, release, phase, low, high):
    """Lock time and slips from the edges after release."""
    if references.size < 2 * LOCK_CYCLES or feedback.size < 2:
        raise ValueError("too few edges after release to judge the acquisition")
    period = float(np.median(np.diff(references)))

    # the last reference edges may still wait for their feedback edge
    references = references[references < feedback[-1] + period / 2]
    after = np.clip(np.searchsorted(feedback, references), 1, feedback.size - 1)
    nearest = np.where(np.abs(feedback[after] - references) < np.abs(feedback[after - 1] - references),
                       feedback[after], feedback[after - 1])
    close = np.abs(nearest - references) < LOCK_PS * 1e-12

    # the lock starts at the first edge from which every edge stays close
    lock_time = math.nan
    if close[-LOCK_CYCLES:].all():
        start = close.size - np.argmin(close[::-1]) if not close.all() else 0
        lock_time = float(references[start] - release)
    tail = references[-LOCK_CYCLES - 1:]
    counts = np.histogram(feedback, bins=tail - period / 2)[0]
    return Acquisition(phase, lock_time, low, high, int(np.count_nonzero(counts != 1)))
