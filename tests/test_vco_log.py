"""Tests of the vco bench's reading of its echo line"""

import importlib.util
from pathlib import Path

import pytest

from hogard.ngspice import SimulationError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "vco.py"


def bench():
    spec = importlib.util.spec_from_file_location("vco_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_reads_the_echo_line():
    print("echo line among other stdout lines")
    log = "Circuit: band 3\nNo. of Data Rows : 1\ncontrol_node_farad 4.125e-13\nNote: done\n"
    assert bench().control_capacitance(log, "band3") == pytest.approx(4.125e-13, rel=1e-9)


def test_reads_each_value_as_its_own():
    print("two logs with unequal values, in both orders")
    read = bench().control_capacitance
    small, large = "control_node_farad 2.5e-13\n", "control_node_farad 7.5e-13\n"
    assert read(small, "a") < read(large, "b")
    assert read(large, "b") == pytest.approx(3 * read(small, "a"))


@pytest.mark.parametrize("log", [
    "",
    "Note: no echo line\n",
    "control_node_farad\n",
    "control_node_farad 4.1\n25e-13\n",
    "control_node_farad 4.125e-13 F\n",
    "control_node_farad 4.1Note: stderr landed here\n",
    "control_node_farad nan\n",
    "control_node_farad -4.125e-13\n",
    "control_node_farad 4.125e-13\ncontrol_node_farad 4.125e-13\n",
])
def test_missing_or_garbled_line_fails(log):
    print(f"log {log!r}")
    with pytest.raises(SimulationError):
        bench().control_capacitance(log, "band3")
