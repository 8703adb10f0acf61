"""Datasheet tables from a run's values"""

import pytest

from kelbal import datasheet
from kelbal.datasheet import DatasheetError


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_follows_the_limit():
    print("datasheet: worst is the least against a minimum and the greatest against a maximum, both orders")
    low, high = ("tt", 40.0, "dB", "extracted"), ("ff_hot", 55.0, "dB", "extracted")
    assert datasheet.worst({"min": 30}, [low, high]) == low
    assert datasheet.worst({"min": 30}, [high, low]) == low
    assert datasheet.worst({"max": 60}, [low, high]) == high
    assert datasheet.worst({"max": 60}, [high, low]) == high


def test_read_values(tmp_path):
    print("datasheet: values by row, and garbled or missing files fail")
    path = write_values(tmp_path / "values.csv", ["iso_null,tt,57.9,dB,extracted", "iso_null,ff_hot,69.8,dB,extracted"])
    values = datasheet.read_values(path)
    assert [entry[1] for entry in values["iso_null"]] == [57.9, 69.8]
    write_values(path, ["iso_null,tt,high,dB,extracted"])
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "missing.csv")
    write_values(path, [])
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_electrical_table_typical_worst_and_status(monkeypatch):
    print("datasheet: typical at tt, median of samples, worst with its corner, and the status")
    monkeypatch.setattr(datasheet, "PARAMETERS", [("a", "A"), ("b", "B"), ("c", "C")])
    rows = {"a": {"figure": "trim.a", "min": 40, "unit": "dB"},
            "b": {"figure": "trim.b", "min": 40, "unit": "dB"},
            "c": {"figure": "stress.c", "max": 1.98, "unit": "V"}}
    values = {"a": [("tt", 57.9, "dB", "extracted"), ("ss_hot", 45.0, "dB", "extracted")],
              "b": [("tt sample 1", 50.0, "dB", "extracted"), ("tt sample 2", 70.0, "dB", "extracted"),
                    ("tt sample 3", 60.0, "dB", "extracted")],
              "c": [("tt", 1.8, "V", "extracted"), ("ff_hot", 2.009, "V", "extracted")]}
    lines = datasheet.electrical_table(rows, values, {"c"})
    arrays = datasheet.ARRAYS
    assert f"| A | at least 40 | 57.9 | 45 | dB | ss_hot | {arrays} | trim | met |" in lines
    assert f"| B | at least 40 | 60 | 50 | dB | tt sample 1 | {arrays} | trim | met |" in lines
    assert f"| C | at most 1.98 | 1.8 | 2.009 | V | ff_hot | {arrays} | stress | open, see below |" in lines
    with pytest.raises(DatasheetError):
        datasheet.electrical_table(rows, {"a": values["a"], "b": values["b"]}, set())
    lines = datasheet.electrical_table(rows, {"a": values["a"], "b": values["b"]}, {"c"})
    assert lines[-1] == "| C | at most 1.98 | n/a | n/a | V | | | stress | not measured, see below |"


def test_stretch_rows_say_so(monkeypatch):
    print("datasheet: a stretch row reads as a stretch goal, met or not")
    monkeypatch.setattr(datasheet, "PARAMETERS", [("d", "D"), ("e", "E")])
    rows = {"d": {"figure": "coverage.d", "min": 0.9, "stretch": True},
            "e": {"figure": "coverage.e", "min": 0.8, "stretch": True}}
    values = {"d": [("tt", 0.3125, "", "extracted")], "e": [("tt", 0.875, "", "extracted")]}
    lines = datasheet.electrical_table(rows, values, set())
    assert lines[2].endswith("| coverage | stretch goal, not met yet |")
    assert lines[3].endswith("| coverage | stretch goal, met |")


def test_printed_figures(tmp_path):
    print("datasheet: figures printed by a bench")
    path = tmp_path / "command.log"
    path.write_text("ANT gain\ncode_rb = 147\niso_null_db = 57.936\nnote = x\n")
    assert datasheet.printed(path) == {"code_rb": 147.0, "iso_null_db": 57.936}
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path / "none.log")
