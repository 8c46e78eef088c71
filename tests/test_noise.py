"""Known-answer tests of the phase noise and jitter estimate"""

import struct

import numpy as np
import pytest

from model import noise

F0 = 3.2e9


def white(level, kind="output", source="test"):
    frequency = np.array([1e3, 1e9])
    return {"source": source, "kind": kind, "frequency": frequency, "density": np.full(2, level)}


def type_one(corner):
    return lambda f: corner / (1j * np.asarray(f, dtype=float))


PARAMS = {"N": 20, "Icp": 300e-6, "f0": F0, "ilfd_pole": 23e6}


# integration

def test_20_mrad_is_one_ps_at_3_2_ghz():
    print("checking 20.1 mrad rms at 3.2 GHz")
    grid = np.linspace(1.0, 2.0, 11)
    assert noise.jitter_ps(grid, np.full(11, (2 * np.pi * F0 * 1e-12) ** 2), F0) == pytest.approx(1.0, rel=1e-9)
    assert noise.jitter_ps(grid, np.full(11, 20.1e-3 ** 2), F0) == pytest.approx(0.99970, rel=1e-4)


def test_white_phase_noise_integrates_to_its_jitter():
    print("integrating a white output phase noise over 10 kHz to 80 MHz")
    sigma = 2 * np.pi * F0 * 1e-12
    level = sigma ** 2 / (noise.BAND[1] - noise.BAND[0])
    result = noise.integrate([white(level)], type_one(1e6), PARAMS)
    assert result["jitter_ps"] == pytest.approx(1.0, rel=1e-3)
    assert result["ssb_dbc"]["test"][0] == pytest.approx(10 * np.log10(level / 2), abs=1e-6)

    # four times the power is twice the jitter, and two sources add in power
    assert noise.integrate([white(4 * level)], type_one(1e6), PARAMS)["jitter_ps"] == pytest.approx(2.0, rel=1e-3)
    both = noise.integrate([white(level, source="a"), white(3 * level, source="b")], type_one(1e6), PARAMS)
    assert both["jitter_ps"] == pytest.approx(2.0, rel=1e-3)
    assert both["share_ps"]["b"] == pytest.approx(np.sqrt(3), rel=1e-3)


def test_vco_noise_is_high_passed_by_the_loop():
    print("checking the VCO's 1/(1+G) against a first-order loop")
    corner = 3e6
    frequency = np.array([corner / 100, corner, corner * 100])
    gain = type_one(corner)(frequency)
    shaped = noise.transfer("vco", frequency, gain, PARAMS)
    assert shaped == pytest.approx(frequency ** 2 / (frequency ** 2 + corner ** 2), rel=1e-9)
    assert shaped[1] == pytest.approx(0.5)


def test_pump_reference_and_ilfd_transfers_in_band():
    print("checking the in-band gains of the pump, reference and ILFD paths")
    frequency = np.array([1e3])
    gain = np.array([1e9 + 0j])
    pump = noise.transfer("pump", frequency, gain, PARAMS)[0]
    assert pump == pytest.approx((20 * 2 * np.pi / 300e-6) ** 2, rel=1e-6)
    assert noise.transfer("reference", frequency, gain, PARAMS)[0] == pytest.approx(400, rel=1e-6)
    at_pole = noise.transfer("ilfd", np.array([23e6]), gain, PARAMS)[0]
    assert at_pole == pytest.approx(25 * 0.5, rel=1e-6)
    assert noise.transfer("output", frequency, gain, PARAMS)[0] == 1.0


def test_information_sources_stay_out_of_the_total():
    print("leaving a stated reference out of the total")
    level = 1e-14
    reference = dict(white(level, kind="output", source="reference"), information=True)
    result = noise.integrate([white(level), reference], type_one(1e6), PARAMS)
    alone = noise.integrate([white(level)], type_one(1e6), PARAMS)
    assert result["jitter_ps"] == pytest.approx(alone["jitter_ps"], rel=1e-12)
    assert result["share_ps"]["reference"] == pytest.approx(alone["jitter_ps"], rel=1e-12)
    assert result["information"] == ["reference"]


