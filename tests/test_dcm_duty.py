"""Known-answer tests of the duty monitor's pin and search readings"""

import numpy as np
import pytest

from hogard.duty import reading_pct, search_code, settled_pin

PERIOD = 312.5e-12


def clock(duty, cycles, low=0.0, high=1.8, edge=40e-12, step=1e-12, drift=0.0):
    # trapezoid clock whose duty moves by drift over the whole run
    t = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(t, PERIOD)
    high_time = (duty + drift * t / t[-1]) * PERIOD
    shape = np.clip(phase / edge, 0, 1) - np.clip((phase - high_time) / edge, 0, 1)
    return t, low + (high - low) * shape


# settled pin

@pytest.mark.parametrize("duty", [0.45, 0.50, 0.55])
def test_settled_pin_reads_duty_and_mean(duty):
    print(f"pin of a {100 * duty:.0f} % trapezoid clock")
    t, v = clock(duty, 24)
    found, mean, duties, means = settled_pin(t, v, 0.9, 2e-9, 7.4e-9, 2, 5e-4, 1e-3)
    assert found == pytest.approx(duty, abs=1e-4)
    assert mean == pytest.approx(1.8 * duty, abs=1e-3)
    assert len(duties) == 2 and len(means) == 2


def test_settled_pin_mean_follows_a_lower_high_level():
    print("a clock that stops 90 mV short of the rail reads its own mean")
    t, v = clock(0.5, 24, high=1.71)
    found, mean, _, _ = settled_pin(t, v, 0.855, 2e-9, 7.4e-9, 2, 5e-4, 1e-3)
    assert found == pytest.approx(0.5, abs=1e-4)
    assert mean == pytest.approx(0.855, abs=1e-3)


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_settled_pin_fails_on_a_drifting_duty(drift):
    print(f"a duty that drifts {100 * drift:+.0f} % over the run is refused")
    t, v = clock(0.5, 24, drift=drift)
    with pytest.raises(ValueError, match="duty moves"):
        settled_pin(t, v, 0.9, 2e-9, 7.4e-9, 2, 5e-4, 1.0)


def test_settled_pin_fails_on_a_drifting_mean():
    print("a high level that sags 50 mV with a steady duty is refused")
    t, v = clock(0.5, 24)
    v = np.where(v >= 1.8, v - 0.05 * t / t[-1], v)
    with pytest.raises(ValueError, match="mean moves"):
        settled_pin(t, v, 0.9, 2e-9, 7.4e-9, 2, 5e-4, 1e-3)


def test_settled_pin_needs_two_windows_and_a_span():
    print("one window, or a span that ends first, is refused")
    t, v = clock(0.5, 24)
    with pytest.raises(ValueError):
        settled_pin(t, v, 0.9, 2e-9, 7.4e-9, 1, 5e-4, 1e-3)
    with pytest.raises(ValueError):
        settled_pin(t, v, 0.9, 7.4e-9, 2e-9, 2, 5e-4, 1e-3)


def test_settled_pin_fails_on_a_flat_pin():
    print("a pin that never crosses the level is refused")
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(ValueError):
        settled_pin(t, np.zeros_like(t), 0.9, 2e-9, 7.4e-9, 2, 5e-4, 1e-3)


def test_settled_pin_fails_on_nan():
    print("a waveform with a NaN is refused")
    t, v = clock(0.5, 24)
    v[3000] = np.nan
    with pytest.raises(ValueError):
        settled_pin(t, v, 0.9, 2e-9, 7.4e-9, 2, 5e-4, 1e-3)


# search code

def test_search_code_weights_bit_zero_first():
    print("held levels give the code with bit 0 first")
    assert search_code([1.8, 0, 0, 1.8, 0, 0], 0.9) == 9
    assert search_code([0, 0, 0, 1.8, 0, 1.8], 0.9) == 40
    assert search_code([1.8, 0, 0, 0, 0, 0], 0.9) == 1
    assert search_code([0, 0, 0, 0, 0, 1.8], 0.9) == 32


def test_search_code_clips_at_the_last_tap():
    print("codes above 40 select tap 40")
    assert search_code([1.8] * 6, 0.9) == 40


def test_search_code_fails_on_missing_levels():
    print("an empty or NaN decision is refused")
    with pytest.raises(ValueError):
        search_code([], 0.9)
    with pytest.raises(ValueError):
        search_code([1.8, np.nan, 0, 0, 0, 0], 0.9)


# reading

def test_reading_places_each_flip_half_a_tap_above_its_code():
    print("codes 9 and 9 read 44.75 %, 8 and 11 read 45.0 %")
    assert reading_pct([9, 9]) == pytest.approx(44.75)
    assert reading_pct([8, 11]) == pytest.approx(45.0)
    assert reading_pct([11, 8]) == pytest.approx(45.0)
    assert reading_pct([0, 40]) == pytest.approx(50.25)


def test_reading_fails_on_bad_codes():
    print("one code, a code past the ladder or a fraction is refused")
    with pytest.raises(ValueError):
        reading_pct([9])
    with pytest.raises(ValueError):
        reading_pct([9, 41])
    with pytest.raises(ValueError):
        reading_pct([9, 2.5])
