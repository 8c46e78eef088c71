"""Tests of the device merges of extracted netlists"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import merge_devices
from merge_devices import NetlistError, merge, merge_series

NETLIST = """\
.subckt cell vdd vss a y
X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=2.61 pd=18.58 as=1.305 ps=9.29 w=9 l=0.15
X2 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=3.132 pd=22.18 as=3.132 ps=22.18 w=10.8 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=10.8 l=0.5
X5 a y vss sky130_fd_pr__res_high_po_0p35 l=3
C1 y vss 1.5f
.ends cell
"""


def device(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            words = line.split()
            return words[1:5], dict(word.split("=") for word in words[6:])
    raise AssertionError(f"{name} is missing")


def test_fingers_join_with_reversed_junctions():
    print("merging two pMOS fingers, the second reversed")
    merged, groups = merge(NETLIST)
    nodes, values = device(merged, "X1")
    assert nodes == ["y", "a", "vdd", "vdd"]
    assert float(values["w"]) == pytest.approx(18)
    assert values["nf"] == "2"

    # the reversed finger's source junction lies on y
    assert float(values["ad"]) == pytest.approx(2.61 + 1.305)
    assert float(values["as"]) == pytest.approx(1.305 + 1.305)
    assert float(values["pd"]) == pytest.approx(18.58 + 9.29)
    assert "X2 " not in merged
    assert groups == 3


def test_other_length_stays_apart():
    print("keeping an nMOS of another length apart")
    merged, _ = merge(NETLIST)
    assert float(device(merged, "X3")[1]["w"]) == pytest.approx(10.8)
    assert float(device(merged, "X4")[1]["l"]) == pytest.approx(0.5)


def test_other_lines_pass_through():
    print("keeping resistors, capacitors and subcircuit lines")
    merged, _ = merge(NETLIST)
    for line in ("X5 a y vss sky130_fd_pr__res_high_po_0p35 l=3", "C1 y vss 1.5f", ".ends cell"):
        assert line in merged


def test_scaled_values_read():
    print("reading a junction perimeter written with a k suffix")
    merged, _ = merge("X1 vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=161.4 ps=1.15078k w=10 l=10\n"
                      "X2 vdd g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=10\n")
    values = device(merged, "X1")[1]
    assert float(values["ps"]) == pytest.approx(1150.78)
    assert float(values["w"]) == pytest.approx(20)


@pytest.mark.parametrize("line", [
    "X1 y a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=9 l=0.15",
    "X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=nine l=0.15",
    "X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 w=9 l=0.15",
    "X1 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps w=9 l=0.15",
])
def test_garbled_device_fails(line):
    print(f"refusing {line!r}")
    with pytest.raises(NetlistError):
        merge(line + "\n")


CHAIN = """\
.subckt cell a b vss
X1 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 n2 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=40
X4 b c vss sky130_fd_pr__res_high_po_0p35 l=5
X5 c vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.15
C1 n1 vss 2f
C2 n2 vss 3f
C3 n1 n2 1f
.ends cell
"""


@pytest.fixture
def short_chains(monkeypatch):
    monkeypatch.setattr(merge_devices, "LONG_CHAIN", 2)


def test_short_chain_stays():
    print("keeping a chain of three bodies as drawn")
    assert merge_series(CHAIN) == (CHAIN, 0)


def test_series_chain_joins(short_chains):
    print("joining three bodies in series, the middle one reversed")
    merged, chains = merge_series(CHAIN)
    assert chains == 1
    lines = merged.splitlines()
    assert "X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=70" in lines
    assert not any(line.startswith(("X2 ", "X3 ")) for line in lines)

    # n1 lies 10 of 70 along, nearer a; n2 lies 30 of 70 along, nearer a too
    assert "C1 a vss 2f" in lines
    assert "C2 a vss 3f" in lines
    assert not any(line.startswith("C3 ") for line in lines)


def test_other_model_and_port_stay_apart(short_chains):
    print("keeping a body of another model and a port between bodies apart")
    merged, _ = merge_series(CHAIN)
    assert "X4 b c vss sky130_fd_pr__res_high_po_0p35 l=5" in merged.splitlines()
    two = ".subckt cell a b m vss\nX1 a m vss sky130_fd_pr__res_xhigh_po_0p35 l=1\n" \
          "X2 m b vss sky130_fd_pr__res_xhigh_po_0p35 l=1\n.ends cell\n"
    assert merge_series(two) == (two, 0)


def test_far_inner_capacitor_moves_to_far_end(short_chains):
    print("moving a capacitor past the middle of the chain to the far end")
    text = ".subckt cell a b vss\nX1 a n vss sky130_fd_pr__res_xhigh_po_0p35 l=30\n" \
           "X2 n b vss sky130_fd_pr__res_xhigh_po_0p35 l=10\nC1 n vss 2f\n.ends cell\n"
    merged, _ = merge_series(text)
    assert "C1 b vss 2f" in merged.splitlines()


@pytest.mark.parametrize("line", [
    "X1 a b sky130_fd_pr__res_xhigh_po_0p35 l=10",
    "X1 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=10",
    "R1 a b 10k",
])
def test_garbled_resistor_fails(line):
    print(f"refusing {line!r}")
    with pytest.raises(NetlistError):
        merge_series(line + "\n")
