"""Tests of the settled-frequency rule"""

import numpy as np
import pytest

from hogard.oscillator import NotSettled, frequency_trace, late_windows, settled_frequency, settling_time

STEP = 6.25e-12


def chirp(f_start, drift, stop=20e-9):
    """Sine whose frequency moves linearly by drift (Hz) over the record."""
    t = np.arange(0, stop, STEP)
    return t, np.sin(2 * np.pi * (f_start * t + 0.5 * drift / stop * t ** 2))


def test_steady_tone_reads_its_frequency():
    print("steady 3.2 GHz tone")
    t, v = chirp(3.2e9, 0.0)
    early, late = late_windows(20e-9, 4e-9)
    assert settled_frequency(t, v, 0.0, early, late) == pytest.approx(3.2e9, rel=2e-5)


def test_half_frequency_is_not_mistaken():
    print("steady 1.6 GHz tone")
    t, v = chirp(1.6e9, 0.0)
    early, late = late_windows(20e-9, 4e-9)
    assert settled_frequency(t, v, 0.0, early, late) == pytest.approx(1.6e9, rel=2e-5)


def test_small_drift_returns_the_late_window():
    print("tone drifting 4 MHz over 20 ns, windows 0.8 MHz apart")
    t, v = chirp(3.2e9, 4e6)
    early, late = late_windows(20e-9, 4e-9)
    found = settled_frequency(t, v, 0.0, early, late)

    # the late window's mean frequency sits at 18 ns, the early one's at 14 ns
    assert found == pytest.approx(3.2e9 + 4e6 * 18 / 20, abs=0.1e6)


@pytest.mark.parametrize("drift", [30e6, -30e6])
def test_drift_beyond_tolerance_fails_either_way(drift):
    print(f"tone drifting {drift / 1e6:+.0f} MHz over 20 ns")
    t, v = chirp(3.2e9, drift)
    early, late = late_windows(20e-9, 4e-9)
    with pytest.raises(NotSettled, match="MHz apart"):
        settled_frequency(t, v, 0.0, early, late)


def test_tolerance_is_honoured():
    print("2 MHz drift passes a 10 MHz tolerance and fails the 1 MHz one")
    t, v = chirp(3.2e9, 10e6)
    early, late = late_windows(20e-9, 4e-9)
    assert settled_frequency(t, v, 0.0, early, late, tolerance=10e6) > 3.2e9
    with pytest.raises(NotSettled):
        settled_frequency(t, v, 0.0, early, late)


def test_windows_must_be_in_order():
    print("swapped and overlapping windows")
    t, v = chirp(3.2e9, 0.0)
    with pytest.raises(ValueError):
        settled_frequency(t, v, 0.0, (16e-9, 20e-9), (12e-9, 16e-9))
    with pytest.raises(ValueError):
        settled_frequency(t, v, 0.0, (10e-9, 16e-9), (14e-9, 20e-9))
    with pytest.raises(ValueError):
        settled_frequency(t, v, 0.0, (12e-9, 16e-9), (16e-9, 20e-9), tolerance=0)


def test_late_windows():
    print("two 2 ns windows ending at 10 ns")
    early, late = late_windows(10e-9, 2e-9)
    assert early == pytest.approx((6e-9, 8e-9))
    assert late == pytest.approx((8e-9, 10e-9))
    with pytest.raises(ValueError):
        late_windows(3e-9, 2e-9)
    with pytest.raises(ValueError):
        late_windows(10e-9, -1e-9)


def test_missing_or_garbled_waveform_fails():
    print("empty, NaN and silent waveforms")
    early, late = late_windows(20e-9, 4e-9)
    with pytest.raises(ValueError):
        settled_frequency([], [], 0.0, early, late)
    t, v = chirp(3.2e9, 0.0)
    v[100] = np.nan
    with pytest.raises(ValueError):
        settled_frequency(t, v, 0.0, early, late)
    with pytest.raises(ValueError):
        settled_frequency(t, np.zeros_like(t) + 0.1, 0.0, early, late)

    # a record that ends before the late window
    t, v = chirp(3.2e9, 0.0, stop=14e-9)
    with pytest.raises(ValueError):
        settled_frequency(t, v, 0.0, early, late)


def test_trace_follows_a_step():
    print("tone stepping from 3.2 to 3.25 GHz at 10 ns")
    t = np.arange(0, 20e-9, STEP)
    cycles = np.where(t < 10e-9, 3.2e9 * t, 3.2e9 * 10e-9 + 3.25e9 * (t - 10e-9))
    starts, hertz = frequency_trace(t, np.sin(2 * np.pi * cycles), 0.0, 2e-9)
    assert starts[0] == pytest.approx(2e-9)
    assert hertz[np.searchsorted(starts, 4e-9)] == pytest.approx(3.2e9, rel=2e-5)
    assert hertz[-1] == pytest.approx(3.25e9, rel=2e-5)


def test_trace_needs_a_record():
    print("window longer than the record, and a zero window")
    t, v = chirp(3.2e9, 0.0, stop=3e-9)
    with pytest.raises(ValueError):
        frequency_trace(t, v, 0.0, 2e-9)
    with pytest.raises(ValueError):
        frequency_trace(t, v, 0.0, 0.0)


def test_settling_time_counts_to_the_last_window_outside():
    print("trace that comes within 1 MHz of its end at 30 ns")
    starts = np.arange(0, 100e-9, 5e-9)
    hertz = 3.2e9 + np.where(starts < 30e-9, 5e6, 0.5e6) * np.where(starts < 10e-9, 0, 1)
    hertz[-1] = 3.2e9
    assert settling_time(starts, hertz, 10e-9, 1e6) == pytest.approx(20e-9)
    assert settling_time(starts, 3.2e9 + 0 * starts, 10e-9, 1e6) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_either_side(sign):
    print(f"trace approaching from {'above' if sign > 0 else 'below'}")
    starts = np.arange(0, 50e-9, 5e-9)
    hertz = 3.2e9 + sign * 4e6 * np.exp(-starts / 10e-9)
    assert settling_time(starts, hertz, 0.0, 1e6) == pytest.approx(15e-9)


def test_settling_time_rejects_garbled_input():
    print("unequal lengths, NaN, falling starts and zero tolerance")
    starts = np.arange(0, 50e-9, 5e-9)
    hertz = 3.2e9 + 0 * starts
    with pytest.raises(ValueError):
        settling_time(starts[:-1], hertz, 0.0, 1e6)
    with pytest.raises(ValueError):
        settling_time(starts, np.where(starts > 20e-9, np.nan, hertz), 0.0, 1e6)
    with pytest.raises(ValueError):
        settling_time(starts[::-1], hertz, 0.0, 1e6)
    with pytest.raises(ValueError):
        settling_time(starts, hertz, 0.0, 0.0)
