import re
from pathlib import Path

import pytest

from aurcol import flow
from aurcol.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slow_text():
    return (CASES / "timing_slow.rpt").read_text()


def swap_paths(text, section):
    """The same report with the two paths of one section in the other order."""
    head, rest = text.split(f"== {section}\n")
    body, tail = rest.split("worst slack", 1)
    blocks = re.split(r"^(?=Startpoint:)", body, flags=re.MULTILINE)
    assert len(blocks) == 3 and blocks[0] == ""
    return f"{head}== {section}\n{blocks[2]}{blocks[1]}worst slack{tail}"


# KNOWN ANSWERS
def test_slow_report():
    timing = flow.read_timing(slow_text(), "slow")
    assert timing["setup"] == pytest.approx(3.21, abs=1e-6)
    assert timing["hold"] == pytest.approx(0.042, abs=1e-6)


def test_fast_report_keeps_negative_hold():
    timing = flow.read_timing_file(CASES / "timing_fast.rpt", "fast")
    assert timing["setup"] == pytest.approx(9.8, abs=1e-6)
    assert timing["hold"] == pytest.approx(-0.125, abs=1e-6)


def test_figure_lines():
    timing = {"slow": {"setup": 3.21, "hold": 0.042}, "fast": {"setup": 9.8, "hold": -0.125}}
    assert flow.figures(0, timing) == [
        "route_violations = 0",
        "setup_slack_slow_ns = 3.2100",
        "hold_slack_slow_ns = 0.0420",
        "setup_slack_fast_ns = 9.8000",
        "hold_slack_fast_ns = -0.1250",
    ]


def test_route_counts():
    assert flow.route_violations(CASES / "route_dirty.rpt", CASES / "route_dirty.json") == 3
    assert flow.route_violations(CASES / "route_clean.rpt", CASES / "route_clean.json") == 0


# WORST OF UNEQUAL SLACKS
def test_worst_in_both_orders():
    assert flow.worst([0.3, 0.042]) == 0.042
    assert flow.worst([0.042, 0.3]) == 0.042
    assert flow.worst([-0.1, 2.0]) == -0.1
    assert flow.worst([2.0, -0.1]) == -0.1


@pytest.mark.parametrize("section", ["setup", "hold"])
def test_path_order_does_not_matter(section):
    swapped = swap_paths(slow_text(), section)
    assert swapped != slow_text()
    assert flow.read_timing(swapped, "slow") == flow.read_timing(slow_text(), "slow")


# MIXED-UP CORNERS
def test_report_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="corner"):
        flow.read_timing(slow_text(), "fast")


def test_slow_corner_with_fast_liberty_fails():
    text = slow_text().replace("__ss_100C_1v60", "__ff_n40C_1v95")
    with pytest.raises(FlowError, match="timed with"):
        flow.read_timing(text, "slow")


def test_slow_corner_with_minimum_rc_fails():
    text = slow_text().replace("sky130A.max.calibre", "sky130A.min.calibre")
    with pytest.raises(FlowError, match="extracted with"):
        flow.read_timing(text, "slow")


def test_fast_corner_with_maximum_rc_fails():
    text = (CASES / "timing_fast.rpt").read_text().replace("sky130A.min.calibre", "sky130A.max.calibre")
    with pytest.raises(FlowError, match="extracted with"):
        flow.read_timing(text, "fast")


# MISSING OR GARBLED REPORTS
def test_missing_files_fail(tmp_path):
    with pytest.raises(FlowError):
        flow.read_timing_file(tmp_path / "absent.rpt", "slow")
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path / "absent.rpt", CASES / "route_clean.json")
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "route_clean.rpt", tmp_path / "absent.json")


@pytest.mark.parametrize("old, new", [
    ("             3.2100   slack (MET)", ""),                    # slack line lost
    ("             3.2100   slack (MET)", "   -3.2100   slack (MET)"),  # sign swapped
    ("             0.0420   slack (MET)", "   0.0420   slack (VIOLATED)"),
    ("worst slack max 3.2100", "worst slack max 7.5000"),
    ("== end\n", ""),                                             # cut short
    ("rc_rules = /kit/rules.openrcx.sky130A.max.calibre\n", ""),  # extracted with the stock SPEF
    (" time 1ns", " time 1ps"),
    ("== check\n", "== check\nWarning: There are 2 unconstrained endpoints.\n"),
    ("Path Type: min", "Path Type: max"),
])
def test_garbled_timing_fails(old, new):
    text = slow_text()
    assert old in text
    with pytest.raises(FlowError):
        flow.read_timing(text.replace(old, new, 1), "slow")


def test_empty_sections_fail():
    text = slow_text()
    setup = text[text.index("== setup\n"):text.index("== hold\n")]
    with pytest.raises(FlowError):
        flow.read_timing(text.replace(setup, "== setup\nNo paths found.\n"), "slow")
    with pytest.raises(FlowError):
        flow.read_timing("", "slow")


def test_route_report_and_metrics_must_agree(tmp_path):
    with pytest.raises(FlowError, match="markers"):
        flow.route_violations(CASES / "route_clean.rpt", CASES / "route_dirty.json")

    garbled = tmp_path / "route.json"
    garbled.write_text('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "route_clean.rpt", garbled)
    garbled.write_text("{")
    with pytest.raises(FlowError):
        flow.route_violations(CASES / "route_clean.rpt", garbled)
