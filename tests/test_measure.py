"""Known-answer tests of the bench measurements"""

import numpy as np
import pytest

from hogard.cpu import analysis_seconds
from hogard.measure import (crossings, cycles_between, duty_cycle, edge_offsets, frequency, lock_error,
                            mean_power, offset_spread)
from hogard.ngspice import SimulationError, read_table


def sine(freq, cycles, phase=0.0, steps=64):
    t = np.arange(int(cycles * steps)) / (freq * steps)
    return t, np.sin(2 * np.pi * freq * t + phase)


def square(period, duty, cycles, edge=20e-12, step=1e-12, delay=0.0):
    # trapezoid clock with linear edges, high for duty*period from each rise
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return t, 1.8 * v


# crossings

def test_rising_crossings_of_a_sine_fall_on_whole_periods():
    t, v = sine(3.2e9, 10)
    edges = crossings(t, v, 0.0, "rise")
    assert edges.size == 9
    assert np.allclose(edges, np.arange(1, 10) / 3.2e9, atol=1e-15)


def test_falling_crossings_sit_half_a_period_later():
    t, v = sine(1e9, 5)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert np.allclose(fall[:4] - 0.5e-9, np.arange(0, 4) * 1e-9, atol=1e-14)
    assert np.allclose(rise[:3], np.arange(1, 4) * 1e-9, atol=1e-14)


def test_crossings_reject_a_bad_edge_name():
    t, v = sine(1e9, 3)
    with pytest.raises(ValueError):
        crossings(t, v, 0.0, "up")


# frequency

@pytest.mark.parametrize("freq", [3.12e9, 3.28e9, 640e6])
def test_frequency_of_a_sine(freq):
    t, v = sine(freq, 40)
    assert frequency(t, v, 0.0) == pytest.approx(freq, rel=1e-5)


def test_frequency_window_excludes_a_start_up_at_another_frequency():
    t1, v1 = sine(1e9, 20)
    t2, v2 = sine(2e9, 40)
    t = np.concatenate([t1, t2 + t1[-1] + (t1[1] - t1[0])])
    v = np.concatenate([v1, v2])
    assert frequency(t, v, 0.0, start=t1[-1] + 1e-9) == pytest.approx(2e9, rel=1e-4)


# duty

@pytest.mark.parametrize("duty", [0.30, 0.70, 0.45, 0.55])
def test_duty_of_a_trapezoid_clock(duty):
    t, v = square(312.5e-12, duty, 30)
    assert duty_cycle(t, v, 0.9) == pytest.approx(duty, abs=0.002)


# edge offsets and lock error

def test_late_feedback_gives_a_positive_offset():
    ref = np.arange(10) * 6.25e-9
    assert np.allclose(edge_offsets(ref, ref + 100e-12), 100e-12, atol=1e-16)


def test_early_feedback_gives_a_negative_offset():
    ref = np.arange(10) * 6.25e-9
    assert np.allclose(edge_offsets(ref, ref - 250e-12), -250e-12, atol=1e-16)


def test_offsets_pick_the_nearest_of_two_feedback_edges():
    ref = np.arange(1, 6) * 6.25e-9
    fb = np.sort(np.concatenate([ref + 1e-9, ref - 2e-9]))
    assert np.allclose(edge_offsets(ref, fb), 1e-9, atol=1e-16)


def test_a_missing_feedback_edge_fails():
    ref = np.arange(10) * 6.25e-9
    fb = np.delete(ref + 10e-12, 5)
    with pytest.raises(ValueError):
        edge_offsets(ref, fb)


def locked_edges(offsets, period=6.25e-9, ratio=20, vco_cycles=None):
    ref = np.arange(len(offsets)) * period + 10e-9
    fb = ref + np.asarray(offsets)
    count = ratio * (len(offsets) - 1) if vco_cycles is None else vco_cycles
    vco = ref[0] + np.arange(count) * (ref[-1] - ref[0]) / count
    return ref, fb, vco


@pytest.mark.parametrize("offsets", [np.linspace(-3e-12, 5e-12, 33), np.linspace(5e-12, -3e-12, 33)])
def test_lock_error_is_peak_to_peak_in_either_order(offsets):
    ref, fb, vco = locked_edges(offsets)
    spread, mean = lock_error(ref, fb, vco)
    assert spread == pytest.approx(8e-12, abs=1e-16)
    assert mean == pytest.approx(1e-12, abs=1e-16)


def test_lock_error_uses_only_the_last_cycles():
    offsets = np.concatenate([np.full(10, 900e-12), np.full(33, 2e-12)])
    ref, fb, vco = locked_edges(offsets)
    spread, mean = lock_error(ref, fb, vco)
    assert spread == pytest.approx(0.0, abs=1e-16)
    assert mean == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("cycles", [639, 641, 320])
def test_lock_error_refuses_a_wrong_oscillator_count(cycles):
    ref, fb, vco = locked_edges(np.zeros(33), vco_cycles=cycles)
    with pytest.raises(ValueError):
        lock_error(ref, fb, vco)


