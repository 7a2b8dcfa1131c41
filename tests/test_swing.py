import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from aurcol import swing

ROOT = Path(__file__).resolve().parents[1]
TOP = 1.8


def write_wave(folder, points, name="swing.txt"):
    path = Path(folder, name)
    rows = [" time v(pd) v(col)"]
    rows += [f" {index * 1e-8:.6e} {pd:.10e} {col:.10e}" for index, (pd, col) in enumerate(points)]
    path.write_text("\n".join(rows) + "\n")
    return path


def bowed(slope, bow, span=1.2, count=2401):
    """col falls along slope with a quadratic bow: col = 0.9 - slope x - bow x^2, x = TOP - pd."""
    points = []
    for index in range(count):
        x = span * index / (count - 1)
        points.append((TOP - x, 0.9 - slope * x - bow * x * x))
    return points


def spiked(where, height=0.02, span=1.0):
    """A straight line on the 1 mV grid with one sample lifted by height, where volts below the top."""
    points = []
    for index in range(int(round(span / 1e-3)) + 1):
        x = index * 1e-3
        points.append((TOP - x, 0.9 - 0.85 * x + (height if abs(x - where) < 1e-6 else 0.0)))
    return points


class KnownCurves(unittest.TestCase):
    # For col = c0 - a x - b x^2 on [0, R] the least-squares line leaves b R^2 / 6 at both ends, and the
    # excursion is a R + b R^2, so the 1% bound gives R = 0.06 a / (b (1 - 0.06)), or 0.06 a / (|b| (1 + 0.06)) when b < 0.

    def test_bow_toward_the_rail(self):
        self.assertAlmostEqual(swing.linear_swing(bowed(0.85, 0.2)), 0.06 * 0.85 / (0.2 * 0.94), delta=0.002)

    def test_bow_away_from_the_rail(self):
        self.assertAlmostEqual(swing.linear_swing(bowed(0.85, -0.2)), 0.06 * 0.85 / (0.2 * 1.06), delta=0.002)

    def test_half_the_bow_doubles_the_swing(self):
        self.assertAlmostEqual(swing.linear_swing(bowed(0.85, 0.1)), 2 * swing.linear_swing(bowed(0.85, 0.2)), delta=0.003)

    def test_straight_line_keeps_the_whole_range(self):
        self.assertAlmostEqual(swing.linear_swing(bowed(0.85, 0.0, span=0.9)), 0.9, delta=1e-6)

    def test_rising_column_is_judged_alike(self):
        falling = swing.linear_swing(bowed(0.85, 0.2))
        rising = swing.linear_swing([(pd, 1.8 - col) for pd, col in bowed(0.85, 0.2)])
        self.assertAlmostEqual(falling, rising, delta=1e-9)


class WorstPoint(unittest.TestCase):
    def test_spike_near_the_reset_level(self):
        self.assertAlmostEqual(swing.linear_swing(spiked(0.1)), 0.099, delta=1e-6)

    def test_spike_near_the_bottom(self):
        self.assertAlmostEqual(swing.linear_swing(spiked(0.9)), 0.899, delta=1e-6)

    def test_spike_below_the_tolerance_is_kept(self):
        self.assertAlmostEqual(swing.linear_swing(spiked(0.5, height=0.002)), 1.0, delta=1e-6)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_rows_in_either_order(self):
        points = bowed(0.85, 0.2)
        forward = swing.linear_swing(swing.read_waveform(write_wave(self.folder.name, points, "forward.txt")))
        backward = swing.linear_swing(swing.read_waveform(write_wave(self.folder.name, points[::-1], "backward.txt")))
        self.assertAlmostEqual(forward, 0.06 * 0.85 / (0.2 * 0.94), delta=0.002)
        self.assertEqual(forward, backward)

    def test_command_prints_the_figure(self):
        write_wave(self.folder.name, bowed(0.85, 0.2))
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        done = subprocess.run([sys.executable, "-m", "aurcol.swing"], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.strip().split(" = ")
        self.assertEqual(name, "linear_swing_v")
        self.assertAlmostEqual(float(value), 0.2713, delta=0.002)

    def test_missing_file_fails(self):
        with self.assertRaises(swing.WaveformError):
            swing.read_waveform(Path(self.folder.name, "absent.txt"))
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        done = subprocess.run([sys.executable, "-m", "aurcol.swing"], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("linear_swing_v", done.stdout)

    def test_garbled_row_fails(self):
        path = write_wave(self.folder.name, bowed(0.85, 0.2))
        lines = path.read_text().splitlines()
        lines[40] = " 4.0e-07 1.7e+00 nan?"
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(swing.WaveformError):
            swing.read_waveform(path)
        self.assertNotEqual(swing.main([str(path)]), 0)

    def test_short_row_fails(self):
        path = write_wave(self.folder.name, bowed(0.85, 0.2))
        path.write_text(path.read_text() + " 1.0e-05 1.1e+00\n")
        with self.assertRaises(swing.WaveformError):
            swing.read_waveform(path)

    def test_missing_column_fails(self):
        path = Path(self.folder.name, "swing.txt")
        path.write_text(" time v(pd)\n 0 1.8\n 1e-8 1.7\n")
        with self.assertRaises(swing.WaveformError):
            swing.read_waveform(path)

    def test_flat_photodiode_fails(self):
        with self.assertRaises(swing.WaveformError):
            swing.linear_swing([(1.8, 0.9), (1.8, 0.9)])


if __name__ == "__main__":
    unittest.main()
