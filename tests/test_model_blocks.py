"""Known-answer tests of the block measurements behind the loop model"""

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from hogard.ngspice import SimulationError
from hogard.oscillator import NotSettled
from model import blocks


def chirp_phase(t, f_start, rate, hold):
    return f_start * t + 0.5 * rate * np.clip(t - hold, 0, None) ** 2


def output_edges(phase, count, stop):
    """Times at which phase(t) passes each whole number, found by root search."""
    edges, cycle = [], math.floor(phase(0.0)) + 1
    while len(edges) < count:
        low, high = (edges[-1] if edges else 0.0), None
        step = 0.2e-9
        while high is None:
            if phase(low + step) >= cycle:
                high = low + step
            else:
                low += step
            if low > stop:
                return np.array(edges)
        edges.append(brentq(lambda t: phase(t) - cycle, low, high, xtol=1e-16))
        cycle += 1
    return np.array(edges)


# tuning runs

def test_tuning_schedule_holds_each_level_and_starts_long():
    ends, steps = blocks.tuning_schedule([0.2, 0.5, 0.9], 10e-9, 2e-9)
    assert ends == pytest.approx([12e-9, 22e-9, 32e-9])
    pairs = [float(value) for value in steps.split()]
    times, offsets = pairs[0::2], pairs[1::2]
    assert np.interp(11e-9, times, offsets) == pytest.approx(0.0)
    assert np.interp(21e-9, times, offsets) == pytest.approx(0.3)
    assert np.interp(31e-9, times, offsets) == pytest.approx(0.7)


def test_settled_frequency_reads_the_late_window_and_fails_on_drift():
    t = np.arange(0, 30e-9, 2e-12)
    steady = np.sin(2 * np.pi * 3.2e9 * t)
    hertz, moved = blocks.settled_frequency(t, steady, 30e-9, 2e-9, 1e-9)
    assert hertz == pytest.approx(3.2e9, rel=1e-5) and abs(moved) < 1e5

    # 3 MHz of drift a window apart must not pass
    drifting = np.sin(2 * np.pi * (3.2e9 * t + 0.5 * 1e15 * t ** 2))
    with pytest.raises(NotSettled):
        blocks.settled_frequency(t, drifting, 30e-9, 2e-9, 1e-9)


def fake_level_runs(drifting, always=False):
    """A stand-in for ngspice.run on the level decks: each level's tank runs at 3000 MHz plus
    100 MHz/V of vcp, and the levels in drifting chirp 1 MHz/ns in the first deck (every deck if
    always). Returns the stand-in and the list of levels each deck held."""
    decks = []

    def run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        found = re.findall(r"alter vbase dc = (\S+)\ntran (\S+) (\S+) 0 \S+\nwrdata (\S+)", deck)
        decks.append([float(level) for level, *_ in found])
        for level, step, stop, table in found:
            t = np.arange(0, float(stop) + float(step) / 2, float(step))
            rate = 1e15 if float(level) in drifting and (always or len(decks) == 1) else 0.0
            phase = (3000e6 + 100e6 * float(level)) * t + 0.5 * rate * t ** 2
            positive = 0.4 * np.sin(2 * np.pi * phase)
            columns = [t, positive, -positive] + [np.zeros_like(t)] * 5
            names = "time v(coil_p) v(coil_n) v(vctrl) v(ilfd_out) v(clk_fb) v(fb_state0) v(fb_state1)"
            np.savetxt(folder / table, np.column_stack(columns), header=names, comments="")
        return ""

    return run, decks


def test_level_law_reads_each_level_and_runs_an_unsettled_one_again(tmp_path, monkeypatch):
    run, decks = fake_level_runs({0.45})
    monkeypatch.setattr(blocks.ngspice, "run", run)
    monkeypatch.setattr(blocks, "coil", lambda corner: "xcoil coil_p coil_n 0 0 hogard_coil")
    print("level runs of a stand-in tank, V_lo drifting in the first deck")
    found = blocks.level_law(tmp_path, "", 1.8, "tt", 3, (8e-9, 16e-9), 1e-9, 0.0)
    expected = [3000e6 + 100e6 * fraction * 1.8 for fraction in blocks.TAP_FRACTIONS]
    assert found["hertz"] == pytest.approx(expected, rel=1e-5)
    assert found["run"] == [8e-9, 16e-9, 8e-9, 8e-9, 8e-9]
    assert found["swing"] == pytest.approx([0.4] * 5, rel=0.01)
    assert decks[1] == [0.45]


