import pytest

from aurcol import loop
from aurcol.waveform import WaveformError
from loopcases import exact, sweep, write_loop


def test_two_pole_loop():
    poles, dc_gain = [1e3, 1e6], 1000.0
    phase_margin, crossing = loop.margin(sweep(poles, dc_gain))
    expected, expected_crossing = exact(poles, dc_gain)
    assert expected == pytest.approx(51.9, abs=0.1)
    assert phase_margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.005)


def test_second_pole_twice_as_far_gains_margin():
    near, _ = loop.margin(sweep([1e3, 1e6], 1000.0))
    far, _ = loop.margin(sweep([1e3, 2e6], 1000.0))
    assert far == pytest.approx(exact([1e3, 2e6], 1000.0)[0], abs=0.2)
    assert far - near > 10.0


def test_phase_past_minus_180_gives_a_negative_margin():
    poles, dc_gain = [1e3, 1e5, 1e5], 1000.0
    phase_margin, _ = loop.margin(sweep(poles, dc_gain))
    expected, _ = exact(poles, dc_gain)
    assert expected < -10.0
    assert phase_margin == pytest.approx(expected, abs=0.3)


def test_inverted_sign_moves_the_margin_by_half_a_turn():
    plain, _ = loop.margin(sweep([1e3, 1e6], 1000.0))
    inverted, _ = loop.margin(sweep([1e3, 1e6], 1000.0, sign=-1.0))
    assert abs(inverted - plain) == pytest.approx(180.0, abs=0.2)


def test_first_fall_through_unity_counts():
    # A loop that falls through 0 dB, comes back above it at a peak, and falls again
    points = []
    for frequency, gain in sweep([1e3, 1e6], 1000.0):
        peak = 30.0 / complex(1.0, (frequency / 3e6 - 3e6 / frequency) * 50.0)
        points.append((frequency, gain * (1.0 + peak)))
    assert any(abs(gain) > 1.0 for frequency, gain in points if frequency > 2e6)
    _, crossing = loop.margin(points)
    assert crossing < 2e6


def test_loop_below_unity_fails():
    with pytest.raises(WaveformError):
        loop.margin(sweep([1e3], 0.5))


def test_columns_are_read_by_name(tmp_path):
    points = sweep([1e3, 1e6], 1000.0)
    forward = loop.margin(loop.read_loop(write_loop(tmp_path / "a.txt", points)))
    swapped = loop.margin(loop.read_loop(write_loop(tmp_path / "b.txt", points, ("loop_im", "loop_re"))))
    assert forward == pytest.approx(swapped)
    assert forward[0] == pytest.approx(exact([1e3, 1e6], 1000.0)[0], abs=0.2)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(WaveformError):
        loop.read_loop(tmp_path / "absent.txt")


def test_garbled_sweep_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", sweep([1e3, 1e6], 1000.0))
    lines = path.read_text().splitlines()
    lines[30] = " 1.0e+04 nan 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        loop.read_loop(path)


def test_sweep_without_imaginary_part_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_re\n" + "".join(f" {10 ** k} 1.0\n" for k in range(12)))
    with pytest.raises(WaveformError):
        loop.read_loop(path)
