import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results", Path(__file__).parents[1] / "scripts" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LOW = (1.0, "tt", "schematic")
HIGH = (3.0, "ff_hot", "schematic")


def test_worst_of_a_maximum_in_either_order():
    row = {"name": "noise", "max": 2.5}
    assert results.worst(row, [LOW, HIGH]) == HIGH
    assert results.worst(row, [HIGH, LOW]) == HIGH


def test_worst_of_a_minimum_in_either_order():
    row = {"name": "swing", "min": 0.4}
    assert results.worst(row, [LOW, HIGH]) == LOW
    assert results.worst(row, [HIGH, LOW]) == LOW


def test_status_follows_the_bound():
    assert results.status({"max": 2.5}, 3.0) == "missed"
    assert results.status({"max": 2.5}, 1.0) == "met"
    assert results.status({"min": 2.5, "stretch": True}, 1.0) == "missed (stretch)"
    assert results.status({"min": 2.5}, None) == "not measured"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,lots,uV,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