def test_stated_reference_levels():
    print("checking the stated reference at 10 kHz and at its floor")
    reference = noise.stated_reference(160e6)
    ssb = 10 * np.log10(reference["density"] / 2)
    assert ssb[0] == pytest.approx(10 * np.log10(10 ** -14.0 + 10 ** -15.5), abs=1e-6)
    assert ssb[-1] == pytest.approx(10 * np.log10(10 ** -15.5 + 10 ** -14.0 * 1e4 / 1e8), abs=1e-6)
    assert reference["information"]


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "falling", "missing", "kind"])
def test_integrate_rejects_garbled_sources(garble):
    print(f"integrating a source with {garble} data")
    component = white(1e-14)
    if garble == "nan":
        component["density"] = np.array([1e-14, np.nan])
    elif garble == "negative":
        component["density"] = np.array([1e-14, -1e-14])
    elif garble == "short":
        component["frequency"] = np.array([1e5, 1e9])
    elif garble == "falling":
        component["frequency"] = np.array([1e9, 1e3])
    elif garble == "missing":
        del component["density"]
    else:
        component["kind"] = "nokind"
    with pytest.raises(noise.NoiseError):
        noise.integrate([component], type_one(1e6), PARAMS)


@pytest.mark.parametrize("name, value", [("N", 0), ("Icp", -1e-6), ("f0", float("nan")), ("ilfd_pole", None)])
def test_integrate_rejects_bad_parameters(name, value):
    print(f"integrating with {name} = {value}")
    params = dict(PARAMS, **{name: value})
    components = [white(1e-14, kind=kind) for kind in noise.KINDS]
    with pytest.raises(noise.NoiseError):
        noise.integrate(components, type_one(1e6), params)


def test_integrate_rejects_a_broken_loop_and_no_source():
    print("integrating with a gain that is not finite, and with no source")
    with pytest.raises(noise.NoiseError):
        noise.integrate([white(1e-14, kind="vco")], lambda f: np.full_like(f, np.nan, dtype=complex), PARAMS)
    with pytest.raises(noise.NoiseError):
        noise.integrate([], type_one(1e6), PARAMS)


def test_loop_gain_accepts_a_scalar_callable():
    print("calling a scalar open-loop gain point by point")
    frequency = np.array([1e5, 1e6])
    gain = noise.loop_gain(lambda f: complex(1e6 / (1j * f)), frequency)
    assert gain == pytest.approx(1e6 / (1j * frequency))


# impulse sensitivity function

def synthetic_kicks(amplitude, charge, period=312.5e-12, kicks=24, drift=2e-7):
    """Crossing times of an oscillator that drifts slowly and steps at each kick by its ISF."""
    spacing = 7.618
    centres = 2e-9 + period * spacing * np.arange(kicks) + 0.37 * period
    cycles = np.arange(int((centres[-1] - 0) / period) + 12)
    edges = cycles * period * (1 + drift * cycles / cycles.size)
    theta, shifts = [], []
    for centre in centres:
        theta.append(2 * np.pi * ((centre - edges[np.searchsorted(edges, centre) - 1]) / period % 1))
        shifts.append(amplitude * np.cos(theta[-1]) * charge)
        edges[edges > centre] -= shifts[-1] * period / (2 * np.pi)
    return edges, centres, np.array(theta), np.array(shifts), period


def test_kick_fit_recovers_each_phase_shift():
    print("fitting steps on drifting crossings")
    edges, centres, theta, shifts, period = synthetic_kicks(3.6e11, 6e-15)
    found_theta, found, residual = noise.kick_phase_shifts(edges, centres, period)
    assert found_theta == pytest.approx(theta, abs=1e-3)
    assert found == pytest.approx(shifts, abs=1e-5)
    assert residual < 1e-16

    # a retarding step comes out with its sign
    negative = noise.kick_phase_shifts(*synthetic_kicks(-3.6e11, 6e-15)[:2], period)[1]
    assert negative == pytest.approx(-shifts, abs=1e-5)


