import math

import pytest

from aurcol import column
from aurcol.logread import BenchError, values


def approach(final, step, tau, edge):
    """Three readings of final + step * exp(-t / tau) before a sampling edge at time edge."""
    return tuple(final + step * math.exp(-(edge - offset) / tau) for offset in (500e-9, 250e-9, 1e-9))


def test_fast_settling_ends_at_the_last_edge():
    readings = [approach(0.8, 0.3, 50e-9, 2e-6)] * 3
    assert column.settled_us(readings, 0.0, 8.5e-6) == pytest.approx(8.5)


def test_slow_settling_projects_past_the_edge():
    tau, step, edge = 1e-6, 0.3, 1.5e-6
    readings = [approach(0.8, 0.3, 50e-9, edge), approach(0.9, step, tau, edge), approach(0.8, 0.3, 50e-9, edge)]
    left = step * math.exp(-(edge - 1e-9) / tau)
    expected = 8.5 + tau * math.log(left / column.SETTLE_BAND) * 1e6
    assert column.settled_us(readings, 0.0, 8.5e-6) == pytest.approx(expected, rel=0.02)
    assert expected > 8.5 + 2


def test_settling_sign_of_the_step_does_not_matter():
    up = [approach(0.8, 0.3, 1e-6, 1.5e-6)]
    down = [approach(0.8, -0.3, 1e-6, 1.5e-6)]
    assert column.settled_us(up, 0.0, 8.5e-6) == pytest.approx(column.settled_us(down, 0.0, 8.5e-6))


def test_worst_sample_wins_in_either_order():
    fast, slow = approach(0.8, 0.3, 50e-9, 1.5e-6), approach(0.8, 0.3, 800e-9, 1.5e-6)
    assert column.settled_us([fast, slow], 0.0, 8.5e-6) == column.settled_us([slow, fast], 0.0, 8.5e-6) > 8.5


def test_ringing_counts_as_unsettled():
    assert column.settled_us([(0.80, 0.81, 0.79)], 0.0, 8.5e-6) == column.UNSETTLED_US


def test_small_drift_counts_as_settled():
    # a held node leaking 0.3 mV/us moves less than half the band between the points
    assert column.settled_us([(0.928966, 0.928975, 0.929049)], 0.0, 8.5e-6) == pytest.approx(8.5)


def test_large_drift_counts_as_unsettled():
    assert column.settled_us([(0.9290, 0.9293, 0.9300)], 0.0, 8.5e-6) == column.UNSETTLED_US


LOW, HIGH = 0.0, 1.8


def test_dark_pixel_picks_long():
    assert column.picked_ok(0.0, 1.8, LOW, HIGH, (HIGH, LOW), (LOW, HIGH)) == 1


def test_saturated_pixel_picks_short():
    assert column.picked_ok(1e-9, 1.8, HIGH, LOW, (LOW, HIGH), (HIGH, LOW)) == 1


def test_wrong_decision_fails_both_ways():
    assert column.picked_ok(1e-9, 1.8, LOW, HIGH, (HIGH, LOW), (LOW, HIGH)) == 0
    assert column.picked_ok(0.0, 1.8, HIGH, LOW, (LOW, HIGH), (HIGH, LOW)) == 0


def test_swapped_phases_fail():
    assert column.picked_ok(0.0, 1.8, LOW, HIGH, (LOW, HIGH), (HIGH, LOW)) == 0
    assert column.picked_ok(1e-9, 1.8, HIGH, LOW, (HIGH, LOW), (LOW, HIGH)) == 0


def test_wrong_flag_fails():
    assert column.picked_ok(0.0, 1.8, LOW, LOW, (HIGH, LOW), (LOW, HIGH)) == 0


def test_missing_value_fails():
    with pytest.raises(BenchError):
        values("s0 = 0.8\n", ["s0", "s1"])


def test_garbled_value_fails():
    with pytest.raises(BenchError):
        values("s0 = 0.8x\ns1 = 0.7\n", ["s0", "s1"])


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert column.main() == 1
