"""Tests of the kick run's timing on a crowded cycle"""

from pathlib import Path

import numpy as np
import pytest

from model import noise


def kick_phases(frequency, period=1 / 3.2e9):
    starts = noise.kick_times(period, noise.VCO_SETTLE)
    theta = 2 * np.pi * frequency * starts % (2 * np.pi)
    return np.where(np.arange(starts.size) % 2 == 1, theta + np.pi, theta) % (2 * np.pi)


def test_kicks_crowd_at_an_unlucky_offset_and_spread_on_their_own_period():
    values = lambda theta: 1 + np.cos(theta) + 0.3 * np.sin(2 * theta)
    print("kick phases at 3200 and 3202.8 MHz, timed on 3200 MHz, then on 3202.8 MHz")
    theta = kick_phases(3.2e9)
    assert noise.fourier_fit(theta, values(theta))[1] == pytest.approx(1.0, abs=1e-9)
    crowded = kick_phases(3.2028e9)
    with pytest.raises(noise.SpreadError):
        noise.fourier_fit(crowded, values(crowded))
    retimed = kick_phases(3.2028e9, period=1 / 3.2028e9)
    assert noise.fourier_fit(retimed, values(retimed))[1] == pytest.approx(1.0, abs=1e-9)


def test_a_crowded_kick_run_is_repeated_on_its_own_period(tmp_path, monkeypatch):
    calls = []

    def kick_run(folder, includes, vdd, operating, timing):
        calls.append((Path(folder), timing))
        if len(calls) == 1:
            raise noise.CrowdedKicks(1 / 3.2028e9)
        return {"period": timing}

    monkeypatch.setattr(noise, "kick_run", kick_run)
    found = noise.vco_kicks(tmp_path, "", 1.8, {"f_ref": 160e6})
    assert calls == [(tmp_path, pytest.approx(1 / 3.2e9)), (tmp_path / "retimed", pytest.approx(1 / 3.2028e9))]
    assert found["period"] == pytest.approx(1 / 3.2028e9)

    # a second crowded run is not repeated again
    calls.clear()
    monkeypatch.setattr(noise, "kick_run", lambda *args: calls.append(args) or (_ for _ in ()).throw(
        noise.CrowdedKicks(1 / 3.21e9)))
    with pytest.raises(noise.NoiseError):
        noise.vco_kicks(tmp_path, "", 1.8, {"f_ref": 160e6})
    assert len(calls) == 2
