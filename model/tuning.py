"""VCO tuning law of one band"""

import bisect

import numpy as np
from scipy.interpolate import CubicSpline


def checked_points(vctrl, hertz):
    vctrl = np.asarray(vctrl, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if vctrl.shape != hertz.shape or vctrl.ndim != 1 or vctrl.size < 2:
        raise ValueError("a tuning law needs matching lists of at least two points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(hertz))):
        raise ValueError("the tuning points hold NaN or infinite values")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError("the tuning points must rise in both vctrl and frequency")
    return vctrl, hertz


class Law:
    """Frequency against vctrl between low and high, continued along the end tangents beyond them
    so that it stays monotonic where the loop may push vctrl past the clamps for a moment."""

    def _ends(self, low, high):
        self.low, self.high = float(low), float(high)
        self.f_low, self.f_high = self._inside(self.low), self._inside(self.high)
        self.low_slope, self.high_slope = self._inside_slope(self.low), self._inside_slope(self.high)
        if any(self._inside_slope(v) <= 0 for v in np.linspace(self.low, self.high, 64)):
            raise ValueError("the tuning law falls somewhere in its window")

    def frequency(self, v):
        """VCO frequency at vctrl = v, Hz."""
        if v < self.low:
            return self.f_low + self.low_slope * (v - self.low)
        if v > self.high:
            return self.f_high + self.high_slope * (v - self.high)
        return self._inside(v)

    def slope(self, v):
        """Local Kvco at vctrl = v, Hz/V."""
        if v < self.low:
            return self.low_slope
        if v > self.high:
            return self.high_slope
        return self._inside_slope(v)

    def vctrl_at(self, hertz):
        """Control voltage that gives the frequency, by bisection on the monotonic law."""
        low, high = self.low - 1.0, self.high + 1.0
        if not self.frequency(low) <= hertz <= self.frequency(high):
            raise ValueError(f"{hertz / 1e6:.1f} MHz lies far outside this band")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.frequency(middle) < hertz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class TuningLaw(Law):
    """Cubic spline with not-a-knot ends through the settled frequencies against vctrl.

    The law passes through every measured point. A single cubic fitted to the five taps missed the
    oscillator's own curve between them by up to 3.2 MHz, and its slope by up to 17 %, at ff.
    """

    def __init__(self, vctrl, hertz):
        vctrl, hertz = checked_points(vctrl, hertz)
        spline = CubicSpline(vctrl, hertz)
        self.knots = [float(v) for v in vctrl]
        self.pieces = [[float(c) for c in piece] for piece in spline.c.T]
        self._ends(vctrl[0], vctrl[-1])

    def _piece(self, v):
        index = min(max(bisect.bisect_right(self.knots, v) - 1, 0), len(self.pieces) - 1)
        return self.pieces[index], v - self.knots[index]

    def _inside(self, v):
        (c3, c2, c1, c0), x = self._piece(v)
        return ((c3 * x + c2) * x + c1) * x + c0

    def _inside_slope(self, v):
        (c3, c2, c1, _), x = self._piece(v)
        return (3 * c3 * x + 2 * c2) * x + c1

    def local(self, centre, below, above, degree=5, samples=41):
        """One polynomial in vctrl fitted to the law from centre - below to centre + above, moved to
        pass through the law at centre, for a deck that can only take a polynomial."""
        if not (below > 0 and above > 0 and self.low < centre < self.high):
            raise ValueError(f"{centre:.3f} V lies outside the tuning points, or the span is empty")
        v = np.linspace(centre - below, centre + above, samples)
        return PolynomialLaw(v, [self.frequency(x) for x in v], degree, anchor=(centre, self.frequency(centre)))


class PolynomialLaw(Law):
    """Least-squares polynomial (cubic unless given) through points of frequency against vctrl,
    moved to pass through anchor (vctrl, Hz) when one is given."""

    def __init__(self, vctrl, hertz, degree=3, anchor=None):
        vctrl, hertz = checked_points(vctrl, hertz)
        degree = min(degree, vctrl.size - 1)
        self.coefficients = [float(c) for c in np.polyfit(vctrl, hertz, degree)]
        if anchor is not None:
            self.coefficients[-1] += anchor[1] - float(np.polyval(self.coefficients, anchor[0]))
        self._ends(vctrl[0], vctrl[-1])

    def _inside(self, v):
        total = 0.0
        for c in self.coefficients:
            total = total * v + c
        return total

    def _inside_slope(self, v):
        order = len(self.coefficients) - 1
        total = 0.0
        for power, c in zip(range(order, 0, -1), self.coefficients):
            total = total * v + power * c
        return total
