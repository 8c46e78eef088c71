"""Known-answer tests of the tuning law"""

import numpy as np
import pytest

from model.tuning import PolynomialLaw, TuningLaw

POINTS = [0.234, 0.45, 0.648, 0.846, 1.044, 1.242, 1.458]


def curve(v):
    # an S-shaped law, flat at both ends, 3.2 GHz near the middle
    return 3.2e9 + 90e6 * np.tanh((np.asarray(v) - 0.85) / 0.45)


def test_law_passes_through_its_points_and_holds_a_cubic_exactly():
    cubic = lambda v: 3.1e9 + 150e6 * v + 20e6 * v ** 2 - 8e6 * v ** 3
    print("spline law of a cubic through seven points")
    law = TuningLaw(POINTS, [cubic(v) for v in POINTS])
    for v in POINTS + [0.3, 0.7, 1.3]:
        assert law.frequency(v) == pytest.approx(cubic(v), abs=1.0)
        assert law.slope(v) == pytest.approx(150e6 + 40e6 * v - 24e6 * v ** 2, rel=1e-6)


def test_law_follows_a_curve_between_its_points_and_inverts():
    law = TuningLaw(POINTS, curve(POINTS))
    dense = np.linspace(POINTS[0], POINTS[-1], 200)
    errors = [law.frequency(v) - curve(v) for v in dense]
    print(f"largest error between the points {max(map(abs, errors)) / 1e6:.3f} MHz")
    assert max(map(abs, errors)) < 0.3e6
    for hertz in (3.15e9, 3.2e9, 3.25e9):
        assert law.frequency(law.vctrl_at(hertz)) == pytest.approx(hertz, abs=1.0)


def test_law_continues_along_its_end_tangents():
    law = TuningLaw(POINTS, curve(POINTS))
    below, above = POINTS[0] - 0.2, POINTS[-1] + 0.3
    assert law.frequency(below) == pytest.approx(law.f_low - 0.2 * law.low_slope, abs=1.0)
    assert law.frequency(above) == pytest.approx(law.f_high + 0.3 * law.high_slope, abs=1.0)
    assert law.slope(below) == law.low_slope and law.slope(above) == law.high_slope
    assert 0 < law.high_slope < law.slope(0.85) and 0 < law.low_slope < law.slope(0.85)


def test_law_refuses_points_that_do_not_rise():
    with pytest.raises(ValueError):
        TuningLaw(POINTS, curve(POINTS)[::-1])
    with pytest.raises(ValueError):
        TuningLaw(POINTS[:-1], curve(POINTS))
    with pytest.raises(ValueError):
        TuningLaw(POINTS, [np.nan] + list(curve(POINTS[1:])))
    with pytest.raises(ValueError):
        TuningLaw([0.2, 0.4, 0.6, 0.8], [3.10e9, 3.20e9, 3.201e9, 3.30e9])


def test_local_polynomial_passes_through_the_law_at_its_centre():
    law = TuningLaw(POINTS, curve(POINTS))
    local = law.local(0.7, 0.1, 0.55)
    assert isinstance(local, PolynomialLaw) and len(local.coefficients) == 6
    assert (local.low, local.high) == pytest.approx((0.6, 1.25))
    assert local.frequency(0.7) == pytest.approx(law.frequency(0.7), abs=1.0)
    assert local.slope(0.7) == pytest.approx(law.slope(0.7), rel=0.01)
    for v in (0.65, 0.9, 1.2):
        assert local.frequency(v) == pytest.approx(law.frequency(v), abs=0.1e6)
    with pytest.raises(ValueError):
        law.local(2.0, 0.1, 0.55)
    with pytest.raises(ValueError):
        law.local(0.7, 0.0, 0.55)


def test_polynomial_law_fits_and_moves_to_its_anchor():
    line = PolynomialLaw([0.2, 0.6, 1.0], [3.1e9, 3.16e9, 3.22e9], degree=1)
    assert line.slope(0.5) == pytest.approx(150e6, rel=1e-9)
    moved = PolynomialLaw([0.2, 0.6, 1.0], [3.1e9, 3.16e9, 3.22e9], degree=1, anchor=(0.6, 3.161e9))
    assert moved.frequency(0.6) == pytest.approx(3.161e9, abs=1.0)
    assert moved.frequency(1.0) == pytest.approx(3.221e9, abs=1.0)
