"""Pin duty and tap-search readings of the duty-cycle monitor"""

import numpy as np

from hogard import measure

TAPS = 41
FIRST_PCT = 40.0
TAP_PCT = 0.5


def settled_pin(time, voltage, level, start, stop, windows, duty_tolerance, mean_tolerance):
    """Duty and mean voltage over [start, stop], once equal windows in it agree.

    The span is cut into equal windows, each read over its whole periods. A duty or mean that
    moves by more than its tolerance between any two windows raises ValueError, because the pin
    has not settled. Returns the duty and mean of the whole span and the figures of each window.
    """
    if windows < 2:
        raise ValueError("settling needs at least two windows")
    if not stop > start:
        raise ValueError("the span must end after it starts")
    bounds = np.linspace(start, stop, windows + 1)
    duties, means = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        duties.append(measure.duty_cycle(time, voltage, level, first, last))
        means.append(measure.period_mean(time, voltage, level, first, last))
    if np.ptp(duties) > duty_tolerance:
        raise ValueError(f"the duty moves from {100 * duties[0]:.3f} to {100 * duties[-1]:.3f} % "
                         f"over the windows, more than {100 * duty_tolerance:.3f} %")
    if np.ptp(means) > mean_tolerance:
        raise ValueError(f"the mean moves from {means[0]:.5f} to {means[-1]:.5f} V over the windows, "
                         f"more than {mean_tolerance:.5f} V")
    whole_duty = measure.duty_cycle(time, voltage, level, start, stop)
    whole_mean = measure.period_mean(time, voltage, level, start, stop)
    return whole_duty, whole_mean, duties, means


def search_code(held, level):
    """Tap code of one binary search from the held decision of each bit, bit 0 first.

    Codes above the last tap select the last tap, as the tap tree does.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size == 0 or not np.all(np.isfinite(held)):
        raise ValueError("the held decisions must be a list of finite levels")
    code = int(sum(1 << bit for bit, value in enumerate(held) if value > level))
    return min(code, TAPS - 1)


def reading_pct(codes):
    """Duty that the self-test reports from the flip codes of its two chopped searches.

    Each code is the last tap below the average, so each flip lies half a tap above it, and the
    reading is the mean of the two flips.
    """
    if len(codes) != 2:
        raise ValueError("the self-test makes exactly two searches")
    for code in codes:
        if int(code) != code or not 0 <= code < TAPS:
            raise ValueError(f"{code} is not a tap code")
    return FIRST_PCT + TAP_PCT * ((codes[0] + codes[1]) / 2 + 0.5)
