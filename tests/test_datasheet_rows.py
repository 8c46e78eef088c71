"""Datasheet rows table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet_rows", ROOT / "tools" / "datasheet_rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


def lines():
    table = rows.table(rows.load_rows(CASES / "rows_config.toml"), rows.load_values(CASES / "rows_values.csv"))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]] for line in table[2:]}


def test_corners_give_least_and_greatest():
    table = lines()
    assert table["gain (project)"][3:6] == ["25.5", "19.5 to 21", ""]
    assert table["delay (project)"][3:6] == ["", "", "12 to 28"]


def test_status_follows_every_figure():
    table = lines()
    assert table["gain (project)"][6] == "not met"
    assert table["delay (project)"][6] == "met"
    assert table["spur (project)"][6] == "met (stretch)"


def test_limits_read_in_both_directions():
    table = lines()
    assert table["gain (project)"][2] == "at least 20 dB"
    assert table["delay (project)"][2] == "10 to 30 ps"
    assert table["spur (project)"][2] == "at most -45 dBc"


def test_worst_is_found_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,ss,21.0,dB,schematic\ngain,ss,19.5,dB,schematic\n")
    table = rows.table(rows.load_rows(CASES / "rows_config.toml"), rows.load_values(path))
    assert "19.5 to 21" in table[2] and "not met" in table[2]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.load_values(tmp_path / "absent.csv")
    with pytest.raises(rows.RowsError):
        rows.load_values(CASES / "rows_garbled.csv")
    nowhere = tmp_path / "nowhere.csv"
    nowhere.write_text("row,where,value,unit,netlist\ngain,,21.0,dB,schematic\n")
    with pytest.raises(rows.RowsError):
        rows.load_values(nowhere)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(rows.RowsError):
        rows.load_values(empty)
    with pytest.raises(rows.RowsError):
        rows.load_rows(tmp_path / "absent.toml")


def test_figure_of_no_corner_keeps_its_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,the bounding box of a cell,30,dB,layout\n")
    table = rows.table(rows.load_rows(CASES / "rows_config.toml"), rows.load_values(path))
    assert "| 30 (the bounding box of a cell) |" in table[2]
