"""Edge, frequency, duty, lock and power measurements on sampled waveforms"""

import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _window(t, v, start, stop):
    keep = np.ones(t.size, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise ValueError("the window holds fewer than two samples")
    return t[keep], v[keep]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency over the whole periods between the first and last rising crossings."""
    t, v = _checked(t, v)
    t, v = _window(t, v, start, stop)
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError("fewer than two rising crossings: no whole period to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, start=None, stop=None):
    """High time over period, averaged over the whole periods between rising crossings."""
    t, v = _checked(t, v)
    t, v = _window(t, v, start, stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings: no whole period to measure")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inside.size != rises.size - 1:
        raise ValueError("rising and falling crossings do not alternate")
    return float(np.sum(inside - rises[:-1]) / (rises[-1] - rises[0]))


def period_mean(t, v, level, start=None, stop=None):
    """Mean of v over the whole periods between the first and last rising crossings."""
    t, v = _checked(t, v)
    t, v = _window(t, v, start, stop)
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings: no whole period to measure")
    first, last = rises[0], rises[-1]
    inside = (t > first) & (t < last)
    grid = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([level], v[inside], [level]))
    return float(np.trapezoid(values, grid) / (last - first))


def transition_times(t, v, low, high, start=None, stop=None):
    """Mean rise and fall times between the low and high levels, over the edges in the window."""
    t, v = _checked(t, v)
    t, v = _window(t, v, start, stop)
    rise_low, rise_high = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    fall_high, fall_low = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    rises = _paired(rise_low, rise_high)
    falls = _paired(fall_high, fall_low)
    if rises.size == 0 or falls.size == 0:
        raise ValueError("no complete rising and falling edges in the window")
    return float(rises.mean()), float(falls.mean())


def _paired(first, second):
    # pair each crossing of the first level with the next crossing of the second
    if first.size == 0 or second.size == 0:
        return np.array([])
    index = np.searchsorted(second, first)
    keep = index < second.size
    durations = second[index[keep]] - first[keep]
    if keep.any() and np.any(np.diff(index[keep]) == 0):
        raise ValueError("edges do not alternate between the two levels")
    return durations


def tone(t, v, freq, start=None, stop=None):
    """Complex peak amplitude of the component of v at freq, over whole periods in the window."""
    t, v = _checked(t, v)
    if not freq > 0:
        raise ValueError("the frequency must be positive")
    t, v = _window(t, v, start, stop)
    periods = np.floor((t[-1] - t[0]) * freq)
    if periods < 1:
        raise ValueError("the window holds less than one period")
    end = t[0] + periods / freq
    grid = np.concatenate([t[t < end], [end]])
    values = np.interp(grid, t, v)
    basis = np.exp(-2j * np.pi * freq * grid)
    return complex(2 * np.trapezoid(values * basis, grid) / (end - t[0]))


def edge_offsets(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge less the reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1:
        raise ValueError("edge lists must be one-dimensional")
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise ValueError("too few edges to compare")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise ValueError("edge lists hold NaN or infinite values")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise ValueError("edge times must rise strictly")

    # pair each reference edge with the closest feedback edge, within half a reference period
    period = np.median(np.diff(ref_edges))
    if fb_edges.size == 1:
        pick = np.zeros(ref_edges.size, dtype=int)
    else:
        after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        before = after - 1
        pick = np.where(np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges),
                        after, before)
    offsets = fb_edges[pick] - ref_edges
    if np.any(np.abs(offsets) > period / 2):
        raise ValueError("a reference edge has no feedback edge within half a period")
    return offsets


def cycles_between(edges, start, stop):
    """Edges in [start, stop), which counts an oscillator's cycles between two instants."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional list")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise strictly")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError("the window must start before it stops")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def offset_spread(ref_edges, fb_edges, cycles=32):
    """Peak-to-peak and mean feedback-to-reference offset over the last cycles + 1 reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < cycles + 1:
        raise ValueError(f"fewer than {cycles + 1} reference edges")
    offsets = edge_offsets(ref_edges[-(cycles + 1):], fb_edges)
    return float(offsets.max() - offsets.min()), float(offsets.mean())


def lock_error(ref_edges, fb_edges, vco_edges, cycles=32, ratio=20):
    """Peak-to-peak and mean feedback-to-reference offset over the last reference cycles.

    The figure stands only where the oscillator made exactly ratio * cycles periods between
    the first and last reference edges of the window, so a slipped divider can't pass.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < cycles + 1:
        raise ValueError(f"fewer than {cycles + 1} reference edges")
    window = ref_edges[-(cycles + 1):]
    made = cycles_between(vco_edges, window[0], window[-1])
    if made != ratio * cycles:
        raise ValueError(f"the oscillator made {made} cycles in {cycles} reference cycles, "
                         f"not {ratio * cycles}")
    return offset_spread(window, fb_edges, cycles)


def chirp_cycles(t, f_start, rate, hold):
    """Input cycles elapsed at t for a drive that holds f_start until hold, then ramps at rate (Hz/s)."""
    t = np.asarray(t, dtype=float)
    ramp = np.clip(t - hold, 0, None)
    return f_start * t + 0.5 * rate * ramp ** 2


def chirp_frequency(t, f_start, rate, hold):
    """Instantaneous frequency of the same drive."""
    return f_start + rate * np.clip(np.asarray(t, dtype=float) - hold, 0, None)


def slip_time(out_edges, in_cycles, ratio, after=0.0, threshold=0.1):
    """First output edge after `after` whose phase against input/ratio has moved by more than
    threshold cycles of the output since the first edge after `after`; None while it holds.

    in_cycles holds the input cycles elapsed at each output edge. A divider locked to its input
    keeps that phase within a few hundredths of a cycle, and one slipped input cycle moves it by
    1/ratio, so a threshold of half that catches the first slip.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    in_cycles = np.asarray(in_cycles, dtype=float)
    if out_edges.ndim != 1 or out_edges.shape != in_cycles.shape:
        raise ValueError("edges and input cycles must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(out_edges)) and np.all(np.isfinite(in_cycles))):
        raise ValueError("edges or cycles hold NaN or infinite values")
    keep = out_edges > after
    if keep.sum() < 3:
        raise ValueError("fewer than three output edges to follow")
    edges, cycles = out_edges[keep], in_cycles[keep]
    phase = cycles / ratio - np.arange(edges.size)
    moved = np.nonzero(np.abs(phase - phase[0]) > threshold)[0]
    return float(edges[moved[0]]) if moved.size else None


def divided_until(out_edges, in_cycles, ratio):
    """Last output edge up to which every output period held exactly ratio input cycles."""
    out_edges = np.asarray(out_edges, dtype=float)
    in_cycles = np.asarray(in_cycles, dtype=float)
    if out_edges.ndim != 1 or out_edges.shape != in_cycles.shape or out_edges.size < 2:
        raise ValueError("need matching lists of at least two output edges and input cycles")
    if not (np.all(np.isfinite(out_edges)) and np.all(np.isfinite(in_cycles))):
        raise ValueError("edges or cycles hold NaN or infinite values")
    wrong = np.nonzero(np.abs(np.diff(in_cycles) - ratio) > 0.5)[0]
    if wrong.size == 0:
        return float(out_edges[-1])
    if wrong[0] == 0:
        raise ValueError("the first output period is already wrong")
    return float(out_edges[wrong[0]])


def spur_dbc(kvco, ripple, f_ref):
    """Reference sideband of a VCO whose control carries ripple (V peak) at f_ref, in dBc.

    Narrow-band FM: each sideband is beta/2 of the carrier, beta = Kvco * ripple / f_ref.
    """
    if not (kvco > 0 and ripple > 0 and f_ref > 0):
        raise ValueError("gain, ripple and reference frequency must be positive")
    return float(20 * np.log10(kvco * ripple / (2 * f_ref)))


def zero_by_line(x1, y1, x2, y2):
    """Where the straight line through two points crosses y = 0."""
    if y1 == y2:
        raise ValueError("the two points have the same value: no crossing")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def mean_power(t, current, voltage, start=None, stop=None):
    """Mean of current times voltage over a window, by the trapezoid rule.

    current is the current drawn from the supply (positive into the circuit)."""
    t, current = _checked(t, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    if not np.all(np.isfinite(voltage)):
        raise ValueError("the supply voltage holds NaN or infinite values")
    keep = np.ones(t.size, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if keep.sum() < 2:
        raise ValueError("the window holds fewer than two samples")
    t, power = t[keep], (current * voltage)[keep]
    return float(np.trapezoid(power, t) / (t[-1] - t[0]))
