import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from aurcol import darktemp

ROOT = Path(__file__).resolve().parents[1]
SATURATION = 40000 * 1.602177e-19 / 30e-3  # A that fills the long capture, 213.6 fA


def write_sweep(folder, points, header=" temp-sweep        node_current     "):
    path = Path(folder, "darktemp.txt")
    path.write_text("\n".join([header] + [f" {t:.10e} {i:.10e} " for t, i in points]) + "\n")
    return path


class KnownSweeps(unittest.TestCase):
    def test_saturation_current_fills_the_long_capture(self):
        points = [(t, SATURATION) for t in range(0, 72, 2)]
        result = darktemp.figures(points)
        self.assertAlmostEqual(result["dark_long_pct_70c"], 100.0, places=6)
        self.assertAlmostEqual(result["dark_short_pct_70c"], 100.0 / 16, places=6)

    def test_current_into_pd_is_negative(self):
        points = [(t, -SATURATION / 10) for t in range(0, 72, 2)]
        self.assertAlmostEqual(darktemp.figures(points)["dark_long_pct_27c"], -10.0, places=6)

    def test_interpolates_between_points(self):
        points = [(26.0, 1e-15), (28.0, 3e-15), (70.0, 5e-15)]
        result = darktemp.figures(points)
        self.assertAlmostEqual(result["node_current_fa_27c"], 2.0, places=9)
        self.assertAlmostEqual(result["node_current_fa_70c"], 5.0, places=9)


class BadSweeps(unittest.TestCase):
    def test_sweep_short_of_70c_fails(self):
        with self.assertRaises(darktemp.SweepError):
            darktemp.figures([(0.0, 1e-15), (60.0, 2e-15)])

    def test_wrong_columns_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_sweep(folder, [(0.0, 1e-15), (70.0, 2e-15)], header=" temp-sweep i(vpd)")
            with self.assertRaises(darktemp.SweepError):
                darktemp.read_sweep(path)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_sweep(folder, [(0.0, 1e-15), (70.0, 2e-15)])
            path.write_text(path.read_text() + " 72.0 nan\n")
            with self.assertRaises(darktemp.SweepError):
                darktemp.read_sweep(path)

    def test_command_fails_without_a_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, "-m", "aurcol.darktemp"], cwd=ROOT, capture_output=True, text=True,
                                 env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("dark_long_pct", run.stdout)


if __name__ == "__main__":
    unittest.main()
