"""Oscillator frequency over time, and once settled"""

import numpy as np

from hogard import measure


class NotSettled(ValueError):
    pass


def late_windows(stop, width):
    """The two adjacent windows of the given width that end at stop, earlier first."""
    if not (width > 0 and stop > 2 * width):
        raise ValueError(f"two windows of {width:g} s do not fit before {stop:g} s")
    return (stop - 2 * width, stop - width), (stop - width, stop)


def settled_frequency(t, v, level, early, late, tolerance=1e6):
    """Frequency in the late window, which stands only if the early window agrees within tolerance (Hz).

    early and late are (start, stop) pairs, and the early one must end before the late one begins.
    A difference larger than tolerance raises NotSettled with both readings.
    """
    if not tolerance > 0:
        raise ValueError("the tolerance must be positive")
    (early_start, early_stop), (late_start, late_stop) = early, late
    if not (early_start < early_stop <= late_start < late_stop):
        raise ValueError(f"windows {early} and {late} are not two windows in order")

    # read both windows on whole periods
    first = measure.frequency(t, v, level, start=early_start, stop=early_stop)
    second = measure.frequency(t, v, level, start=late_start, stop=late_stop)
    if abs(second - first) > tolerance:
        raise NotSettled(f"{first / 1e6:.2f} MHz at {early_start * 1e9:.1f} to {early_stop * 1e9:.1f} ns "
                         f"but {second / 1e6:.2f} MHz at {late_start * 1e9:.1f} to {late_stop * 1e9:.1f} ns, "
                         f"more than {tolerance / 1e6:g} MHz apart")
    return second


def frequency_trace(t, v, level, read):
    """Start times of consecutive windows of length read, and the frequency in each."""
    if not read > 0:
        raise ValueError("the window length must be positive")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    starts = np.arange(t[0] + read, t[-1] - read + read * 1e-6, read)
    if starts.size == 0:
        raise ValueError("the waveform is shorter than two windows")
    return starts, np.array([measure.frequency(t, v, level, start=start, stop=start + read)
                             for start in starts])


def settling_time(starts, hertz, after, tolerance):
    """Time from after until the last window whose frequency lies outside tolerance of the final one
    has ended, and zero when none does."""
    starts = np.asarray(starts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if starts.ndim != 1 or starts.shape != hertz.shape or starts.size < 2:
        raise ValueError("need matching lists of at least two window starts and frequencies")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(hertz)) and tolerance > 0):
        raise ValueError("window starts, frequencies and tolerance must be finite and the tolerance positive")
    if np.any(np.diff(starts) <= 0):
        raise ValueError("window starts must rise strictly")
    read = starts[1] - starts[0]
    outside = (starts >= after) & (np.abs(hertz - hertz[-1]) > tolerance)
    if not outside.any():
        return 0.0
    return float(starts[outside][-1] + read - after)
