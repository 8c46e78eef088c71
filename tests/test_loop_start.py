"""Tests of the model's start in lock and of the settling run's deck expressions"""

import sys
from pathlib import Path

import numpy as np
import pytest

from hogard import synthesizer
from model.loop import Loop
from model.tuning import TuningLaw

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model_loop import TAPS, make_params, times  # noqa: E402

F_REF = 160e6
PERIOD = 1 / F_REF


def locked(first, vctrl=TAPS[2], **changes):
    loop = Loop(make_params(**changes))
    loop.advance(1e-9)
    loop.start_locked(vctrl, first, band=2, ilfd_code=8, icp_code=4)
    return loop


def test_start_locked_puts_the_first_feedback_edge_where_asked():
    for first in (1.3e-9, 4.2e-9, 7.1e-9):
        loop = locked(first)
        fb = times(loop.advance(first + 0.5 * PERIOD), "clk_fb")
        assert fb.size == 1
        assert fb[0] == pytest.approx(first, abs=1e-15)


def test_start_locked_stays_in_lock_with_the_reference_on_its_edges():
    loop = locked(4.2e-9)
    references = 4.2e-9 + PERIOD * np.arange(200)
    for edge in references:
        loop.reference_edge(edge)
    fb = times(loop.advance(references[-1] + 0.5 * PERIOD), "clk_fb")
    assert np.max(np.abs(fb[:200] - references)) < 1e-12
    assert loop.vctrl == pytest.approx(TAPS[2], abs=1e-4)


def test_start_locked_corrects_a_lead_with_the_right_sign():
    loop = locked(4.2e-9)
    references = 4.2e-9 + PERIOD * np.arange(40) - np.where(np.arange(40) >= 5, 100e-12, 0.0)
    for edge in references:
        loop.reference_edge(edge)
    fb = times(loop.advance(references[8]), "clk_fb")
    assert loop.vctrl > TAPS[2] + 1e-3
    fb = np.concatenate([fb, times(loop.advance(references[-1] + 0.5 * PERIOD), "clk_fb")])
    offsets = fb[:40] - references
    assert offsets[5] == pytest.approx(100e-12, abs=1e-12)
    assert 0 < offsets[15] < 80e-12


def test_start_locked_refuses_a_far_edge_or_an_unlocked_ilfd():
    loop = Loop(make_params())
    with pytest.raises(ValueError):
        loop.start_locked(TAPS[2], 2 * PERIOD, band=2, ilfd_code=8, icp_code=4)
    loop = Loop(make_params())
    with pytest.raises(ValueError):
        loop.start_locked(TAPS[2], 3e-9, band=2, ilfd_code=0, icp_code=4)


def python_form(text):
    """A deck expression with C-style conditionals, each in its own parentheses, as Python."""
    out, index = "", 0
    while index < len(text):
        if text[index] != "(":
            out += text[index]
            index += 1
            continue
        depth, close = 0, index
        marks = []
        for close in range(index, len(text)):
            depth += {"(": 1, ")": -1}.get(text[close], 0)
            if depth == 1 and text[close] in "?:":
                marks.append(close)
            if depth == 0:
                break
        inner = text[index + 1:close]
        if marks:
            ask, colon = marks[0] - index - 1, marks[1] - index - 1
            condition, high, low = inner[:ask], inner[ask + 1:colon], inner[colon + 1:]
            out += f"(({python_form(high)}) if ({python_form(condition)}) else ({python_form(low)}))"
        else:
            out += f"({python_form(inner)})"
        index = close + 1
    return out


def evaluate(text, x):
    return eval(python_form(text.replace("v(x)", "x")), {"x": x})


def test_piecewise_interpolates_and_holds_its_ends():
    points = [(0.2, 1.4), (0.5, 1.0), (1.2, 0.4)]
    expression = synthesizer.piecewise("v(x)", points)
    for x, expected in ((0.0, 1.4), (0.2, 1.4), (0.35, 1.2), (0.5, 1.0), (0.85, 0.7), (1.2, 0.4), (2.0, 0.4)):
        assert evaluate(expression, x) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        synthesizer.piecewise("v(x)", [(0.5, 1.0), (0.2, 1.4)])


def test_tuning_expression_follows_the_tuning_law_in_mhz():
    law = TuningLaw(TAPS, [3.10e9, 3.13e9, 3.19e9, 3.24e9, 3.26e9]).local(TAPS[2], 0.5, 0.6)
    expression = synthesizer.tuning_expression("v(x)", law)
    for v in (0.0, TAPS[0], 0.6, TAPS[2], 1.3, TAPS[4], 1.8):
        assert evaluate(expression, v) * 1e6 == pytest.approx(law.frequency(v), abs=1.0)


def test_reference_source_refuses_crowded_edges():
    with pytest.raises(Exception):
        synthesizer.reference_source(1.8, [3e-9, 3e-9 + 0.5 * PERIOD], PERIOD)
    text = synthesizer.reference_source(1.8, [3e-9, 3e-9 + PERIOD], PERIOD)
    assert text.startswith("vref ref_src 0 pwl(")
