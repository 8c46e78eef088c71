"""Known-answer tests of the loop bench's phase-step, correction and lag measurements"""

import numpy as np
import pytest

from hogard import phase

PERIOD = 6.25e-9


def test_step_offsets_from_a_start():
    ref = np.arange(10) * PERIOD
    fb = ref + np.where(np.arange(10) >= 4, 300e-12, 0.0)
    edges, offsets = phase.step_offsets(ref, fb, start=3.5 * PERIOD)
    assert edges == pytest.approx(ref[4:])
    assert offsets == pytest.approx(np.full(6, 300e-12), abs=1e-18)


def test_largest_difference_picks_the_worst_edge_in_either_order():
    ref = np.arange(8) * PERIOD
    first = np.array([0, 1000, 800, 600, 400, 200, 100, 0]) * 1e-12
    second = np.array([0, 1000, 700, 650, 380, 260, 100, 0]) * 1e-12
    for a, b in ((first, second), (second, first)):
        share, at = phase.largest_difference(ref, (ref, a), (ref, b), 1e-9)
        assert share == pytest.approx(10.0)
        assert at == pytest.approx(ref[2])


def test_largest_difference_compares_only_shared_edges():
    ref = np.arange(6) * PERIOD
    offsets = np.array([0, 500, 400, 300, 200, 100]) * 1e-12
    shorter = ref[:4]
    share, _ = phase.largest_difference(ref, (ref, offsets), (shorter, offsets[:4] + 20e-12), 1e-9)
    assert share == pytest.approx(2.0)


def test_largest_difference_refuses_garbled_input():
    ref = np.arange(4) * PERIOD
    offsets = np.zeros(4)
    with pytest.raises(ValueError):
        phase.largest_difference(ref, (ref, offsets), (ref, offsets[:3]), 1e-9)
    with pytest.raises(ValueError):
        phase.largest_difference(ref, (ref, offsets), (ref + 1e-9, offsets), 1e-9)
    with pytest.raises(ValueError):
        phase.largest_difference(ref, (ref, offsets), (ref, offsets), 0.0)


def test_correction_subtracts_the_open_loop_change():
    closed = np.array([100, 90, 75, 60]) * 1e-12
    opened = np.array([100, 97, 93, 90]) * 1e-12
    corrected, drift = phase.correction(closed, opened)
    assert drift == pytest.approx(-10e-12)
    assert corrected == pytest.approx(30e-12)

    # a drift the other way adds to what the loop has to correct
    corrected, drift = phase.correction(closed, opened[::-1])
    assert drift == pytest.approx(10e-12)
    assert corrected == pytest.approx(50e-12)


def test_correction_of_a_loop_that_makes_the_lead_worse_is_negative():
    corrected, _ = phase.correction(np.array([100e-12, 130e-12]), np.array([100e-12, 100e-12]))
    assert corrected == pytest.approx(-30e-12)


def test_correction_refuses_garbled_input():
    with pytest.raises(ValueError):
        phase.correction([1e-12], [1e-12])
    with pytest.raises(ValueError):
        phase.correction([1e-12, 2e-12], [1e-12, 2e-12, 3e-12])
    with pytest.raises(ValueError):
        phase.correction([1e-12, np.nan], [1e-12, 2e-12])


def test_lagged_follows_a_step_with_its_share_and_time_constant():
    time = np.concatenate([[0.0, 1e-9], np.linspace(1.001e-9, 60e-9, 500)])
    vctrl = np.where(time > 1e-9, 1.0, 0.5)
    lagged = phase.lagged(time, vctrl, 0.2, 10e-9)
    later = time > 1.001e-9
    expected = 1.0 - 0.2 * 0.5 * np.exp(-(time[later] - 1.001e-9) / 10e-9)
    assert lagged[later] == pytest.approx(expected, abs=2e-4)
    assert lagged[0] == pytest.approx(0.5)

    # no share leaves vctrl as it is
    assert phase.lagged(time, vctrl, 0.0, 10e-9) == pytest.approx(vctrl)


def test_lagged_refuses_garbled_input():
    with pytest.raises(ValueError):
        phase.lagged([0.0, 1.0], [0.0], 0.1, 1e-9)
    with pytest.raises(ValueError):
        phase.lagged([0.0, 1.0], [0.0, 1.0], 0.1, 0.0)
    with pytest.raises(ValueError):
        phase.lagged([1.0, 0.0], [0.0, 1.0], 0.1, 1e-9)


