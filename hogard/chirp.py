"""Two-rate chirped drive: its phase and frequency"""

import numpy as np


def _checked(start_hz, hold, switch, fast_rate, slow_rate):
    values = np.array([start_hz, hold, switch, fast_rate, slow_rate], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("chirp parameters must be finite")
    if not (start_hz > 0 and 0 <= hold <= switch):
        raise ValueError("the drive must hold a positive frequency and switch rates after the hold")
    if fast_rate * slow_rate < 0:
        raise ValueError("both ramps must run the same way")


def ramp_cycles(t, start_hz, hold, switch, fast_rate, slow_rate):
    """Drive cycles elapsed at t for a drive that holds start_hz until hold, ramps at fast_rate
    (Hz/s) until switch, then at slow_rate."""
    _checked(start_hz, hold, switch, fast_rate, slow_rate)
    t = np.asarray(t, dtype=float)
    fast = np.clip(t - hold, 0, switch - hold)
    slow = np.clip(t - switch, 0, None)
    return (start_hz * t + 0.5 * fast_rate * fast ** 2 + fast_rate * (switch - hold) * slow
            + 0.5 * slow_rate * slow ** 2)


def ramp_frequency(t, start_hz, hold, switch, fast_rate, slow_rate):
    """Instantaneous frequency of the same drive."""
    _checked(start_hz, hold, switch, fast_rate, slow_rate)
    t = np.asarray(t, dtype=float)
    return (start_hz + fast_rate * np.clip(t - hold, 0, switch - hold)
            + slow_rate * np.clip(t - switch, 0, None))