def test_isf_of_a_pure_sine_has_its_known_rms():
    print("fitting a cosine ISF and taking its rms")
    theta = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 24))
    coefficients = noise.fourier_fit(theta, 0.5 * np.cos(theta))
    dense = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    values = noise.fourier_value(coefficients, dense)
    assert np.sqrt(np.mean(values ** 2)) == pytest.approx(0.5 / np.sqrt(2), rel=1e-9)
    assert noise.fourier_value(coefficients, np.array([0.0]), derivative=True)[0] == pytest.approx(0, abs=1e-9)
    assert noise.fourier_value(coefficients, np.array([np.pi / 2]), derivative=True)[0] == pytest.approx(-0.5)

    # Gamma scales the phase per charge by q_max
    assert noise.gamma([2e-3], 1e-15, 1e-12)[0] == pytest.approx(2.0)


def test_fourier_fit_rejects_few_or_garbled_samples():
    print("fitting too few, bunched and NaN samples")
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.linspace(0, 6, 5), np.ones(5))
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.zeros(12), np.ones(12))
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.linspace(0, 6, 12), np.append(np.ones(11), np.nan))


def test_fourier_fit_rejects_kicks_at_two_phases():
    print("fitting kicks that a ring 2.7 % slower than nominal puts near two phases")
    spacing = 4.618 / 1.027
    theta = 2 * np.pi * ((spacing * np.arange(20)) % 1)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(theta, np.cos(theta))

    # the same kicks spaced by the ring's own period spread over the cycle
    theta = 2 * np.pi * ((4.618 * np.arange(20)) % 1)
    assert noise.fourier_fit(theta, np.cos(theta))[1] == pytest.approx(1.0)


def test_cycle_mean_takes_uneven_phases():
    print("averaging cos^2 over unevenly spaced phases")
    theta = np.sort(np.random.default_rng(5).uniform(0, 2 * np.pi, 400))
    assert noise.cycle_mean(theta, np.cos(theta) ** 2) == pytest.approx(0.5, abs=2e-3)
    assert noise.cycle_mean(theta[::-1], np.ones(400)) == pytest.approx(1.0)


def test_cyclostationary_white_noise_matches_the_isf_rms():
    print("phase noise of a white current through a cosine ISF")
    theta = 2 * np.pi * np.arange(32) / 32
    isf = 3e11 * np.cos(theta)
    level = 1e-22
    frequency = np.array([1e4, 1e6])
    base = {"device": np.outer(isf ** 2 * level, np.ones(2))}
    white_level = {"device": isf ** 2 * level}
    expected = level * 3e11 ** 2 / 2 / (2 * np.pi * frequency) ** 2
    unsigned = noise.cyclostationary_phase(theta, base, white_level, {}, frequency)["device"]
    signed = noise.cyclostationary_phase(theta, base, white_level, {"device": np.sign(np.cos(theta))},
                                         frequency)["device"]
    assert unsigned == pytest.approx(expected, rel=1e-9)
    assert signed == pytest.approx(expected, rel=1e-9)

    # flicker at baseband reaches the phase only through the ISF's mean
    base["device"][:, 0] *= 11
    flicker = noise.cyclostationary_phase(theta, base, white_level, {"device": np.sign(np.cos(theta))},
                                          frequency)["device"]
    assert flicker == pytest.approx(expected, rel=1e-9)
    offset = {"device": np.outer((isf + 1e11) ** 2 * level, [11, 1])}
    shifted = noise.cyclostationary_phase(theta, offset, {"device": (isf + 1e11) ** 2 * level},
                                          {"device": np.sign(isf + 1e11)}, frequency)
    excess = (shifted["device"][0] - shifted["device"][1] * (frequency[1] / frequency[0]) ** 2)
    assert excess * (2 * np.pi * frequency[0]) ** 2 == pytest.approx(10 * level * 1e11 ** 2, rel=1e-6)