def test_group_frequency_of_a_steady_clock():
    edges = np.arange(21) * 0.3125e-9
    first, last, hertz = phase.group_frequency(edges, 5)
    assert hertz == pytest.approx(np.full(4, 3.2e9))
    assert first == pytest.approx(edges[0:20:5])
    assert last == pytest.approx(edges[5:21:5])
    with pytest.raises(ValueError):
        phase.group_frequency(edges[:5], 5)


def synthetic_run(share, lag):
    """Edges of an oscillator whose tuning lags a stepped vctrl, with the settled law 3.2 GHz +
    150 MHz/V (v - 0.85), and segments of 14 ns like a tuning run."""
    levels = [0.45, 0.85, 1.25, 0.65]
    time = np.linspace(0.0, 60e-9, 30001)
    vctrl = np.full(time.size, levels[0])
    ends = []
    for index, level in enumerate(levels[1:]):
        start = 4e-9 + 14e-9 * index
        vctrl = np.where(time >= start, level, vctrl)
        ends.append(start + 14e-9)
    vctrl = np.convolve(vctrl, np.ones(21) / 21, "same")
    vctrl[:10], vctrl[-10:] = levels[0], levels[-1]
    tuning = phase.lagged(time, vctrl, share, lag)
    hertz = 3.2e9 + 150e6 * (tuning - 0.85)
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(time))])
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    segments = [(4e-9 + 14e-9 * index, ends[index]) for index in range(3)]
    return time, vctrl, edges, segments


def law(v):
    return 3.2e9 + 150e6 * (np.asarray(v) - 0.85)


@pytest.mark.parametrize("share, lag", [(0.2, 5e-9), (0.1, 2e-9)])
def test_fit_control_lag_recovers_a_known_lag(share, lag):
    time, vctrl, edges, segments = synthetic_run(share, lag)
    found_share, found_lag, misfit = phase.fit_control_lag(time, vctrl, edges, segments, law)
    assert found_share == pytest.approx(share, abs=0.02)
    assert found_lag == pytest.approx(lag, rel=0.15)
    assert misfit < 0.2e6


def test_fit_control_lag_finds_no_share_in_a_prompt_oscillator():
    time, vctrl, edges, segments = synthetic_run(0.0, 5e-9)
    share, _, misfit = phase.fit_control_lag(time, vctrl, edges, segments, law)
    assert abs(share) < 0.01
    assert misfit < 0.2e6


def test_fit_control_lag_refuses_a_segment_without_edges():
    time, vctrl, edges, segments = synthetic_run(0.1, 5e-9)
    with pytest.raises(ValueError):
        phase.fit_control_lag(time, vctrl, edges[:10], segments, law)


def test_cycles_advanced_of_a_steady_clock_between_any_two_instants():
    edges = 1e-9 + 0.3125e-9 * np.arange(400)
    assert phase.cycles_advanced(edges, 2.0e-9, 2.0e-9 + 200 * 0.3125e-9) == pytest.approx(200.0)
    assert phase.cycles_advanced(edges, 2.0e-9, 2.0e-9 + 20.25 * 0.3125e-9) == pytest.approx(20.25)


def test_cycles_advanced_stays_near_the_count_where_the_edge_count_is_one_off():
    # a feedback edge just before an oscillator edge at the start and just after one at the end
    edges = 0.3125e-9 * np.arange(400)
    start, stop = 10 * 0.3125e-9 - 2e-12, 210 * 0.3125e-9 + 3e-12
    assert np.count_nonzero((edges >= start) & (edges < stop)) == 201
    assert phase.cycles_advanced(edges, start, stop) == pytest.approx(200.016, abs=1e-3)


def test_cycles_advanced_refuses_garbled_input():
    edges = 0.3125e-9 * np.arange(40)
    with pytest.raises(ValueError):
        phase.cycles_advanced(edges, 5e-9, 4e-9)
    with pytest.raises(ValueError):
        phase.cycles_advanced(edges, 5e-9, 20e-9)
    with pytest.raises(ValueError):
        phase.cycles_advanced(edges[::-1], 1e-9, 2e-9)
