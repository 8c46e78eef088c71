"""Tests of the coil Q that each corner runs"""

import pytest

from hogard.corners import coil_q


def test_each_corner_has_its_q():
    print("coil Q at tt, ss and ff")
    assert coil_q("tt") == 12.0
    assert coil_q("ss") == 10.0
    assert coil_q("ff") == 12.0


def test_slow_corner_runs_the_weakest_tank():
    print("ss runs the lowest Q of the three")
    assert coil_q("ss") < min(coil_q("tt"), coil_q("ff"))


@pytest.mark.parametrize("corner", ["sf", "TT", "", None, 12])
def test_unknown_corner_fails(corner):
    print(f"corner {corner!r}")
    with pytest.raises(ValueError, match="no coil Q"):
        coil_q(corner)