def test_level_gain_of_a_split_that_moves_over_the_cycle():
    print("frequency gain of a slow level whose charge split follows the cycle")
    theta = 2 * np.pi * np.arange(12) / 12
    isf = np.array([0.0, 3e11, 0.0, 0.0, 0.0])
    omega0 = 2 * np.pi * F0
    capacitance = 2e-12
    split = 0.9 + 0.02 * np.sin(theta)
    levels = np.full((12, 1, 1), 1 / capacitance)
    gain = noise.level_gains(theta, isf, split[:, None], np.zeros((12, 1)), levels, omega0)[0]
    assert gain == pytest.approx(omega0 * 3e11 * 0.02 / 2 * capacitance, rel=1e-6)
    falling = noise.level_gains(theta, isf, (0.9 - 0.02 * np.sin(theta))[:, None], np.zeros((12, 1)), levels,
                                omega0)[0]
    assert falling == pytest.approx(-gain, rel=1e-6)

    # a node whose level no charge sets fails
    with pytest.raises(noise.NoiseError):
        noise.level_gains(theta, isf, split[:, None], np.zeros((12, 1)), np.zeros((12, 1, 1)), omega0)


def test_settled_period_fails_on_drift():
    print("reading the period of a steady and of a drifting sine")
    t = np.arange(0, 20e-9, 2e-12)
    steady = np.sin(2 * np.pi * 3.2e9 * t)
    assert noise.settled_period(t, steady, 20e-9) == pytest.approx(1 / 3.2e9, rel=1e-5)
    drifting = np.sin(2 * np.pi * (3.2e9 * t + 0.5 * 1e17 * t ** 2))
    with pytest.raises(noise.NoiseError):
        noise.settled_period(t, drifting, 20e-9)


# edges

def test_edge_timing_of_a_known_node():
    print("timing noise of a node charged by a known current")
    frequency = np.array([1e4, 1e6, 1e8])
    current = np.array([1e-22 + 9e-22, 1e-22, 1e-22])
    capacitance, slope, width, rate = 10e-15, 20e9, 40e-12, 160e6
    density, variance = noise.edge_timing(frequency, current, capacitance, slope, width, rate)
    assert variance == pytest.approx(1e-22 * width / (2 * (capacitance * slope) ** 2))
    assert density[-1] == pytest.approx(2 * variance / rate)
    assert density[0] - density[-1] == pytest.approx(9e-22 * (width / (capacitance * slope)) ** 2)


def ramp_wave():
    t = np.arange(0, 2e-9, 1e-12)

    def step(at, rising):
        v = 1.8 / (1 + np.exp(-(t - at) / 10e-12))
        return v if rising else 1.8 - v
    # a glitches high before its real edge, so the walk must take the crossing nearest b's
    glitch = step(0.05e-9, True) - step(0.1e-9, True)
    return {"time": t, "v(a)": glitch + step(0.2e-9, True), "v(b)": step(0.35e-9, False),
            "v(c)": step(0.5e-9, True)}


