"""Tests of the pump measurements"""

import numpy as np
import pytest

from hogard import pump


def ramp(slope, stop=10e-9, count=1001):
    t = np.linspace(0.0, stop, count)
    return t, slope * t


def test_window_charge_of_a_constant_current():
    print("checking the charge of 300 uA over 2 ns")
    t = np.linspace(0.0, 10e-9, 101)
    assert pump.window_charge(t, np.full(t.size, 300e-6), 3e-9, 5e-9) == pytest.approx(600e-15, rel=1e-9)


def test_window_charge_interpolates_the_ends():
    print("checking a window whose ends fall between samples")
    t, i = ramp(1e3, count=11)
    # integral of 1e3 t from 2.5 to 7.5 ns
    assert pump.window_charge(t, i, 2.5e-9, 7.5e-9) == pytest.approx(0.5e3 * (7.5e-9**2 - 2.5e-9**2), rel=1e-9)


def test_window_charge_keeps_the_sign():
    print("checking that a sunk current gives a negative charge")
    t = np.linspace(0.0, 1e-9, 11)
    assert pump.window_charge(t, np.full(t.size, -1e-3), 0.0, 1e-9) == pytest.approx(-1e-12)


def test_window_mean():
    print("checking the mean of a ramp")
    t, v = ramp(1e9)
    assert pump.window_mean(t, v, 2e-9, 4e-9) == pytest.approx(3.0, rel=1e-9)


def test_window_outside_the_run_fails():
    print("checking that a window past the run fails")
    t, v = ramp(1.0)
    with pytest.raises(ValueError):
        pump.window_charge(t, v, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        pump.window_charge(t, v, 5e-9, 5e-9)


def test_garbled_waveforms_fail():
    print("checking that short, unequal or non-finite waveforms fail")
    with pytest.raises(ValueError):
        pump.window_charge([0.0], [1.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        pump.window_charge([0.0, 1.0, 2.0], [1.0, 2.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        pump.window_charge([0.0, 1.0, 2.0], [1.0, np.nan, 2.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        pump.window_charge([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)


def test_lock_line_of_a_known_pump():
    print("checking offset and gain of a 300 uA pump with a 10 ps static offset over 4 cycles")
    gain, zero, cycles = 300e-6, 10e-12, 4
    offsets = (-20e-12, 30e-12)
    charges = [cycles * gain * (p - zero) for p in offsets]
    found_zero, found_gain = pump.lock_line(offsets, charges, cycles)
    assert found_zero == pytest.approx(zero, rel=1e-9)
    assert found_gain == pytest.approx(gain, rel=1e-9)


def test_lock_line_in_either_order():
    print("checking that the order of the two runs does not matter")
    forward = pump.lock_line((-20e-12, 20e-12), (-10e-15, 14e-15), 4)
    backward = pump.lock_line((20e-12, -20e-12), (14e-15, -10e-15), 4)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward[0] == pytest.approx(-3.333e-12, rel=1e-3)
    assert forward[1] == pytest.approx(150e-6, rel=1e-9)


def test_lock_line_keeps_a_reversed_sign():
    print("checking that a pump wired backwards shows a negative gain")
    _, gain = pump.lock_line((-20e-12, 20e-12), (12e-15, -12e-15), 4)
    assert gain < 0


def test_lock_line_without_two_distinct_runs_fails():
    print("checking that equal offsets or charges fail")
    with pytest.raises(ValueError):
        pump.lock_line((10e-12, 10e-12), (1e-15, 2e-15), 4)
    with pytest.raises(ValueError):
        pump.lock_line((0.0, 10e-12), (1e-15, 1e-15), 4)
    with pytest.raises(ValueError):
        pump.lock_line((0.0, 10e-12), (1e-15, 2e-15), 0)


def test_gain_error_against_the_mean_current():
    print("checking the gain error against up and dn currents of 290 and 310 uA")
    assert pump.gain_error_pct(309e-6, 290e-6, -310e-6) == pytest.approx(3.0, rel=1e-9)
    assert pump.gain_error_pct(150e-6, 300e-6, 300e-6) == pytest.approx(-50.0, rel=1e-9)


def test_gain_error_without_a_current_fails():
    print("checking that a dead pump fails")
    with pytest.raises(ValueError):
        pump.gain_error_pct(300e-6, 0.0, 300e-6)
    with pytest.raises(ValueError):
        pump.gain_error_pct(np.nan, 300e-6, 300e-6)


def test_worst_keeps_the_sign_in_either_order():
    print("checking that the value furthest from zero is picked with its sign")
    assert pump.worst([1.0, -2.5, 2.0]) == -2.5
    assert pump.worst([2.0, -2.5, 1.0]) == -2.5
    assert pump.worst([-1.0, 3.0]) == 3.0
    assert pump.worst([3.0, -1.0]) == 3.0


def test_worst_of_nothing_fails():
    print("checking that an empty or non-finite list fails")
    with pytest.raises(ValueError):
        pump.worst([])
    with pytest.raises(ValueError):
        pump.worst([1.0, np.nan])


SWEEP_LOG = """Reset re-loads circuit
Index   v-sweep         i(vhold)        
--------------------------------------------------------------------------------
0\t4.5000000000e-01\t2.8509793899e-04\t
1\t8.4600000000e-01\t2.8553336671e-04\t
2\t1.2420000000e+00\t2.8566509121e-04\t
Reset re-loads circuit
Index   v-sweep         i(vhold)        
--------------------------------------------------------------------------------
0\t4.5000000000e-01\t-2.849593235e-04\t
1\t8.4600000000e-01\t-2.854743037e-04\t
2\t1.2420000000e+00\t-2.855815146e-04\t
off_pump_a = 1.0e-08
"""


def test_dc_sweeps_in_order():
    print("checking that two printed sweeps come back in order with their signs")
    up, down = pump.dc_sweeps(SWEEP_LOG, 3)
    assert up == pytest.approx([2.8509793899e-04, 2.8553336671e-04, 2.8566509121e-04])
    assert down[0] == pytest.approx(-2.849593235e-04)
    assert down[2] < down[0] < 0


def test_dc_sweeps_with_a_missing_row_fail():
    print("checking that a cut sweep fails")
    cut = SWEEP_LOG.replace("2\t1.2420000000e+00\t2.8566509121e-04\t\n", "")
    with pytest.raises(ValueError):
        pump.dc_sweeps(cut, 3)


def test_dc_sweeps_of_an_empty_log():
    print("checking that a log without sweeps gives no tables")
    assert pump.dc_sweeps("Error: no such vector\n", 3) == []