def test_level_law_fails_on_a_level_that_never_settles(tmp_path, monkeypatch):
    run, decks = fake_level_runs({0.846}, always=True)
    monkeypatch.setattr(blocks.ngspice, "run", run)
    monkeypatch.setattr(blocks, "coil", lambda corner: "xcoil coil_p coil_n 0 0 hogard_coil")
    with pytest.raises(SimulationError):
        blocks.level_law(tmp_path, "", 1.8, "tt", 3, (8e-9, 16e-9), 1e-9, 0.0)
    assert decks[-1] == [0.846]


def test_echoed_lines_must_all_be_there():
    log = "control_farad 0 1.2e-12\nnoise\ncontrol_farad 1 7.5e-13\n"
    assert blocks.echoed(log, "control_farad", 2) == [1.2e-12, 7.5e-13]
    with pytest.raises(SimulationError):
        blocks.echoed(log, "control_farad", 3)
    assert blocks.echoed("pump_admittance 0 1e-6 -2e-6\n", "pump_admittance", 1, 2) == [[1e-6, -2e-6]]


def test_coil_takes_q_only_where_the_cell_has_it(tmp_path):
    old = tmp_path / "old.spice"
    old.write_text(".subckt hogard_coil coil_p coil_n coil_ct vss\n.ends\n")
    new = tmp_path / "new.spice"
    new.write_text(".subckt hogard_coil coil_p coil_n coil_ct vss q=11.8\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f".include {new}\n")
    assert "q=" not in blocks.subckt_line("hogard_coil", old)
    assert "q=11.8" in blocks.subckt_line("hogard_coil", top)
    with pytest.raises(SimulationError):
        blocks.subckt_line("hogard_vco", top)


# ILFD

def test_tracking_pole_of_a_pure_delay():
    # an output that repeats the input's fifth 0.7 ns late has the group delay 0.7 ns
    f_start, rate, hold, delay = 3.08e9, 8e15, 15e-9, 0.7e-9

    def phase(t):
        return chirp_phase(t - delay, f_start, rate, hold) / 5

    edges = output_edges(phase, 50, 50e-9)
    track = blocks.tracking_pole(edges, f_start, rate, hold)
    assert track["hertz"][0] > f_start and track["hertz"][-1] < f_start + rate * 50e-9
    pole = blocks.band_pole(track, track["hertz"][0], track["hertz"][-1])
    assert pole == pytest.approx(1 / (2 * math.pi * delay), rel=0.01)

    # a range that holds too few readings can't give a pole
    with pytest.raises(SimulationError):
        blocks.band_pole(track, track["hertz"][0], track["hertz"][3])


def test_tracking_pole_fails_on_a_slip():
    f_start, rate, hold = 3.08e9, 8e15, 15e-9

    # the output loses a whole cycle a third of the way along
    def phase(t):
        return chirp_phase(t - 0.7e-9, f_start, rate, hold) / 5 - np.clip((t - 28e-9) / 2e-9, 0, 1)

    edges = output_edges(phase, 50, 50e-9)
    with pytest.raises(SimulationError):
        blocks.tracking_pole(edges, f_start, rate, hold)


def test_slip_frequency_of_an_ilfd_that_lets_go_at_a_known_input():
    f_start, rate, hold, release = 3.2e9, 20e15, 8e-9, 20e-9
    locked = chirp_phase(release, f_start, rate, hold) / 5

    # locked to the input's fifth until release, then free-running at the fifth it had there
    def phase(t):
        if t < release:
            return chirp_phase(t, f_start, rate, hold) / 5
        return locked + (f_start + rate * (release - hold)) / 5 * (t - release)

    edges = output_edges(phase, 60, 60e-9)
    found = blocks.slip_frequency(edges, f_start, rate, hold)

    # the lag reaches half a cycle once (rate / 5) (t - release)^2 / 2 = 0.5, read after a 4-edge mean
    expected = f_start + rate * (release + math.sqrt(5 / rate) - hold)
    assert found == pytest.approx(expected, abs=rate * 4 / 640e6)
    assert blocks.slip_frequency(edges[edges < release], f_start, rate, hold) is None


# pump and filter

def test_pump_admittance_fit_recovers_a_known_branch():
    hertz = blocks.ADMITTANCE_HZ
    omega = 2 * np.pi * np.array(hertz)
    tau = 80e-9
    admittance = 1j * omega * 0.4e-12 - 10e-6 * 1j * omega * tau / (1 + 1j * omega * tau)
    capacitance, (conductance, found_tau), worst = blocks.pump_admittance_fit(hertz, admittance)
    assert capacitance == pytest.approx(0.4e-12, rel=1e-3)
    assert conductance == pytest.approx(-10e-6, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=1e-3)
    assert worst < 1e-3


def test_drive_points_rise_at_each_edge():
    text = blocks.drive_points([1e-9, 7.25e-9], 6.25e-9, 1.8)
    values = [float(value) for value in text.split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(1e-9, times, volts) == pytest.approx(0.9)
    assert np.interp(7.25e-9, times, volts) == pytest.approx(0.9)
    assert np.interp(2e-9, times, volts) == pytest.approx(1.8)
    assert np.interp(5e-9, times, volts) == pytest.approx(0.0)


def test_stepped_levels_change_after_each_hold():
    ends = [2e-6, 3e-6, 4e-6]
    values = [float(value) for value in blocks.stepped([0, 1, 1, 0], ends, 1.8).split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(1.9e-6, times, volts) == pytest.approx(0.0)
    assert np.interp(2.5e-6, times, volts) == pytest.approx(1.8)
    assert np.interp(3.5e-6, times, volts) == pytest.approx(1.8)
    assert np.interp(4.5e-6, times, volts) == pytest.approx(0.0)


def test_code_currents_read_each_hold_and_fail_on_a_current_still_moving():
    ends, _ = blocks.code_ends(3)
    time = np.linspace(0, ends[-1], 20001)
    steps = np.array([100e-6, 250e-6, 180e-6])
    current = steps[np.clip(np.searchsorted(ends, time), 0, 2)]
    assert blocks.code_currents(time, current, ends) == pytest.approx([100e-6, 250e-6, 180e-6], abs=1e-9)

    # 1 uA a microsecond of drift in the last code must not pass
    drifting = current + np.where(time > ends[1], 1.0 * (time - ends[1]), 0.0)
    with pytest.raises(SimulationError):
        blocks.code_currents(time, drifting, ends)


def test_window_mean_interpolates_its_ends_and_refuses_a_window_outside():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert blocks.window_mean(time, value, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(SimulationError):
        blocks.window_mean(time, value, 1.0, 3.0)


def test_nodeset_turns_initial_conditions_into_node_sets(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(xcp.dump) = 0.8461\n")
    text = blocks.nodeset(path).read_text().splitlines()
    assert text == [".nodeset v(vdd) = 1.8", ".nodeset v(xcp.dump) = 0.8461"]
    empty = tmp_path / "empty.txt"
    empty.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        blocks.nodeset(empty)


def test_run_for_figures_reads_the_echo_file_and_fails_without_it(tmp_path):
    deck = """* figures of a divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
op
let half = v(b)
echo divider 0 $&half >> figures.txt
.endc
.end
"""
    text = blocks.run_for_figures(deck, tmp_path, "divider")
    assert blocks.echoed(text, "divider", 1) == pytest.approx([1.2])
    with pytest.raises(SimulationError):
        blocks.run_for_figures(deck.replace(" >> figures.txt", ""), tmp_path, "silent")


def test_vco_nodes_keep_the_oscillator_nodes_and_fail_without_them(tmp_path, monkeypatch):
    written = {"text": ".ic v(xvco.tail) = 0.91\n.ic v(xvco.gate_mid) = 1.2585\n.ic v(xbias.nbias) = 0.75\n"
                       ".ic v(vctrl) = 0.67\n"}

    def run(deck, folder, name):
        assert "op\nwrnodev nodes.txt" in deck and "vbase vcp 0 dc 0.6677" in deck
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "nodes.txt").write_text(written["text"])
        return ""

    monkeypatch.setattr(blocks.ngspice, "run", run)
    monkeypatch.setattr(blocks, "coil", lambda corner: "xcoil coil_p coil_n 0 0 hogard_coil")
    found = blocks.vco_nodes(tmp_path, "", 1.8, "tt", 4, 0.6677)
    assert found == {"tail": 0.91, "gate_mid": 1.2585}

    written["text"] = ".ic v(xbias.nbias) = 0.75\n"
    with pytest.raises(SimulationError):
        blocks.vco_nodes(tmp_path / "other", "", 1.8, "tt", 4, 0.6677)
