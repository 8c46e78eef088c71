"""Tests of the two-rate chirp's phase and frequency"""

import numpy as np
import pytest

from hogard import measure
from hogard.chirp import ramp_cycles, ramp_frequency

START = 3.2e9
HOLD = 10e-9
SWITCH = 30e-9


def integrated(t, *drive):
    """Cycles by trapezoidal integration of the frequency on a fine grid."""
    grid = np.linspace(0, t, 200001)
    return np.trapezoid(ramp_frequency(grid, *drive), grid)


@pytest.mark.parametrize("fast, slow", [(10e15, 2e15), (-10e15, -2e15), (2e15, 10e15)])
def test_phase_is_the_integral_of_frequency(fast, slow):
    print(f"ramps of {fast:g} then {slow:g} Hz/s")
    drive = (START, HOLD, SWITCH, fast, slow)
    for t in (5e-9, 20e-9, 30e-9, 55e-9):
        assert ramp_cycles(t, *drive) == pytest.approx(integrated(t, *drive), abs=1e-4)


def test_frequency_at_the_corners():
    print("hold, switch and end of a rising drive")
    drive = (START, HOLD, SWITCH, 10e15, 2e15)
    assert ramp_frequency(5e-9, *drive) == pytest.approx(START)
    assert ramp_frequency(SWITCH, *drive) == pytest.approx(START + 10e15 * 20e-9)
    assert ramp_frequency(SWITCH + 10e-9, *drive) == pytest.approx(START + 200e6 + 20e6)


def test_falling_drive_falls():
    print("a falling drive ends below its start")
    drive = (START, HOLD, SWITCH, -10e15, -2e15)
    assert ramp_frequency(40e-9, *drive) == pytest.approx(START - 220e6)


def test_equal_rates_match_the_single_chirp():
    print("equal rates against hogard.measure.chirp_cycles")
    t = np.linspace(0, 60e-9, 7)
    assert ramp_cycles(t, START, HOLD, SWITCH, 3e15, 3e15) == pytest.approx(
        measure.chirp_cycles(t, START, 3e15, HOLD))


@pytest.mark.parametrize("drive", [
    (START, HOLD, 5e-9, 10e15, 2e15),
    (START, -1e-9, SWITCH, 10e15, 2e15),
    (-START, HOLD, SWITCH, 10e15, 2e15),
    (START, HOLD, SWITCH, 10e15, -2e15),
    (START, HOLD, SWITCH, np.nan, 2e15),
])
def test_garbled_drive_fails(drive):
    print(f"drive {drive}")
    with pytest.raises(ValueError):
        ramp_cycles(20e-9, *drive)
    with pytest.raises(ValueError):
        ramp_frequency(20e-9, *drive)