def test_chain_crossings_walk_back_from_the_last_node():
    print("walking back along a chain of edges")
    wave = ramp_wave()
    found = noise.chain_crossings(wave, ("a", "b", "c"), 0.1e-9, 0.0)
    assert found == pytest.approx([0.2e-9, 0.35e-9, 0.5e-9], abs=1e-12)
    slope, width = noise.edge_shape(wave["time"], wave["v(c)"], found[2], 0.0, 1.8)
    assert slope == pytest.approx(1.8 / (4 * 10e-12), rel=0.02)
    assert width == pytest.approx(10e-12 * np.log(9), rel=0.02)
    with pytest.raises(noise.NoiseError):
        noise.chain_crossings(wave, ("a", "b", "c"), 0.6e-9, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.chain_crossings(wave, ("c", "b"), 0.1e-9, 0.0)


# parsing

def test_device_totals_and_their_blocks():
    print("picking device totals from a per-device noise plot")
    plot = {"frequency": np.array([1e4]), "onoise_spectrum": np.array([5e-9]),
            "onoise.m.xvco.xtail.msky130_fd_pr__pfet_01v8": np.array([3e-9]),
            "onoise.m.xvco.xtail.msky130_fd_pr__pfet_01v8.id": np.array([2e-9]),
            "onoise.m.xvco.xtail.msky130_fd_pr__pfet_01v8.1overf": np.array([2.2e-9]),
            "onoise_r.xcoil.rhalf_p": np.array([4e-9]),
            "onoise_r.xcoil.rhalf_p_thermal": np.array([4e-9]),
            "onoise_r.xcoil.rhalf_p_1overf": np.array([0.0])}
    totals = noise.device_totals(plot)
    assert sorted(totals) == ["onoise.m.xvco.xtail.msky130_fd_pr__pfet_01v8", "onoise_r.xcoil.rhalf_p"]
    assert totals["onoise_r.xcoil.rhalf_p"][0] == pytest.approx(16e-18)
    assert [noise.block_of(name) for name in sorted(totals)] == ["xvco", "xcoil"]
    assert noise.block_of("onoise_r2") == "top"
    with pytest.raises(noise.NoiseError):
        noise.device_totals({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-9])})


def raw_bytes(names, rows, complex_data=False):
    header = ["Title: test", "Date: none", "Plotname: AC Analysis",
              f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = b""
    for row in rows:
        for value in row:
            data += struct.pack("<dd", value.real, value.imag) if complex_data else struct.pack("<d", value)
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def test_read_raw_of_known_vectors(tmp_path):
    print("reading real and complex binary raw files")
    path = tmp_path / "real.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.5)]))
    plot = noise.read_raw(path)[0]["data"]
    assert plot["v(a)"] == pytest.approx([1.0, 2.5])
    path = tmp_path / "complex.raw"
    path.write_bytes(raw_bytes(["frequency", "i(v1)"], [(1e6 + 0j, 0.5 - 0.25j)], complex_data=True))
    assert noise.read_raw(path)[0]["data"]["i(v1)"][0] == pytest.approx(0.5 - 0.25j)


def test_read_raw_fails_on_missing_or_cut_files(tmp_path):
    print("reading a missing and a truncated raw file")
    with pytest.raises(noise.SimulationError):
        noise.read_raw(tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.5)])[:-4])
    with pytest.raises(noise.SimulationError):
        noise.read_raw(path)


def test_read_nodes_and_garbled_nodes(tmp_path):
    print("reading a node file and a garbled one")
    path = tmp_path / "nodes.txt"
    path.write_text("* Recorded at simulation time: 1.5e-09\n.ic v(coil_p) = 0.25\n.ic v(xvco.tail) = 1.1\n")
    time, nodes = noise.read_nodes(path)
    assert time == pytest.approx(1.5e-9)
    assert nodes == {"coil_p": 0.25, "xvco.tail": 1.1}
    path.write_text("nothing here\n")
    with pytest.raises(noise.SimulationError):
        noise.read_nodes(path)


def test_measure_sources_needs_the_whole_operating_point(tmp_path):
    print("starting the measurement without the coil's Q and with a garbled vctrl")
    operating = {"band": 5, "vctrl": 0.85, "icp_code": 4, "ilfd_code": 8, "f_ref": 160e6}
    with pytest.raises(noise.NoiseError):
        noise.measure_sources(tmp_path, "", 1.71, operating)
    with pytest.raises(noise.NoiseError):
        noise.measure_sources(tmp_path, "", 1.71, dict(operating, q=10, vctrl="0.85"))


def test_write_report_names_its_run(tmp_path):
    print("writing the spectra for the plot")
    result = noise.integrate([white(1e-14), dict(white(1e-15, source="reference"), information=True)],
                             type_one(1e6), PARAMS)
    path = tmp_path / "phase_noise.csv"
    noise.write_report(path, result, "development run test")
    text = path.read_text().splitlines()
    assert text[0] == "# run development run test"
    assert any(line.startswith("# share_ps reference") and line.endswith("information") for line in text)
    assert text[-1].count(",") == 2
