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


def test_status_of_a_row_out_of_reach():
    row = {"min": 0.85, "max": 1.1, "out_of_reach": ["one", "two", "three"]}
    assert results.status(row, 1.17) == "missed (out of reach)"
    assert results.status(row, 0.95) == "met"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,lots,uV,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


EXTRACTED = """.subckt core vdd vss col x_l
XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
C1 x_l vss 2.3f
.ends core
.subckt ota vdd vss
C9 a b 1f
.ends ota
"""
SCHEMATIC = """.subckt core vdd vss col x_l
XL vdd vss col x_l cdsbank
.ends core
.subckt ota vdd vss
C9 a b 1f
.ends ota
"""


def test_extracted_core_is_told_from_a_schematic_one():
    assert results.extracted_core(EXTRACTED)
    assert not results.extracted_core(SCHEMATIC)
    assert not results.extracted_core("")


def test_netlists_label_only_benches_whose_every_run_held_the_extracted_core(tmp_path):
    for bench, texts in (("gain", [EXTRACTED, EXTRACTED]), ("fpn", [SCHEMATIC]), ("mixed", [EXTRACTED, SCHEMATIC])):
        for index, text in enumerate(texts):
            folder = tmp_path / "spec" / bench / f"tt_{index}"
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(text)
    rows = [{"name": "gain_row", "figure": "gain.mismatch_pct"}, {"name": "fpn_row", "figure": "fpn.offset_mv"},
            {"name": "mixed_row", "figure": "mixed.x"}, {"name": "flow_row", "figure": "flow.slack"}]
    assert results.netlists(tmp_path, rows) == {"gain_row": "extracted core"}


def test_table_shows_the_extracted_label():
    row = {"name": "gain_row", "max": 1.0}
    other = {"name": "other_row", "max": 1.0}
    values = {"gain_row": [(0.5, "tt", "schematic")], "other_row": [(0.7, "tt", "schematic")]}
    text = results.table([row, other], values, {"gain_row": "extracted core", "other_row": "extracted core"})
    assert "| gain_row | at most 1 | 0.5 |  | tt | extracted core | met |" in text
    assert "| other_row | at most 1 | 0.7 |  | tt | extracted core | met |" in text
    text = results.table([row], {"gain_row": [(0.5, "tt", "schematic")]})
    assert "| schematic | met |" in text