def test_lock_error_refuses_too_few_reference_edges():
    ref, fb, vco = locked_edges(np.zeros(20))
    with pytest.raises(ValueError):
        lock_error(ref, fb, vco)


def test_cycles_between_counts_the_half_open_window():
    edges = np.arange(100) * 1e-9
    assert cycles_between(edges, 10e-9, 30e-9) == 20
    assert cycles_between(edges, 10.5e-9, 30.5e-9) == 20
    assert cycles_between(edges, 0.0, 100e-9) == 100


@pytest.mark.parametrize("edges, start, stop", [
    ([1e-9, np.nan, 3e-9], 0.0, 1e-8),
    ([3e-9, 2e-9, 1e-9], 0.0, 1e-8),
    ([1e-9, 2e-9], 2e-9, 1e-9),
    ([[1e-9, 2e-9]], 0.0, 1e-8),
])
def test_cycles_between_refuses_garbled_input(edges, start, stop):
    with pytest.raises(ValueError):
        cycles_between(edges, start, stop)


@pytest.mark.parametrize("offsets", [np.linspace(-4e-12, 2e-12, 33), np.linspace(2e-12, -4e-12, 33)])
def test_offset_spread_in_either_order(offsets):
    ref, fb, _ = locked_edges(np.concatenate([np.full(5, 500e-12), offsets]))
    spread, mean = offset_spread(ref, fb)
    assert spread == pytest.approx(6e-12, abs=1e-16)
    assert mean == pytest.approx(-1e-12, abs=1e-16)


def test_offset_spread_keeps_the_sign_of_a_late_feedback():
    ref, fb, _ = locked_edges(np.full(33, 40e-12))
    assert offset_spread(ref, fb)[1] == pytest.approx(40e-12, abs=1e-16)
    ref, fb, _ = locked_edges(np.full(33, -40e-12))
    assert offset_spread(ref, fb)[1] == pytest.approx(-40e-12, abs=1e-16)


def test_offset_spread_refuses_too_few_edges():
    ref, fb, _ = locked_edges(np.zeros(32))
    with pytest.raises(ValueError):
        offset_spread(ref, fb)


# power

def test_mean_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = 5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert mean_power(t, current, 1.8) == pytest.approx(9e-3, rel=1e-4)


def test_mean_power_window():
    t = np.linspace(0, 2e-6, 2001)
    current = np.where(t < 1e-6, 20e-3, 10e-3)
    assert mean_power(t, current, 1.8, start=1.1e-6) == pytest.approx(18e-3, rel=1e-9)


# garbled inputs

@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
])
def test_garbled_waveforms_fail(bad):
    t, v = bad
    for call in (lambda: crossings(t, v, 0.5), lambda: frequency(t, v, 0.5),
                 lambda: duty_cycle(t, v, 0.5), lambda: mean_power(t, v, 1.8)):
        with pytest.raises(ValueError):
            call()


def test_a_flat_waveform_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        frequency(t, np.zeros(100), 0.5)


# files

def test_cpu_seconds_add_up_over_resets():
    log = "Total analysis time (seconds) = 1.5\n...\nTotal analysis time (seconds) = 12.25\n"
    assert analysis_seconds(log) == 13.75


def test_a_log_without_rusage_fails():
    with pytest.raises(ValueError):
        analysis_seconds("No. of Data Rows : 1008\n")


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == 4


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1 2\n 1 2 3\n", " time v(a)\n 0 nan\n 1 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt")


def test_read_table_drops_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    table = read_table(path)
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1, 3, 4]


@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_period_mean_of_a_trapezoid_clock(duty):
    from hogard.measure import period_mean
    t, v = square(312.5e-12, duty, 30)
    assert period_mean(t, v, 0.9) == pytest.approx(1.8 * duty, abs=0.005)


def test_period_mean_of_a_flat_line_fails():
    from hogard.measure import period_mean
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(ValueError):
        period_mean(t, np.full(50, 0.9), 0.9)


def test_measured_values_from_a_log():
    from hogard.ngspice import measured
    log = "ripple_d45 = 1.25e-03 from= 5.5e-09 to= 5.8e-09\nNo. of Data Rows : 10\nx = nan\n"
    assert measured(log) == {"ripple_d45": 1.25e-3}


# chirped drives

def test_chirp_cycles_hold_then_ramp():
    from hogard.measure import chirp_cycles, chirp_frequency
    assert chirp_cycles(10e-9, 3e9, 1e15, 20e-9) == pytest.approx(30.0)
    assert chirp_cycles(30e-9, 3e9, 1e15, 20e-9) == pytest.approx(90.0 + 0.05)
    assert chirp_frequency(30e-9, 3e9, 1e15, 20e-9) == pytest.approx(3.01e9)
    assert chirp_frequency(30e-9, 3e9, -1e15, 20e-9) == pytest.approx(2.99e9)


