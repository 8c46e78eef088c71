"""Tests of the coil Q that each corner runs"""

import tomllib
from pathlib import Path

import pytest

from hogard.corners import coil_q, coil_q_at

ROOT = Path(__file__).resolve().parents[1]


def test_each_corner_has_its_q():
    print("coil Q at tt, ss and ff")
    assert coil_q("tt") == 12.0
    assert coil_q("ss") == 10.0
    assert coil_q("ff") == 12.0


def test_slow_corner_runs_the_weakest_tank():
    print("ss runs the lowest Q of the three")
    assert coil_q("ss") < min(coil_q("tt"), coil_q("ff"))


@pytest.mark.parametrize("corner, q", [("ss_cold", 12.0), ("ff_hot_low", 10.0),
                                       ("ss_passive_low", 10.0), ("ff_passive_high", 12.0)])
def test_each_crossing_has_its_q(corner, q):
    print(f"coil Q at {corner}")
    assert coil_q(corner) == q


def test_hot_corners_run_the_weaker_tank():
    print("every corner in the crossing and sign-off files runs Q 10 at 125 C and Q 12 below")
    found = []
    for path in (ROOT / "signoff" / "hogard.limits.toml", ROOT / "benches" / "crossings.toml"):
        with open(path, "rb") as source:
            found += tomllib.load(source)["corner"]
    assert len(found) == 7
    for corner in found:
        assert coil_q(corner["name"]) == (10.0 if corner["temp"] == 125 else 12.0), corner["name"]


@pytest.mark.parametrize("corner", ["sf", "TT", "", None, 12, "ss_hot", "ss-cold"])
def test_unknown_corner_fails(corner):
    print(f"corner {corner!r}")
    with pytest.raises(ValueError, match="no coil Q"):
        coil_q(corner)


@pytest.mark.parametrize("temp, q", [(-40, 12.0), ("-40.0", 12.0), (27, 12.0), (125, 10.0)])
def test_each_temperature_has_its_q(temp, q):
    print(f"coil Q at {temp} C")
    assert coil_q_at(temp) == q


@pytest.mark.parametrize("temp", [85, "", "cold", None])
def test_other_temperature_fails(temp):
    print(f"no coil Q at {temp!r}")
    with pytest.raises((ValueError, TypeError)):
        coil_q_at(temp)


def test_temperature_agrees_with_every_corner():
    print("the Q of each corner's own temperature is the corner's Q")
    for path in (ROOT / "signoff" / "hogard.limits.toml", ROOT / "benches" / "crossings.toml"):
        with open(path, "rb") as source:
            for corner in tomllib.load(source)["corner"]:
                assert coil_q_at(corner["temp"]) == coil_q(corner["name"]), corner["name"]
