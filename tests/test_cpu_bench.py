"""Tests of the loop bench's shared model runs"""

import importlib.util
import math
from pathlib import Path

import pytest

from model import acquire, calibration
from model.params import Params

ROOT = Path(__file__).resolve().parents[1]
PARAMS = Params.load(ROOT / "tests" / "cases" / "model_tt.json")


def load_bench():
    spec = importlib.util.spec_from_file_location("pll_bench", ROOT / "benches" / "pll.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pll = load_bench()


def same(first, second):
    if math.isnan(first) or math.isnan(second):
        return math.isnan(first) and math.isnan(second)
    return first == second


def test_releases_from_one_held_loop_match_separate_acquisitions():
    phases = (0.625, 0.0)
    print("acquiring from V_mid at two feedback phases, shared and separate")
    shared = list(acquire.acquire_phases(PARAMS, 3, 8, 6, 160e6, phases))
    for found, phase in zip(shared, phases):
        alone = acquire.acquire(PARAMS, 3, 8, 6, 160e6, phase)
        assert found.phase == phase
        assert same(found.lock_time, alone.lock_time)
        assert (found.vctrl_low, found.vctrl_high, found.slips) == (alone.vctrl_low, alone.vctrl_high, alone.slips)

    # the two phases must not share their result
    assert shared[0].vctrl_high != shared[1].vctrl_high


def test_releases_give_nothing_without_phases():
    assert list(acquire.acquire_phases(PARAMS, 3, 8, 6, 160e6, ())) == []


def test_gain_counts_run_once_for_each_parameter_set():
    pll.COUNTS.clear()
    print("gain counts at two lock points, each asked twice")
    first = pll.gain_counts(PARAMS, 3, 8, 160e6)
    assert first == calibration.gain_counts(PARAMS, 3, 8, 160e6)
    assert pll.gain_counts(PARAMS, 3, 8, 160e6) == first
    other = pll.gain_counts(PARAMS, 4, 8, 164e6)
    assert other != first
    assert len(pll.COUNTS) == 2

    # another parameter set with a steeper band must be counted again, not read back
    steeper = Params.from_dict({**PARAMS.to_dict(), "tuning_hz": [
        [hertz * (1 + 0.01 * index) for index, hertz in enumerate(band)] for band in PARAMS.tuning_hz]})
    assert pll.gain_counts(steeper, 3, 8, 160e6) != first
    assert len(pll.COUNTS) == 3


def test_gain_counts_fail_on_a_band_out_of_range():
    with pytest.raises((ValueError, IndexError)):
        pll.gain_counts(PARAMS, 9, 8, 160e6)


def fake_tuning(offset):
    """A stand-in for blocks.tuning_law whose band b sits at 3000 + 57 b MHz (plus offset) at V_mid,
    and the list of (band, level count) that it was asked for."""
    asked = []
    shape = dict(zip(pll.TAPS, (-85e6, -57e6, 0.0, 58e6, 80e6)))

    def tuning_law(folder, includes, vdd, corner, band, hold, start, window, gap, ilfd_code=8, options=None,
                   fractions=pll.TAPS):
        asked.append((band, len(fractions)))
        middle = 3000e6 + 57e6 * band + offset
        hertz = [middle + shape[fraction] for fraction in fractions]
        return {"hertz": hertz, "drift": [0.0] * len(hertz), "swing": [0.4] * len(hertz), "wave": None}

    return tuning_law, asked


def test_a_band_above_the_range_runs_its_opening_alone(monkeypatch):
    tuning_law, asked = fake_tuning(0.0)
    monkeypatch.setattr(pll.blocks, "tuning_law", tuning_law)
    monkeypatch.setattr(pll, "log", lambda text: print(text))
    tuning, swings, waves, in_range = pll.measure_tuning(None, "", 1.8, "tt")

    # band 6 reads 3285 MHz at V_lo, above 3280 MHz, so only its first two levels run
    assert (6, 2) in asked and (6, 5) not in asked
    assert sorted(tuning) == [1, 2, 3, 4, 5]
    assert in_range == [2, 3, 4, 5]


def test_a_band_whose_opening_holds_the_range_is_tuned(monkeypatch):
    tuning_law, asked = fake_tuning(-8e6)
    monkeypatch.setattr(pll.blocks, "tuning_law", tuning_law)
    monkeypatch.setattr(pll, "log", lambda text: print(text))
    tuning, swings, waves, in_range = pll.measure_tuning(None, "", 1.8, "tt")

    # band 6 reads 3277 MHz at V_lo, inside the range, so it is tuned in full after its opening
    assert asked.index((6, 2)) < asked.index((6, 5))
    assert 6 in in_range and 6 in tuning