def divider_edges(f_start, rate, hold, ratio, stop, slip_at=None):
    # output edges every `ratio` input cycles; after slip_at the divider drops one input cycle
    from hogard.measure import chirp_cycles
    t = np.linspace(0, stop, 400001)
    cycles = chirp_cycles(t, f_start, rate, hold)
    targets = np.arange(1, int(cycles[-1] / ratio)) * ratio + 0.3
    edges = np.interp(targets, cycles, t)
    if slip_at is not None:
        late = edges > slip_at
        edges[late] = np.interp(targets[late] + 1, cycles, t)
        edges = edges[edges < t[-1] - 1e-12]
    return edges, np.interp(edges, t, cycles)


def test_a_locked_divider_never_slips():
    from hogard.measure import slip_time
    edges, cycles = divider_edges(3.2e9, 1e15, 10e-9, 5, 100e-9)
    assert slip_time(edges, cycles, 5) is None


@pytest.mark.parametrize("slip", [40e-9, 70e-9])
def test_the_first_slip_is_found(slip):
    from hogard.measure import slip_time
    edges, cycles = divider_edges(3.2e9, 1e15, 10e-9, 5, 100e-9, slip_at=slip)
    found = slip_time(edges, cycles, 5)
    # the slipped edge comes one input cycle late, at most one output period after the slip
    assert slip < found < slip + 6 / 3.2e9


def test_slip_time_refuses_garbled_input():
    from hogard.measure import slip_time
    with pytest.raises(ValueError):
        slip_time([1e-9, 2e-9], [1.0], 5)
    with pytest.raises(ValueError):
        slip_time([1e-9, np.nan, 3e-9, 4e-9], [5, 10, 15, 20], 5)


def test_divided_until_finds_the_last_good_period():
    from hogard.measure import divided_until
    cycles = np.array([32, 64, 96, 128, 159, 191], dtype=float)
    edges = np.arange(6) * 1e-8
    assert divided_until(edges, cycles, 32) == pytest.approx(3e-8)
    assert divided_until(edges[:4], cycles[:4], 32) == pytest.approx(3e-8)


def test_divided_until_refuses_a_wrong_first_period():
    from hogard.measure import divided_until
    with pytest.raises(ValueError):
        divided_until([0, 1e-8, 2e-8], [32, 60, 92], 32)


# edges and tones

def test_transition_times_of_unequal_edges():
    from hogard.measure import transition_times
    t = np.arange(0, 20e-9, 0.5e-12)
    phase = np.mod(t, 1e-9)
    # 40 ps linear rise from 0, 80 ps linear fall from 0.5 ns
    v = 1.8 * (np.clip(phase / 40e-12, 0, 1) - np.clip((phase - 0.5e-9) / 80e-12, 0, 1))
    rise, fall = transition_times(t, v, 0.18, 1.62)
    assert rise == pytest.approx(32e-12, rel=0.02)
    assert fall == pytest.approx(64e-12, rel=0.02)


def test_transition_times_need_edges():
    from hogard.measure import transition_times
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        transition_times(t, np.full(100, 1.8), 0.18, 1.62)


@pytest.mark.parametrize("phase", [0.0, 1.0, -2.0])
def test_tone_finds_amplitude_and_phase(phase):
    from hogard.measure import tone
    t = np.sort(np.random.default_rng(7).uniform(0, 100e-9, 100000))
    v = 0.7 + 3e-3 * np.cos(2 * np.pi * 160e6 * t + phase) + 0.2 * np.cos(2 * np.pi * 3.2e9 * t)
    found = tone(t, v, 160e6)
    assert abs(found) == pytest.approx(3e-3, rel=0.01)
    assert np.angle(found) == pytest.approx(phase, abs=0.02)


def test_tone_rejects_a_short_window():
    from hogard.measure import tone
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        tone(t, np.sin(t), 160e6)


# spur and interpolation

def test_spur_of_a_known_ripple():
    from hogard.measure import spur_dbc
    # 150 MHz/V and 1 mV at 160 MHz: beta 9.375e-4, sideband -66.58 dBc
    assert spur_dbc(150e6, 1e-3, 160e6) == pytest.approx(-66.58, abs=0.02)
    assert spur_dbc(150e6, 2e-3, 160e6) - spur_dbc(150e6, 1e-3, 160e6) == pytest.approx(6.02, abs=0.01)


def test_spur_refuses_a_negative_gain():
    from hogard.measure import spur_dbc
    with pytest.raises(ValueError):
        spur_dbc(-150e6, 10e-6, 160e6)


@pytest.mark.parametrize("points", [(-20e-12, -3e-15, 20e-12, 5e-15), (20e-12, 5e-15, -20e-12, -3e-15)])
def test_zero_by_line_in_either_order(points):
    from hogard.measure import zero_by_line
    assert zero_by_line(*points) == pytest.approx(-5e-12, abs=1e-18)


def test_zero_by_line_refuses_a_flat_line():
    from hogard.measure import zero_by_line
    with pytest.raises(ValueError):
        zero_by_line(0, 1, 1, 1)
