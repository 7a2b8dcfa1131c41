import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "converge"
spec = importlib.util.spec_from_file_location("converge", Path(__file__).parents[1] / "scripts" / "converge.py")
converge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converge)


def test_bound_is_a_tenth_of_the_band_or_of_the_edge():
    assert converge.bound({"name": "seam_drop", "min": 0.34, "max": 0.44}) == pytest.approx(0.01)
    assert converge.bound({"name": "pattern_dark_shift", "max": 0.5}) == pytest.approx(0.05)
    assert converge.bound({"name": "seam_drop_room", "min": 16}) == pytest.approx(1.6)
    assert converge.bound({"name": "offset", "min": -2}) == pytest.approx(0.2)


def test_bound_needs_a_nonzero_limit():
    for row in ({"name": "free"}, {"name": "failures", "max": 0}):
        with pytest.raises(converge.ConvergeError):
            converge.bound(row)


def test_compare_flags_a_move_in_either_direction():
    bounds = {"a": 0.05, "b": 0.05}
    lines = converge.compare({"a": 0.30, "b": 0.30}, {"a": 0.36, "b": 0.24}, bounds)
    assert [line[5] for line in lines] == [True, True]
    assert lines[0][3] == pytest.approx(0.06)
    assert lines[1][3] == pytest.approx(-0.06)
    lines = converge.compare({"a": 0.30, "b": 0.30}, {"a": 0.32, "b": 0.28}, bounds)
    assert [line[5] for line in lines] == [False, False]


def test_compare_fails_on_a_figure_missing_from_the_tight_run():
    with pytest.raises(converge.ConvergeError):
        converge.compare({"a": 0.3}, {"b": 0.3}, {"a": 0.05})


def test_values_at_the_corner():
    values = converge.read_values(CASES / "values.csv", "ss_cold")
    assert values == {"seam_drop": pytest.approx(0.3762), "seam_drop_room": pytest.approx(19.4)}
    assert converge.read_values(CASES / "values.csv", "ff_hot") == {"pattern_dark_shift": pytest.approx(0.341)}


def test_missing_garbled_or_empty_values_fail():
    for path, corner in ((CASES / "none.csv", "tt"), (CASES / "garbled.csv", "ss_cold"), (CASES / "values.csv", "tt")):
        with pytest.raises(converge.ConvergeError):
            converge.read_values(path, corner)


def test_points_and_swing_from_the_model_log():
    points, swing = converge.read_points(CASES / "model_points.txt")
    assert points == {"dark": pytest.approx(52.594), "above_seam": pytest.approx(14.511)}
    assert swing == pytest.approx(254.97)


def test_log_without_points_or_swing_fails(tmp_path):
    text = (CASES / "model_points.txt").read_text()
    for broken in (text.replace("full_swing_mv", "swing"), "\n".join(line for line in text.splitlines()
                                                                     if not line.startswith("* point"))):
        path = tmp_path / "model_points.txt"
        path.write_text(broken)
        with pytest.raises(converge.ConvergeError):
            converge.read_points(path)
