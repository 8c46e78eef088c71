"""Known-answer tests of the band and pump-code calibration rules"""

import numpy as np
import pytest

from model import calibration
from model.calibration import CODE_OFFSET, PRODUCT, THRESHOLDS, count_difference, icp_code

TAP_SPAN_V = (0.81 - 0.13) * 1.8


def test_nominal_gain_gives_code_4_and_the_target():
    difference = round(count_difference(3.2e9 + 150e6 * TAP_SPAN_V, 3.2e9, 160e6))
    assert difference == 147
    code = icp_code(difference)
    assert code == 4
    assert 15e-6 * (CODE_OFFSET + code) * 150e6 == pytest.approx(45e-6 * 1e9)


def test_code_brings_the_product_nearest_its_target():
    for difference in range(60, 260):
        products = [abs((CODE_OFFSET + code) * difference - PRODUCT) for code in range(16)]
        best = int(np.argmin(products))
        assert icp_code(difference) == best, difference


def test_loop_gain_stays_within_half_a_step_where_the_code_is_not_at_an_end():
    print("sweeping Kvco from 100 to 190 MHz/V at 160 MHz")
    for kvco in np.linspace(100e6, 190e6, 46):
        difference = round(count_difference(3.2e9 + kvco * TAP_SPAN_V, 3.2e9, 160e6))
        code = icp_code(difference)
        assert 0 < code < 15 or kvco > 180e6 or kvco < 98e6
        gain = 15e-6 * (CODE_OFFSET + code) * kvco
        assert abs(gain / 45e3 - 1) < 0.5 / (CODE_OFFSET + code) + 1 / difference


def test_thresholds_fall_and_are_whole_counts():
    assert all(isinstance(threshold, int) for threshold in THRESHOLDS)
    assert all(b < a for a, b in zip(THRESHOLDS, THRESHOLDS[1:]))
    assert len(THRESHOLDS) == 15
    assert calibration.WINDOW_REFERENCE_CYCLES == 2 * calibration.WINDOW_HALF_CYCLES


def test_ends_and_bad_counts():
    assert icp_code(10_000) == 0
    assert icp_code(0) == 15
    with pytest.raises(ValueError):
        icp_code(146.5)


def test_model_counts_give_the_ideal_difference_with_a_strong_force_buffer_and_less_with_a_weak_one():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model_loop import law, make_params

    ideal = calibration.count_difference(law(2, 0.81 * 1.8), law(2, 0.13 * 1.8), 160e6)
    low, high = calibration.gain_counts(make_params(), 2, 8, 160e6)
    assert abs(high - low - ideal) <= 1.0

    # a buffer that sinks 8 uA takes 6 us to pull C2 down to V_lo', so V_lo' counts high
    low, high = calibration.gain_counts(make_params(force_sink=8e-6), 2, 8, 160e6)
    assert high - low < ideal - 10


BAND_MIDDLES = [2976.5, 3028.6, 3078.7, 3136.3, 3203.1, 3270.3, 3331.0, 3404.3]


def middle_of(middles, called=None):
    def at_middle(band):
        if called is not None:
            called.append(band)
        return middles[band]
    return at_middle


@pytest.mark.parametrize("target, band", [(3120.0, 3), (3100.0, 2), (3108.0, 3), (3200.0, 4), (3280.0, 5),
                                          (2900.0, 0), (3500.0, 7)])
def test_kept_band_is_the_nearest(target, band):
    print(f"band kept for {target} MHz")
    assert calibration.kept_band(middle_of(BAND_MIDDLES), target, range(8)) == band


def test_kept_band_reads_few_bands():
    print("the search reads at most five of eight bands")
    called = []
    calibration.kept_band(middle_of(BAND_MIDDLES, called), 3120.0, range(8))
    assert len(set(called)) <= 5


def test_kept_band_follows_the_frequencies_not_the_numbers():
    print("bands shifted up by 60 MHz keep a lower band")
    shifted = [mhz + 60.0 for mhz in BAND_MIDDLES]
    assert calibration.kept_band(middle_of(shifted), 3120.0, range(8)) == 2


@pytest.mark.parametrize("bands", [[], [0, 2, 3], [3, 2, 1]])
def test_kept_band_needs_consecutive_bands(bands):
    print(f"bands {bands} fail")
    with pytest.raises(ValueError):
        calibration.kept_band(middle_of(BAND_MIDDLES), 3120.0, bands)
