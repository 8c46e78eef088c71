"""Tests of the loop bench's shared model runs"""

import importlib.util
import math
from pathlib import Path

import numpy as np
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


# ILFD free-running map: five times code c's frequency lies 20 MHz a code apart, 3300 MHz at code 5
FREE = [(3300e6 - 20e6 * (code - 5)) / 5 for code in range(16)]


def fake_tuning(offset, shift_by_code=0.0):
    """A stand-in for blocks.level_law whose band b sits at 3000 + 57 b MHz (plus offset, plus
    shift_by_code for each ILFD code) at V_mid, and the list of (band, level count, ILFD code) that it
    was asked for."""
    asked = []
    shape = dict(zip(pll.POINTS, (-85e6, -57e6, -28e6, 0.0, 29e6, 58e6, 80e6)))

    def level_law(folder, includes, vdd, corner, band, runs, window, gap, ilfd_code=8, options=None,
                  fractions=pll.POINTS, tolerance=0.3e6):
        asked.append((band, len(fractions), ilfd_code))
        middle = 3000e6 + 57e6 * band + offset + shift_by_code * ilfd_code
        hertz = [middle + shape[fraction] for fraction in fractions]
        return {"hertz": hertz, "drift": [0.0] * len(hertz), "swing": [0.4] * len(hertz),
                "wave": [None] * len(hertz), "run": [runs[0]] * len(hertz)}

    return level_law, asked


def test_a_band_above_the_range_runs_its_opening_alone(monkeypatch):
    level_law, asked = fake_tuning(0.0)
    monkeypatch.setattr(pll.blocks, "level_law", level_law)
    monkeypatch.setattr(pll, "log", lambda text: print(text))
    tuning, swings, waves, codes, in_range = pll.measure_tuning(None, "", 1.8, "tt", FREE)

    # band 6 reads 3285 MHz at V_lo, above 3280 MHz, so only V_lo runs
    assert (6, 1) in [item[:2] for item in asked] and (6, 7) not in [item[:2] for item in asked]
    assert sorted(tuning) == [1, 2, 3, 4, 5]
    assert in_range == [2, 3, 4, 5]


def test_a_band_whose_opening_holds_the_range_is_tuned(monkeypatch):
    level_law, asked = fake_tuning(-8e6)
    monkeypatch.setattr(pll.blocks, "level_law", level_law)
    monkeypatch.setattr(pll, "log", lambda text: print(text))
    tuning, swings, waves, codes, in_range = pll.measure_tuning(None, "", 1.8, "tt", FREE)

    # band 6 reads 3277 MHz at V_lo, inside the range, so it is tuned in full after V_lo alone
    sizes = [item[:2] for item in asked]
    assert sizes.index((6, 1)) < sizes.index((6, 7))
    assert 6 in in_range and 6 in tuning


def test_each_band_is_tuned_with_the_ilfd_code_it_keeps(monkeypatch):
    level_law, asked = fake_tuning(0.0)
    monkeypatch.setattr(pll.blocks, "level_law", level_law)
    monkeypatch.setattr(pll, "log", lambda text: print(text))
    tuning, swings, waves, codes, in_range = pll.measure_tuning(None, "", 1.8, "tt", FREE)
    print("ILFD codes kept:", codes)
    for band in tuning:
        assert codes[band] == pll.nearest_code(FREE, pll.tap(tuning[band], pll.V_MID))
        assert (band, 7, codes[band]) in asked
    assert len(set(codes.values())) > 2

    # a law that each code moves by 6 MHz sends some bands to another code than the guess, and
    # each of those runs once more, with the code that its first run keeps
    level_law, asked = fake_tuning(0.0, shift_by_code=6e6)
    monkeypatch.setattr(pll.blocks, "level_law", level_law)
    tuning, swings, waves, codes, in_range = pll.measure_tuning(None, "", 1.8, "tt", FREE)
    shape = dict(zip(pll.POINTS, (-85e6, -57e6, -28e6, 0.0, 29e6, 58e6, 80e6)))
    twice = 0
    for band in tuning:
        runs = [code for item_band, size, code in asked if item_band == band and size == 7]
        assert runs[-1] == codes[band] and len(runs) <= 2
        if len(runs) == 2:
            twice += 1
            first = 3000e6 + 57e6 * band + 6e6 * runs[0] + shape[pll.TAPS[pll.V_MID]]
            assert runs[1] == pll.nearest_code(FREE, first) != runs[0]
    assert twice > 0


def divider_run(clock_delay, state_delays, stop=8e-9, step=5e-12):
    """A run whose ILFD output rises every 1.5625 ns, clk_fb every fourth ILFD rise clock_delay
    later, and each fb_state toggles its own delay after every ILFD rise."""
    time = np.arange(0, stop, step)
    period = 1.5625e-9

    def square(delay, divide):
        return 1.8 * ((np.floor((time - delay) / (period / 2)) // divide) % 2 == 0) * (time >= delay)

    wave = {"time": time, "v(ilfd_out)": square(0.0, 1), "v(clk_fb)": square(clock_delay, 4)}
    for index, delay in enumerate(state_delays):
        wave[f"v(fb_state{index})"] = square(delay, 2)
    return wave


def test_divider_delays_pool_the_runs_and_take_the_later_state():
    print("divider delays of two stand-in runs, clk_fb 110 and 120 ps after the ILFD")
    first = divider_run(110e-12, (300e-12, 330e-12))
    second = divider_run(120e-12, (330e-12, 300e-12))
    clock, state = pll.divider_delays([first, second], 1.8, 0.5e-9)
    assert clock == pytest.approx(115e-12, abs=1e-12)
    assert state == pytest.approx(315e-12, abs=2e-12)

    # one longer run alone, with the later state on either output
    for delays in ((300e-12, 330e-12), (330e-12, 300e-12)):
        clock, state = pll.divider_delays([divider_run(115e-12, delays, stop=16e-9)], 1.8, 0.5e-9)
        assert clock == pytest.approx(115e-12, abs=1e-12)
        assert state == pytest.approx(330e-12, abs=2e-12)


def test_divider_delays_fail_without_feedback_edges():
    quiet = divider_run(115e-12, (300e-12, 330e-12))
    quiet["v(clk_fb)"] = np.zeros_like(quiet["time"])
    with pytest.raises(pll.ngspice.SimulationError):
        pll.divider_delays([quiet, quiet], 1.8, 0.5e-9)
    with pytest.raises(pll.ngspice.SimulationError):
        pll.divider_delays([], 1.8, 0.5e-9)
