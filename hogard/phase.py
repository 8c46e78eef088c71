"""Phase-step, correction and control-lag measurements of the loop"""

import numpy as np

from hogard import measure


def step_offsets(ref_edges, fb_edges, start=None):
    """Reference edges from start on, and the nearest feedback edge less each of them."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if start is not None:
        ref_edges = ref_edges[ref_edges >= start]
    return ref_edges, measure.edge_offsets(ref_edges, fb_edges)


def largest_difference(ref_edges, first, second, step, tolerance=1e-12):
    """Largest difference of two offset lists taken at the same reference edges, as a percentage of
    step, and the edge at which it falls.

    ref_edges, first and second are (edges, offsets) pairs; offsets are compared where both lists
    hold the same edge within tolerance, and at least two such edges must exist.
    """
    if not step > 0:
        raise ValueError("the step must be positive")
    edges_a, offsets_a = (np.asarray(x, dtype=float) for x in first)
    edges_b, offsets_b = (np.asarray(x, dtype=float) for x in second)
    if edges_a.shape != offsets_a.shape or edges_b.shape != offsets_b.shape:
        raise ValueError("each list needs one offset an edge")
    ref_edges = np.asarray(ref_edges, dtype=float)
    found_a = _matched(ref_edges, edges_a, tolerance)
    found_b = _matched(ref_edges, edges_b, tolerance)
    both = (found_a >= 0) & (found_b >= 0)
    if both.sum() < 2:
        raise ValueError("fewer than two reference edges hold both offsets")
    difference = np.abs(offsets_a[found_a[both]] - offsets_b[found_b[both]])
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / step), float(ref_edges[both][worst])


def _matched(ref_edges, edges, tolerance):
    """Index into edges of each reference edge, or -1 where edges holds none within tolerance."""
    if edges.size == 0:
        return np.full(ref_edges.size, -1)
    index = np.clip(np.searchsorted(edges, ref_edges), 0, edges.size - 1)
    below = np.clip(index - 1, 0, edges.size - 1)
    index = np.where(np.abs(edges[below] - ref_edges) < np.abs(edges[index] - ref_edges), below, index)
    return np.where(np.abs(edges[index] - ref_edges) <= tolerance, index, -1)


def correction(closed, opened):
    """Correction of a fb - ref offset over a window by the closed loop, less the open loop's own
    change over the same window, and that change.

    closed and opened hold the offsets at the window's reference edges, first to last. A lead of the
    reference is a positive offset, so a loop that corrects it gives a positive correction.
    """
    closed = np.asarray(closed, dtype=float)
    opened = np.asarray(opened, dtype=float)
    if closed.ndim != 1 or closed.shape != opened.shape or closed.size < 2:
        raise ValueError("closed and open offsets need the same window of at least two edges")
    if not (np.all(np.isfinite(closed)) and np.all(np.isfinite(opened))):
        raise ValueError("the offsets hold NaN or infinite values")
    drift = float(opened[-1] - opened[0])
    return float(closed[0] - closed[-1]) + drift, drift


def lagged(time, vctrl, share, lag, start=None):
    """Tuning voltage vctrl - share (vctrl - v_lag), where v_lag follows vctrl through a first-order
    lag of time constant lag from start (vctrl's first sample unless given), exactly for vctrl
    linear between samples."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the lag needs rising time samples and one vctrl a sample")
    if not lag > 0:
        raise ValueError("the lag must be positive")
    follower = np.empty_like(vctrl)
    follower[0] = vctrl[0] if start is None else start
    steps = np.diff(time)
    decay = np.exp(-steps / lag)
    slopes = np.diff(vctrl) / steps
    for index in range(steps.size):
        slope = slopes[index]
        follower[index + 1] = (vctrl[index + 1] - slope * lag
                               + (follower[index] - vctrl[index] + slope * lag) * decay[index])
    return vctrl - share * (vctrl - follower)


def group_frequency(edges, group):
    """Start and end of consecutive groups of periods between rising edges, and each group's mean
    frequency."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < group + 1 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"need more than {group} rising edges in order")
    first = edges[:-group:group]
    last = edges[group::group]
    return first, last, group / (last - first)


def fit_control_lag(time, vctrl, edges, segments, law, group=5):
    """Part of the tuning (share) that follows vctrl through a lag, and its time constant (s), from
    an oscillator's rising edges while vctrl steps between held levels.

    segments holds (start, stop) for each held level after the first. Each segment's frequency is
    read in groups of periods against its own last two groups, so that only the law's local shape
    (law, Hz against V, vectorised) enters and not its value. Returns share, lag and the rms misfit
    (Hz).
    """
    from scipy.optimize import least_squares

    first, last, hertz = group_frequency(edges, group)
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    pieces = []
    for start, stop in segments:
        inside = (first > start) & (last < stop)
        if inside.sum() < 4:
            raise ValueError(f"fewer than four groups of periods between {start:.3e} and {stop:.3e} s")
        pieces.append(inside)
    grid = np.linspace(time[0], time[-1], max(4000, int((time[-1] - time[0]) / 20e-12)))
    fine = np.interp(grid, time, vctrl)

    def misfit(values):
        tuning = lagged(grid, fine, values[0], 10.0 ** values[1])
        rate = law(tuning)
        cycles = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid))])
        model = (np.interp(last, grid, cycles) - np.interp(first, grid, cycles)) / (last - first)
        errors = []
        for inside in pieces:
            shift = np.mean(hertz[inside][-2:]) - np.mean(model[inside][-2:])
            errors.append(model[inside] + shift - hertz[inside])
        return np.concatenate(errors) / 1e6

    best = None
    for guess in (-8.7, -8.0, -7.3):
        found = least_squares(misfit, [0.1, guess], bounds=([-0.5, -9.0], [0.5, -6.7]))
        if best is None or found.cost < best.cost:
            best = found
    rms = float(np.sqrt(np.mean(misfit(best.x) ** 2))) * 1e6
    return float(best.x[0]), float(10.0 ** best.x[1]), rms


def cycles_advanced(edges, start, stop):
    """An oscillator's phase advance in cycles from start to stop, interpolated between its rising
    edges, which must bracket both instants.

    A feedback edge sits a divider latency after the oscillator edge that makes it, and where that
    latency drifts across an oscillator edge a count of edges between two feedback edges is one off,
    while the phase advance stays within a fraction of a cycle of the divider's count.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise ValueError("the oscillator needs two or more rising edges in order")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError("the window must start before it stops")
    if not (edges[0] <= start and stop < edges[-1]):
        raise ValueError("the oscillator's edges do not bracket the window")

    def phase(time):
        index = np.searchsorted(edges, time, side="right") - 1
        return index + (time - edges[index]) / (edges[index + 1] - edges[index])

    return float(phase(stop) - phase(start))
