import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from aurcol import pattern
from aurcol.logread import BenchError

ROOT = Path(__file__).resolve().parents[1]


def log(cases):
    """A bench log from (s0, s1, s2, vcl_s0, vcl_l, vcl_s) per case, with ngspice's own meas lines between."""
    lines = ["No. of Data Rows : 3581"]
    for number, samples in enumerate(cases, start=1):
        lines.append(f"s0                  =  {samples[0]:.6e}")
        for name, value in zip(pattern.SAMPLES, samples):
            lines.append(f"{name}_{number} = {value}")
    return "\n".join(lines) + "\n"


# Case 1 delivers 25 mV and -1 mV, case 2 25.4 and -0.6, case 3 24.9 and -0.7.
# vcl sits at 0.8 V at S0 and is off by 0.08 mV (cl_l, case 1), 0.03 mV (cl_s, case 2) and 0.01 mV (cl_l, case 3).
KNOWN = [
    (0.7950, 0.8200, 0.7940, 0.8, 0.80008, 0.79999),
    (0.7950, 0.8204, 0.7944, 0.8, 0.80001, 0.79997),
    (0.7950, 0.8199, 0.7943, 0.8, 0.79999, 0.8),
]


class KnownPatterns(unittest.TestCase):
    def test_delivered_values(self):
        result = pattern.figures(log(KNOWN))
        self.assertAlmostEqual(result["s1_minus_s0_mv_1"], 25.0, places=6)
        self.assertAlmostEqual(result["s2_minus_s0_mv_2"], -0.6, places=6)

    def test_largest_shift_takes_the_wider_capture(self):
        result = pattern.figures(log(KNOWN))
        self.assertAlmostEqual(result["dark_shift_s1_mv"], 0.5, places=6)
        self.assertAlmostEqual(result["dark_shift_s2_mv"], 0.4, places=6)
        self.assertAlmostEqual(result["dark_shift_mv"], 0.5, places=6)

    def test_largest_shift_either_order(self):
        swapped = [(s0, s0 + (s2 - s0), s0 + (s1 - s0), *rest) for s0, s1, s2, *rest in KNOWN]
        result = pattern.figures(log(swapped))
        self.assertAlmostEqual(result["dark_shift_s2_mv"], 0.5, places=6)
        self.assertAlmostEqual(result["dark_shift_mv"], 0.5, places=6)

    def test_clamp_error_is_the_worst_opening_of_the_worst_case(self):
        result = pattern.figures(log(KNOWN))
        self.assertAlmostEqual(result["vcl_clamp_error_mv_1"], 0.08, places=6)
        self.assertAlmostEqual(result["vcl_clamp_error_mv_2"], 0.03, places=6)
        self.assertAlmostEqual(result["vcl_clamp_error_mv"], 0.08, places=6)
        reversed_cases = list(reversed(KNOWN))
        self.assertAlmostEqual(pattern.figures(log(reversed_cases))["vcl_clamp_error_mv"], 0.08, places=6)

    def test_clamp_error_counts_a_low_vcl(self):
        low = [(0.795, 0.82, 0.794, 0.8, 0.8, 0.7998)] * 3
        self.assertAlmostEqual(pattern.figures(log(low))["vcl_clamp_error_mv"], 0.2, places=6)


class BadLogs(unittest.TestCase):
    def test_missing_case_fails(self):
        with self.assertRaises(BenchError):
            pattern.figures(log(KNOWN[:2]))

    def test_failed_meas_fails(self):
        text = log(KNOWN).replace("vcl_l_2 = 0.80001", "vcl_l_2 = $&vcl_l")
        with self.assertRaises(BenchError):
            pattern.figures(text)

    def test_command_fails_without_a_log(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, "-m", "aurcol.pattern"], cwd=ROOT, capture_output=True, text=True,
                                 env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("dark_shift_mv", run.stdout)

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text(log(KNOWN))
            run = subprocess.run([sys.executable, "-m", "aurcol.pattern"], cwd=ROOT, capture_output=True, text=True,
                                 env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("dark_shift_mv = 0.5000", run.stdout)


if __name__ == "__main__":
    unittest.main()
