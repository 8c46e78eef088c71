"""Charge pump figures from sampled waveforms"""

import numpy as np


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("time and value must be one-dimensional, of equal length and at least two long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def window_charge(t, current, start, stop):
    """Charge carried by current between start and stop, with the ends interpolated."""
    t, current = _series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def window_mean(t, value, start, stop):
    """Time average of value between start and stop."""
    return window_charge(t, value, start, stop) / (stop - start)


def lock_line(offsets, charges, cycles):
    """Zero-charge edge offset and charge gain from two runs at different edge offsets.

    charges are the charges of each run over the given number of reference cycles. The gain is the
    charge per cycle per unit of offset (A), positive when a later feedback edge pumps vctrl up.
    """
    (first, second), (q1, q2) = offsets, charges
    if not cycles > 0:
        raise ValueError("the window must hold at least one cycle")
    if first == second:
        raise ValueError("the two runs have the same edge offset")
    if q1 == q2:
        raise ValueError("the two runs moved the same charge: no gain")
    slope = (q2 - q1) / (second - first)
    return first - q1 / slope, slope / cycles


def gain_error_pct(gain, up_current, down_current):
    """Charge gain against the mean of the up and dn DC currents, in percent."""
    up, down = abs(up_current), abs(down_current)
    if not (up > 0 and down > 0):
        raise ValueError("both DC currents must be nonzero")
    if not np.isfinite(gain):
        raise ValueError("the gain is not finite")
    return float(100 * (gain / (0.5 * (up + down)) - 1))


def worst(values):
    """The value furthest from zero, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def dc_sweeps(log, count):
    """Columns of the 'print i(...)' tables that follow each dc sweep in an ngspice log.

    Returns one list of currents for each table, in the order printed; every table must hold count rows.
    """
    tables = []
    lines = log.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) == 3 and fields[0] == "Index" and fields[1] == "v-sweep":
            rows = []
            for row in lines[index + 2:]:
                parts = row.split()
                if len(parts) != 3 or not parts[0].isdigit():
                    break
                rows.append(float(parts[2]))
            if len(rows) != count:
                raise ValueError(f"a sweep table holds {len(rows)} rows, not {count}")
            tables.append(rows)
    return tables
