"""Known-answer tests of the open-loop gain and its sampled form"""

import math
import sys
from pathlib import Path

import control
import numpy as np
import pytest

from model.gain import OperatingPoint, continuous_gain, margins, sampled_gain, sampled_system

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model_loop import forced, make_params, run, times  # noqa: E402


def nominal(**changes):
    values = dict(band=2, f_ref=160e6, vctrl=0.846, kvco=150e6, c3=0.7e-12, icp_code=4, icp=300e-6,
                  ilfd_pole=32e6, delay=0.75e-9)
    values.update(changes)
    return OperatingPoint(**values)


def test_continuous_gain_of_a_bare_series_rc_loop():
    # with C1, C3, R3, the ILFD pole and the delay out of the way, G = Icp Kvco (R2 + 1/(s C2)) / (N s)
    point = nominal(c1=1e-18, c3=1e-18, r3=1e-3, ilfd_pole=1e15, delay=0.0)
    gain = continuous_gain(point, sampling=False)
    for hertz in (0.3e6, 3e6):
        s = 2j * math.pi * hertz
        expected = 300e-6 * 150e6 * (9.5e3 + 1 / (s * 38e-12)) / (20 * s)
        assert gain(hertz) == pytest.approx(expected, rel=1e-4)


def test_sampling_delay_is_half_a_period():
    point = nominal()
    with_sampling, without = continuous_gain(point), continuous_gain(point, sampling=False)
    ratio = with_sampling(3e6) / without(3e6)
    assert abs(ratio) == pytest.approx(1.0, abs=1e-12)
    assert -np.angle(ratio) == pytest.approx(2 * math.pi * 3e6 / 320e6, rel=1e-9)


def test_sampled_loop_tends_to_the_continuous_one_at_a_fast_reference():
    # at ten times the reference the sampled and continuous loops must agree
    point = nominal(f_ref=1.6e9, delay=0.0)
    sampled = margins(point)
    gain = continuous_gain(point, sampling=False)
    hertz = np.logspace(6, 7.5, 3000)
    index = np.argmin(np.abs(np.abs(gain(hertz)) - 1))
    assert sampled[0] == pytest.approx(hertz[index], rel=2e-3)
    assert sampled[1] == pytest.approx(180 + np.degrees(np.angle(gain(hertz[index]))), abs=0.2)


def test_batched_sampled_gain_matches_the_system_point_by_point():
    # a delay past one reference period puts a whole cycle of z^-1 behind the state space
    for delay in (0.75e-9, 7.2e-9):
        point = nominal(delay=delay)
        system = sampled_system(point)
        hertz = np.logspace(4, math.log10(0.45 * point.f_ref), 200)
        print(f"sampled gain at 200 points with {delay * 1e9:.2f} ns of delay")
        batched = sampled_gain(point)(hertz)
        single = np.array([complex(np.squeeze(system(np.exp(2j * math.pi * f / point.f_ref)))) for f in hertz])
        assert batched.shape == single.shape
        assert np.max(np.abs(batched / single - 1)) < 1e-10

    # one frequency gives one value
    assert np.ndim(sampled_gain(nominal())(3e6)) == 0


def test_more_gain_raises_the_crossover_and_a_farther_ilfd_pole_the_margin():
    low, high = margins(nominal(icp=240e-6)), margins(nominal(icp=465e-6))
    assert high[0] > low[0]
    near, far = margins(nominal(ilfd_pole=15e6)), margins(nominal(ilfd_pole=60e6))
    assert far[1] > near[1] + 3


def test_a_loop_without_gain_has_no_crossing():
    with pytest.raises(ValueError):
        margins(nominal(icp=1e-15))


def test_sampled_loop_predicts_the_time_domain_model_after_a_reference_step():
    # lock the time-domain model, then move the reference 10 ps earlier and follow fb - ref
    params = make_params()
    loop = forced(2)
    loop.set_inputs(2e-6, vctrl_force=0)
    period = 1 / 160e6
    events, references = run(loop, 6e-6, 160e6, ref_from=2e-6 - 5e-9)
    step = 10e-12
    edge = references[-1]
    errors = []
    for _ in range(80):
        edge += period
        loop.reference_edge(edge - step)
        events = loop.advance(edge + period / 2)
        fb = times(events, "clk_fb")
        errors.append(fb[np.argmin(np.abs(fb - edge))] - (edge - step))
    errors = np.array(errors)

    point = nominal(c1=params.c1, c3=0.7e-12, delay=params.pump_delay + params.divider_delay,
                    ilfd_pole=params.ilfd_half_range(8))
    sensitivity = control.feedback(control.ss([], [], [], [[1]], dt=period), sampled_system(point))
    _, predicted = control.step_response(sensitivity, T=np.arange(80) * period)
    assert np.max(np.abs(errors - step * np.asarray(predicted).reshape(-1))) < 0.03 * step
