"""Tests of the ILFD layout script's schematic reader and ring plan"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("hogard_ilfd_layout", ROOT / "layout" / "hogard_ilfd.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CELL = """* test cell
.subckt hogard_ilfd vdd vss a b
Xbit1 branch1 mirror bit1_deg vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 $ 2 units
Xref a a ref_deg vdd sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=1 nf=2
Xfilter a b vss sky130_fd_pr__res_xhigh_po_0p35 l=1750 $ about 10 MOhm
Xcouple gate a sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends hogard_ilfd
"""


def cell_with(line):
    return CELL.replace(".ends", line + "\n.ends")


def test_known_lines_give_their_sizes():
    print("reading a cell of four devices")
    ports, devices = layout.read_schematic(CELL)
    assert ports == ["vdd", "vss", "a", "b"]
    assert list(devices) == ["Xbit1", "Xref", "Xfilter", "Xcouple"]
    bit = devices["Xbit1"]
    assert (bit.w, bit.l, bit.nf, bit.finger) == (16, 1, 2, 8)
    assert bit.nodes == ("branch1", "mirror", "bit1_deg", "vss")
    assert devices["Xref"].nf == 2 and devices["Xref"].model.endswith("pfet_01v8_lvt")
    resistor = devices["Xfilter"]
    assert (resistor.kind, resistor.w, resistor.l) == ("res", 0.35, 1750)
    capacitor = devices["Xcouple"]
    assert capacitor.nodes == ("gate", "a") and (capacitor.w, capacitor.l) == (16, 16)


def test_the_project_schematic_reads():
    print("reading spice/hogard_ilfd.spice")
    ports, devices = layout.read_schematic(layout.SCHEMATIC.read_text())
    assert ports[:3] == ["vdd", "vss", "inj"]
    assert {"Xinjector", "Xfilter", "Xcouple", "Xbypass"} <= set(devices)


@pytest.mark.parametrize("line", [
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 w= l=1",
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 w=abc l=1",
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2.5",
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 w=-8 l=1",
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 l=1",
    "Xbad a b c sky130_fd_pr__nfet_01v8 w=8 l=1",
    "Xbad a b c vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2",
    "Xbad a b vss sky130_fd_pr__res_high_po_0p35 w=0.35",
    "Xbad a b c vss w=8 l=1",
    "Rbad a b 1k",
], ids=["empty", "word", "half-finger", "negative", "no-w", "three-nodes", "multiplier", "no-l",
        "no-model", "bare-resistor"])
def test_garbled_lines_fail(line):
    print(f"refusing: {line}")
    with pytest.raises(layout.SchematicError):
        layout.read_schematic(cell_with(line))


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__res_high_po_1p00",
                                   "sky130_fd_pr__cap_mim_m3_2", "nokit_nfet"])
def test_models_it_cannot_draw_fail(model):
    print(f"refusing model {model}")
    with pytest.raises(layout.SchematicError, match="no drawing for model"):
        layout.read_schematic(cell_with(f"Xodd a b c vss {model} w=8 l=1"))


def test_missing_cell_fails():
    print("refusing a file without the cell")
    with pytest.raises(layout.SchematicError):
        layout.read_schematic(CELL.replace("hogard_ilfd", "other"))


def test_long_resistor_is_split_into_equal_bodies():
    print("splitting a 1750 um resistor for 33.4 um bodies")
    _, devices = layout.read_schematic(CELL)
    segments, flip = layout.resistor_segments(devices["Xfilter"], layout.nm(33.4), "vss")
    assert segments == 56 and flip
    assert layout.nm(1750) % segments == 0 and layout.nm(1750) // segments <= layout.nm(33.4)


def test_wide_mos_is_split_into_whole_fingers():
    print("splitting 64 fingers of 8 um for a 90 um row")
    device = layout.Device("Xdiode", ("m", "m", "d", "vss"), "sky130_fd_pr__nfet_01v8", "mos", 512, 1, 64)
    pieces = layout.split_fingers(device, layout.nm(90))
    assert sum(pieces) == 64 and max(pieces) - min(pieces) <= 1
    assert max(pieces) * (layout.SD + 1000) + layout.SD + layout.PAD <= layout.nm(90)


@pytest.mark.parametrize("count", [3, 5, 7, 9])
def test_folded_ring_keeps_every_node_within_two_slices(count):
    print(f"folding a ring of {count} stages")
    for last in range(count):
        order = layout.fold(count, last)
        assert sorted(order) == list(range(count))
        assert order[-2] == last and order[-1] == (last + 1) % count
        place = {stage: position for position, stage in enumerate(order)}
        assert max(abs(place[stage] - place[(stage + 1) % count]) for stage in range(count)) == 2


def test_folded_ring_of_five_from_the_left():
    print("folding five stages with the last one's node at the right end")
    assert layout.fold(5) == [2, 3, 1, 4, 0]
    assert layout.fold(5, 2) == [0, 1, 4, 2, 3]


def test_node_wires_are_padded_to_one_length_at_free_ends():
    print("padding three node wires on one level")
    spans = {"a": (0, 1000), "b": (1500, 4000), "c": (4500, 5500)}
    levels = {"a": 0, "b": 0, "c": 0}
    padded = layout.pad_nodes(spans, levels, "c")
    assert padded == {"a": (-1500, 1000), "b": (1500, 4000), "c": (4500, 7000)}
    padded = layout.pad_nodes(spans, levels, "a")
    assert padded == {"a": (-1500, 1000), "b": (1500, 4000), "c": (4500, 7000)}
    assert len({high - low for low, high in padded.values()}) == 1


def test_node_wire_on_its_own_level_pads_either_way():
    print("padding a short wire that has its level to itself")
    spans = {"a": (0, 3000), "b": (3500, 4000), "c": (4500, 7500)}
    padded = layout.pad_nodes(spans, {"a": 0, "b": 1, "c": 0}, "a")
    assert padded["b"] == (1000, 4000)


def test_boxed_in_node_wire_fails():
    print("refusing to pad a wire with no free end")
    spans = {"a": (0, 3000), "b": (3500, 4000), "c": (4500, 7500)}
    with pytest.raises(layout.LayoutError, match="no room"):
        layout.pad_nodes(spans, {"a": 0, "b": 0, "c": 0}, "a")
