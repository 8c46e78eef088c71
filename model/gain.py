"""Open-loop gain of the sampled loop"""

import math
import warnings
from dataclasses import dataclass, field

import control
import numpy as np
import scipy.linalg

RATIO = 20
ILFD_RATIO = 5


@dataclass
class OperatingPoint:
    """One lock point of the loop, in SI units."""

    band: int  # VCO band
    f_ref: float  # reference, Hz
    vctrl: float  # control voltage at lock, V
    kvco: float  # local slope of the tuning law at vctrl, Hz/V
    c3: float  # VCO control node at vctrl, F
    icp_code: int  # pump code that calibration chooses
    icp: float  # pump charge gain near lock at that code and level, A
    ilfd_pole: float  # ILFD tracking pole sqrt(fL^2 - df^2) at its output, Hz
    delay: float  # pump delay plus divider delay, s
    c1: float = 0.6e-12  # pump output to vss, with the pump's own output capacitance, F
    r2: float = 9.5e3  # zero resistor, ohm
    c2: float = 38e-12  # zero capacitor, F
    r3: float = 2e3  # pump output to the control node, ohm
    pump_branch: tuple = (0.0, 1e-7)  # pump output conductance above its corner (S) and the corner's time constant (s)
    notes: dict = field(default_factory=dict)  # where each figure came from


def plant(point):
    """State space (A, B, C) from the pump current (A) to the feedback phase (cycles).

    States: vcp, the plate of C2, vctrl, the pump branch's low-passed vcp, the VCO phase (cycles)
    and the ILFD phase (cycles of its output). The pump's measured output admittance above
    C1 is a conductance G with a high pass of time constant tau, G s tau / (1 + s tau).
    """
    conductance, tau = point.pump_branch
    c1, r2, c2, r3, c3 = point.c1, point.r2, point.c2, point.r3, point.c3
    pole = 2 * math.pi * point.ilfd_pole
    a = np.zeros((6, 6))
    a[0, 0] = -(1 / r2 + 1 / r3 + conductance) / c1
    a[0, 1] = 1 / (r2 * c1)
    a[0, 2] = 1 / (r3 * c1)
    a[0, 3] = conductance / c1
    a[1, 0], a[1, 1] = 1 / (r2 * c2), -1 / (r2 * c2)
    a[2, 0], a[2, 2] = 1 / (r3 * c3), -1 / (r3 * c3)
    a[3, 0], a[3, 3] = 1 / tau, -1 / tau
    a[4, 2] = point.kvco
    a[5, 4], a[5, 5] = pole / ILFD_RATIO, -pole
    b = np.zeros((6, 1))
    b[0, 0] = 1 / c1
    c = np.zeros((1, 6))
    c[0, 5] = ILFD_RATIO / RATIO
    return a, b, c


def continuous_gain(point, sampling=True):
    """G(f) as a function of frequency (Hz): Icp Kvco Z(s) / (N s) H_ilfd(s) exp(-s tau), with
    exp(-s T / 2) for the PFD's sampling unless sampling is False."""
    a, b, c = plant(point)
    delay = point.delay + (0.5 / point.f_ref if sampling else 0.0)
    identity = np.eye(a.shape[0])

    def gain(hertz):
        hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
        values = np.empty(hertz.size, dtype=complex)
        for index, f in enumerate(hertz):
            s = 2j * math.pi * f
            values[index] = point.icp * (c @ np.linalg.solve(s * identity - a, b))[0, 0] * np.exp(-s * delay)
        return values if values.size > 1 else values[0]

    return gain


def sampled_matrices(point):
    """The sampled loop's transition e^{AT}, input Icp T B and output C e^{A(T - tau)}, and the
    whole reference cycles m of its delay."""
    a, b, c = plant(point)
    period = 1 / point.f_ref
    whole = math.floor(point.delay / period)
    rest = point.delay - whole * period
    transition = scipy.linalg.expm(a * period)
    output = c @ scipy.linalg.expm(a * (period - rest))
    return transition, point.icp * period * b, output, whole


def sampled_system(point):
    """The loop gain per reference cycle as a discrete state space, L(z) = Icp T C e^{A(T - tau)}
    (zI - e^{AT})^{-1} B z^{-m}: the charge of cycle k enters as an impulse tau after its edges,
    and the feedback edge of cycle k + 1 + m reads the phase tau - mT before the next edge."""
    period = 1 / point.f_ref
    transition, entry, output, whole = sampled_matrices(point)
    system = control.ss(transition, entry, output, 0, dt=period)
    if whole:
        system = system * control.tf([1], [1] + [0] * whole, dt=period)
    return system


def sampled_gain(point):
    """L(e^{j 2 pi f T}) as a function of frequency (Hz), the exact sampled loop gain."""
    transition, entry, output, whole = sampled_matrices(point)
    identity = np.eye(transition.shape[0])

    # solve (zI - e^{AT}) x = B at every frequency in one stacked call
    def gain(hertz):
        hertz = np.atleast_1d(np.asarray(hertz, dtype=float))
        z = np.exp(2j * math.pi * hertz / point.f_ref)
        states = np.linalg.solve(z[:, None, None] * identity - transition,
                                 np.broadcast_to(entry, (z.size,) + entry.shape))
        values = (output @ states)[:, 0, 0] * z ** -whole
        return values if values.size > 1 else values[0]

    return gain


def crossing(gain, low=1e4, high=None, points=4000):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a gain function, from a dense
    logarithmic grid refined by bisection on |G| - 1 at the first crossing."""
    high = high or 1e9
    hertz = np.logspace(math.log10(low), math.log10(high), points)
    above = np.abs(gain(hertz)) > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ValueError("the loop gain never falls through unity")
    inside, outside = hertz[falls[0]], hertz[falls[0] + 1]
    for _ in range(60):
        middle = math.sqrt(inside * outside)
        if abs(gain(middle)) > 1:
            inside = middle
        else:
            outside = middle
    frequency = math.sqrt(inside * outside)
    return frequency, 180 + math.degrees(np.angle(gain(frequency)))


def margins(point, points=3000):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop.

    python-control's margin() reads the discrete system's frequency response on a dense grid up to
    0.45 of the reference. Its polynomial method is not used, because the two poles at z = 1 make
    it find crossings that are not there. A bisection on the sampled gain must agree.
    """
    gain = sampled_gain(point)
    omega = 2 * math.pi * np.logspace(4, math.log10(0.45 * point.f_ref), points)
    with warnings.catch_warnings():
        # margin() warns where a response has no phase crossover
        warnings.simplefilter("ignore", UserWarning)
        _, phase, _, crossover = control.margin(control.frd(gain(omega / (2 * math.pi)), omega, 1 / point.f_ref))
    name = f"band {point.band} at {point.f_ref / 1e6:.0f} MHz"
    if not (np.isfinite(phase) and np.isfinite(crossover) and crossover > 0):
        raise ValueError(f"{name}: the sampled loop has no unity-gain crossing")
    bandwidth = crossover / (2 * math.pi)
    check = crossing(gain, high=0.45 * point.f_ref)
    if abs(check[0] / bandwidth - 1) > 0.001 or abs(check[1] - phase) > 0.1:
        raise ValueError(f"{name}: margin() gives {bandwidth / 1e6:.3f} MHz and {phase:.2f} degrees, the sampled "
                         f"gain {check[0] / 1e6:.3f} MHz and {check[1]:.2f} degrees")
    return bandwidth, float(phase)
