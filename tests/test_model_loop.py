"""Known-answer tests of the time-domain loop model"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.loop import DIV4_STATES, Loop
from model.params import Params

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TAPS = [round(fraction * VDD, 4) for fraction in (0.13, 0.25, 0.47, 0.69, 0.81)]
KVCO = 150e6
START = 1e-6


def law(band, v):
    # band 2 runs at exactly 3.2 GHz at V_mid, bands 50 MHz apart
    return 3.2e9 + 50e6 * (band - 2) + KVCO * (v - TAPS[2])


def make_params(**changes):
    params = Params(corner="test", vdd=VDD, tuning_vctrl=TAPS,
                    tuning_hz=[[law(band, v) for v in TAPS] for band in range(8)],
                    control_capacitance=[0.7e-12] * 8, start_time=START,
                    icp_dc=[15e-6 * (16 + code) for code in range(16)],
                    charge_levels=[TAPS[1], TAPS[3]], charge_ratio=[1.0, 1.0],
                    ilfd_free=[640e6 * (1 + 0.05 * (8 - code)) for code in range(16)],
                    ilfd_lock_edges=[-0.05, 0.05], source={"generator": "tests/test_model_loop.py"})
    return dataclasses.replace(params, **changes).check()


def run(loop, stop, f_ref=None, ref_from=0.0, ref_until=math.inf, offset=0.1e-9):
    """Advance the loop to stop, with reference edges at f_ref between ref_from and ref_until."""
    events, references = [], []
    if f_ref is None:
        return loop.advance(stop), references
    period = 1 / f_ref
    edge = offset + math.ceil(max(ref_from - offset, loop.now - offset) / period) * period
    while edge <= stop:
        if edge <= ref_until:
            loop.reference_edge(edge)
            references.append(edge)
        events += loop.advance(edge)
        edge += period
    events += loop.advance(stop)
    return events, references


def times(events, signal, value=None):
    return np.array([event.time for event in events
                     if event.signal == signal and (value is None or event.value == value)])


def rate(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def forced(tap, band=2, ilfd_code=8, **changes):
    loop = Loop(make_params(**changes), seed=3)
    loop.set_inputs(0.0, en=1, band=band, ilfd_code=ilfd_code, icp_code=4, vctrl_force=1, vctrl_sel=tap)
    return loop


def locked_loop(f_ref=160e6, release=2e-6, stop=8e-6, **changes):
    loop = forced(2, **changes)
    loop.set_inputs(release, vctrl_force=0)
    events, references = run(loop, stop, f_ref, ref_from=release - 5e-9)
    return loop, events, references


# forced VCO

def test_forced_vco_gives_twenty_times_160_mhz_only_at_its_computed_vctrl():
    print("forcing each tap of band 2 and reading clk_fb")
    for tap in range(5):
        loop = forced(tap)
        events, _ = run(loop, 4e-6)
        fb = times(events, "clk_fb")
        fb = fb[fb > 3e-6]
        expected = law(2, TAPS[tap]) / 20
        assert rate(fb) == pytest.approx(expected, rel=1e-6)
        assert loop.vctrl == pytest.approx(TAPS[tap], abs=1e-4)
        if tap == 2:
            assert rate(fb) == pytest.approx(160e6, rel=1e-6)
        else:
            assert abs(rate(fb) / 160e6 - 1) > 0.005


def test_nothing_runs_before_the_start_time():
    loop = forced(2)
    events, _ = run(loop, START - 1e-9)
    assert events == []
    events, _ = run(loop, START + 50e-9)
    fb = times(events, "clk_fb")
    assert fb.size >= 6 and fb[0] >= START


def test_force_buffer_charges_c2_through_r2():
    # with the buffer stiff, C2 follows the tap with R2 C2, C1 and C3 charged almost at once
    params = make_params()
    loop = Loop(params, seed=1)
    loop.set_inputs(0.0, en=1, band=2, vctrl_force=1, vctrl_sel=2)
    tau = params.r2 * params.c2
    loop.advance(START + tau)
    assert loop.nodes[1] / TAPS[2] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert loop.vcp == pytest.approx(TAPS[2], abs=2e-3)


def test_force_buffer_sinks_no_more_than_its_limit():
    params = make_params(force_sink=50e-6)
    loop = Loop(params, seed=1)
    loop.set_inputs(0.0, en=1, band=2, vctrl_force=1, vctrl_sel=4)
    loop.advance(START + 3e-6)
    loop.set_inputs(loop.now, vctrl_sel=0)

    # while the buffer is limited, the filter loses charge at exactly the sink current
    def charge():
        return params.c1 * loop.nodes[0] + params.c2 * loop.nodes[1] + 0.7e-12 * loop.nodes[2]

    loop.advance(loop.now + 20e-9)
    before, start = charge(), loop.now
    loop.advance(start + 200e-9)
    assert (charge() - before) / (loop.now - start) == pytest.approx(-50e-6, rel=0.01)
    assert loop.vcp > TAPS[0] + 0.1


# ILFD

def test_ilfd_inside_its_lock_range_divides_by_exactly_twenty():
    loop = forced(3, ilfd_code=8)
    events, _ = run(loop, 4e-6)
    fb = times(events, "clk_fb")
    fb = fb[fb > 3e-6]
    assert loop.ilfd_locked
    assert loop.vco_frequency / rate(fb) == pytest.approx(20, rel=1e-6)


def test_ilfd_outside_its_lock_range_slips_at_adlers_beat():
    params = make_params()
    loop = forced(3, ilfd_code=2)
    events, _ = run(loop, 6e-6)
    fb = times(events, "clk_fb")
    fb = fb[fb > 3e-6]
    injected = loop.vco_frequency / 5
    offset = injected - params.ilfd_centre(2)
    half = params.ilfd_half_range(2)
    assert abs(offset) > half and not loop.ilfd_locked
    beat = math.copysign(math.sqrt(offset ** 2 - half ** 2), offset)
    assert 4 * rate(fb) == pytest.approx(injected - beat, rel=2e-3)
    assert abs(loop.vco_frequency / rate(fb) - 20) > 0.2


def test_ilfd_follows_a_vco_phase_step_through_its_pole():
    params = make_params()
    loop = forced(3, ilfd_code=8)
    loop.advance(3e-6)
    offset = loop.vco_frequency / 5 - params.ilfd_centre(8)
    half = params.ilfd_half_range(8)
    pole = math.sqrt(half ** 2 - offset ** 2)

    def lag():
        return loop.vco_phase / 5 - loop.ilfd_phase

    settled = lag()
    loop.vco_phase += 5 * 0.01
    start = loop.now
    loop.advance(start + 1 / (2 * math.pi * pole))
    assert (lag() - settled) / 0.01 == pytest.approx(math.exp(-1), abs=0.01)


# dividers

def test_fb_state_counts_down_four_times_a_clk_fb_cycle():
    params = make_params()
    loop = forced(2)
    events, _ = run(loop, 3e-6)
    states = [event for event in events if event.signal == "fb_state" and event.time > 2e-6]
    values = [event.value for event in states]
    start = values.index(3)
    assert values[start:start + 8] == [3, 2, 1, 0, 3, 2, 1, 0]
    fb = times(events, "clk_fb")
    twos = np.array([event.time for event in states if event.value == DIV4_STATES[2]])
    paired = fb[fb > twos[0]][:5]
    assert np.allclose(paired - twos[:5], params.divider_delay - params.state_delay, atol=1e-15)


def test_monitor_runs_at_a_32nd_of_the_vco_only_while_enabled():
    loop = forced(3)
    events, _ = run(loop, 3e-6)
    assert times(events, "clk_mon").size == 0
    loop.set_inputs(3e-6, mon_en=1)
    events, _ = run(loop, 4e-6)
    monitor = times(events, "clk_mon")
    assert rate(monitor) == pytest.approx(loop.vco_frequency / 32, rel=1e-6)
    loop.set_inputs(4e-6, mon_en=0)
    events, _ = run(loop, 5e-6)
    assert times(events, "clk_mon").size == 0


# closed loop

def test_closed_loop_locks_where_the_law_gives_twenty_times_the_reference():
    for f_ref in (156e6, 164e6):
        loop, events, references = locked_loop(f_ref=f_ref)
        fb = times(events, "clk_fb")
        assert loop.vctrl == pytest.approx(loop.laws[2].vctrl_at(20 * f_ref), abs=1e-4)
        last = references[-20:]
        nearest = fb[np.searchsorted(fb, last[0] - 1e-9):][:20]
        assert np.max(np.abs(nearest - last)) < 1e-12


def test_reference_lead_pumps_up_and_lag_pumps_down():
    for lead, sign in ((1e-9, 1), (-1e-9, -1)):
        # stop just after a reference edge, so the next one can be moved either way
        loop, events, references = locked_loop(stop=0.1e-9 + 800 / 160e6 + 1e-9)
        start = loop.vctrl
        edge = references[-1] + 1 / 160e6
        loop.reference_edge(edge - lead)
        loop.advance(edge + 3e-9)
        assert sign * (loop.vctrl - start) > 1e-3


def test_clamps_keep_vcp_inside_the_outer_taps():
    # the reference asks for more than band 2 reaches at V_hi', then for less than it reaches at V_lo'
    for f_ref, tap, sign in ((170e6, 4, 1), (150e6, 0, -1)):
        loop = forced(2)
        loop.set_inputs(2e-6, vctrl_force=0)
        peak = TAPS[2]
        for stop in np.arange(2.1e-6, 6e-6, 0.1e-6):
            run(loop, stop, f_ref, ref_from=2e-6)
            peak = max(peak * sign, loop.vcp * sign) * sign
        assert sign * (peak - TAPS[tap]) < 0.005
        assert sign * (loop.vcp - TAPS[tap]) > -0.02


def test_missing_reference_holds_the_pump_on_the_third_fb_edge():
    loop, events, references = locked_loop(stop=6e-6)
    locked_state = list(loop.nodes)
    last = references[-1]
    events, _ = run(loop, last + 30e-9)
    fb = times(events, "clk_fb")
    hold = [event for event in events if event.signal == "cp_hold"]
    assert [event.value for event in hold] == [1]

    # the edge that met the last reference edge counts as the first
    assert hold[0].time == pytest.approx(fb[1], abs=1e-15)

    # dn ran from the second fb edge to the hold, one fb period, and nothing after
    params = loop.params
    capacitance = (params.c1, params.c2, params.control_capacitance[2])

    def charge():
        return sum(c * v for c, v in zip(capacitance, loop.nodes))

    run(loop, loop.now + 100e-9)
    held, settled = charge(), loop.vctrl
    run(loop, loop.now + 200e-9)
    assert charge() == pytest.approx(held, abs=1e-17)
    assert loop.vctrl == pytest.approx(settled, abs=1e-4)
    lost = sum(c * v for c, v in zip(capacitance, locked_state)) - held
    assert lost == pytest.approx(params.icp_dc[4] * (fb[1] - fb[0]), rel=0.01)

    loop.reference_edge(loop.now + 1e-9)
    events = loop.advance(loop.now + 2e-9)
    assert [(event.signal, event.value) for event in events if event.signal == "cp_hold"] == [("cp_hold", 0)]


def test_shifting_the_feedback_moves_its_edges_ahead_by_that_share_of_a_cycle():
    period = 1 / 160e6
    for shift in (0.1, 0.25, 0.6, 0.95):
        plain, moved = forced(2), forced(2)
        for loop in (plain, moved):
            loop.advance(3e-6)
        moved.shift_feedback(shift)
        edges = [times(loop.advance(3.1e-6), "clk_fb") for loop in (plain, moved)]
        ahead = (edges[0][3] - edges[1][edges[1] > edges[0][3] - period][0]) / period
        assert ahead == pytest.approx(shift, abs=1e-4)


def test_same_seed_gives_the_same_edges_and_another_seed_other_phases():
    first = run(forced(2), 2e-6)[0]
    second = run(forced(2), 2e-6)[0]
    assert first == second
    other = Loop(make_params(), seed=4)
    other.set_inputs(0.0, en=1, band=2, ilfd_code=8, vctrl_force=1, vctrl_sel=2)
    assert times(run(other, 2e-6)[0], "clk_fb")[0] != times(first, "clk_fb")[0]


# inputs and files

def test_bad_inputs_fail():
    loop = forced(2)
    with pytest.raises(ValueError):
        loop.set_inputs(0.0, band=8)
    with pytest.raises(ValueError):
        loop.set_inputs(0.0, icp=3)
    with pytest.raises(ValueError):
        loop.set_inputs(0.0, vctrl_sel=2.5)
    loop.advance(1e-6)
    with pytest.raises(ValueError):
        loop.reference_edge(0.5e-6)
    with pytest.raises(ValueError):
        loop.advance(0.9e-6)


def test_committed_tt_set_loads_and_a_garbled_one_fails(tmp_path):
    params = Params.load(ROOT / "tests" / "cases" / "model_tt.json")
    assert params.corner == "tt" and params.source["generator"]
    data = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    data["icp_dc"] = data["icp_dc"][:15]
    broken = tmp_path / "short.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(broken)
    data = json.loads((ROOT / "tests" / "cases" / "model_tt.json").read_text())
    data["tuning_hz"][3] = data["tuning_hz"][3][::-1]
    broken.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(broken)
    data["pump_gain"] = 1
    broken.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.load(broken)
