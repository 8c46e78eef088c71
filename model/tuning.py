"""VCO tuning law of one band"""

import numpy as np


class TuningLaw:
    """Cubic least-squares fit of the settled frequency against vctrl.

    Beyond the first and last measured points the law continues along its end tangent, so it
    stays monotonic where the loop may push vctrl past the clamps for a moment.
    """

    def __init__(self, vctrl, hertz, degree=3):
        vctrl = np.asarray(vctrl, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
        if vctrl.shape != hertz.shape or vctrl.size < 2:
            raise ValueError("a tuning law needs matching lists of at least two points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(hertz))):
            raise ValueError("the tuning points hold NaN or infinite values")
        if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(hertz) <= 0):
            raise ValueError("the tuning points must rise in both vctrl and frequency")
        degree = min(degree, vctrl.size - 1)
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.coefficients = [float(c) for c in np.polyfit(vctrl, hertz, degree)]
        slopes = np.polyder(np.poly1d(self.coefficients))
        self.low_slope, self.high_slope = float(slopes(self.low)), float(slopes(self.high))
        inside = np.linspace(self.low, self.high, 64)
        if np.any(slopes(inside) <= 0):
            raise ValueError("the fitted tuning law falls somewhere in its window")
        self.f_low, self.f_high = self._polynomial(self.low), self._polynomial(self.high)

    def _polynomial(self, v):
        total = 0.0
        for c in self.coefficients:
            total = total * v + c
        return total

    def frequency(self, v):
        """VCO frequency at vctrl = v, Hz."""
        if v < self.low:
            return self.f_low + self.low_slope * (v - self.low)
        if v > self.high:
            return self.f_high + self.high_slope * (v - self.high)
        return self._polynomial(v)

    def slope(self, v):
        """Local Kvco at vctrl = v, Hz/V."""
        if v < self.low:
            return self.low_slope
        if v > self.high:
            return self.high_slope
        order = len(self.coefficients) - 1
        total = 0.0
        for power, c in zip(range(order, 0, -1), self.coefficients):
            total = total * v + power * c
        return total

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
