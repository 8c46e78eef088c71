"""Tests of the ILFD and divide-by-4 netlists: ports, model bins and the nodes that benches probe"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ILFD = ROOT / "spice" / "hogard_ilfd.spice"
DIV4 = ROOT / "spice" / "hogard_div4.spice"

# the smallest finger width of the kit's widest model bin, in um
WIDE_BIN = 7.0


def devices(path):
    """Instance lines of a subcircuit file as (name, nodes, model, parameters)."""
    found = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found.append((words[0], plain[:-1], plain[-1], parameters))
    if not found:
        raise ValueError(f"{path}: no instances")
    return found


def mosfets(path):
    return [device for device in devices(path) if re.search(r"[np]fet_01v8", device[2])]


def test_ports_are_unchanged():
    print("hogard_ilfd ports")
    header = re.search(r"^\.subckt\s+hogard_ilfd\s+(.*)$", ILFD.read_text(), re.MULTILINE)
    assert header and header.group(1).split() == ["vdd", "vss", "inj", "ilfd0", "ilfd1", "ilfd2", "ilfd3",
                                                   "ib_ilfd", "ilfd_out"]


@pytest.mark.parametrize("path", [ILFD, DIV4], ids=["ilfd", "div4"])
def test_fingers_share_the_bin_of_the_total_width(path):
    print(f"finger widths of {path.name}")
    fingered = [(name, float(p["w"]), int(p["nf"])) for name, _, _, p in mosfets(path) if int(p.get("nf", 1)) > 1]
    for name, width, fingers in fingered:
        assert width / fingers >= WIDE_BIN, f"{name}: {width / fingers:g} um fingers"


@pytest.mark.parametrize("path", [ILFD, DIV4], ids=["ilfd", "div4"])
def test_no_multiplier(path):
    print(f"no m= in {path.name}")
    for name, _, _, parameters in devices(path):
        assert "m" not in parameters and "mult" not in parameters, name


def test_dac_units_are_binary():
    print("sink DAC widths in units of the bit 0 device")
    width = {name: float(p["w"]) for name, _, _, p in mosfets(ILFD)}
    unit = width["Xbit0"]
    assert [width[f"Xbit{bit}"] / unit for bit in range(4)] == [1, 2, 4, 8]
    assert width["Xbase"] / unit == 24
    assert width["Xdiode"] / unit == 53
    assert width["Xcopy"] / width["Xref"] == 24


def test_each_branch_has_a_switch_and_a_dump():
    print("code switching of the sink branches")
    by_name = {name: (nodes, p) for name, nodes, _, p in mosfets(ILFD)}
    for bit in range(4):
        switch, _ = by_name[f"Xswitch{bit}"]
        dump, _ = by_name[f"Xdump{bit}"]
        assert switch[:3] == [f"branch{bit}", f"on{bit}", "source"]
        assert dump[:3] == [f"branch{bit}", f"ilfd{bit}", "vdd"]


def test_probed_nodes_exist():
    print("nodes that the jitter estimate and the benches reach")
    ilfd_nodes = {node for _, nodes, _, _ in devices(ILFD) for node in nodes}
    assert {f"ring{k}" for k in range(1, 6)} | {"tail", "bufin", "buf", "pquiet"} <= ilfd_nodes
    ring_n = [nodes for name, nodes, _, _ in mosfets(ILFD) if name.startswith("Xringn")]
    assert len(ring_n) == 5 and all(nodes[2] == "tail" for nodes in ring_n)
    assert "retime3" in {node for _, nodes, _, _ in devices(DIV4) for node in nodes}


def test_parser_fails_on_an_empty_file(tmp_path):
    print("a file with no instances")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt nothing a b\n.ends nothing\n")
    with pytest.raises(ValueError, match="no instances"):
        devices(empty)
