import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from aurcol import seam
from aurcol.logread import BenchError

ROOT = Path(__file__).resolve().parents[1]
WELL_CHARGE = 40000 * 1.602177e-19
SLOPE = 0.4  # V of x_l a well
TRIP = 0.95  # lit share at which the comparator calls saturation
THRESHOLD = 0.97  # lit share at which x_l reaches vth


def held(share):
    return 0.8 + SLOPE * share


def search(trip=TRIP, count=7):
    """The bench's bisection against a comparator that trips at a lit share: (share, held x_l, sat) per trial."""
    low, high, points = 0.6, 1.4, []
    for _ in range(count):
        middle = (low + high) / 2
        saturated = middle > trip
        points.append((middle, held(middle), 1.8 if saturated else 0.0))
        if saturated:
            high = middle
        else:
            low = middle
    return points


def log(points, dark_current=2e-12, vth_low=None, vth_high=None):
    vth = held(THRESHOLD)
    lines = ["search_low = 0.6", "search_high = 1.4", "decision_level = 0.9"]
    for number, (share, x_l, sat) in enumerate(points, start=1):
        lines.append(f"held                =  {x_l:.6e}")
        lines += [f"trial_share_{number} = {share}", f"trial_held_{number} = {x_l}", f"trial_sat_{number} = {sat}"]
    lines += [f"trial_count = {len(points)}", f"dark_current_a = {dark_current}", "dark_time_s = 3e-05",
              f"well_charge_c = {WELL_CHARGE}", f"last_held = {points[-1][1]}", f"vth_level = {vth}", "vcl_level = 0.8",
              f"vth_low = {vth - 0.002 if vth_low is None else vth_low}",
              f"vth_high = {vth + 0.0005 if vth_high is None else vth_high}", f"x_l_low = {points[-1][1] - 0.0003}"]
    return "\n".join(lines) + "\n"


class KnownSearch(unittest.TestCase):
    def test_trip_and_dark_share(self):
        result = seam.figures(log(search()))
        dark = 2e-12 * 3e-5 / WELL_CHARGE
        self.assertAlmostEqual(result["dark_share"], dark, places=9)
        self.assertAlmostEqual(result["trip_well"], TRIP + dark, delta=0.8 / 2 ** 7)
        self.assertAlmostEqual(result["trip_ke"], result["trip_well"] * 40, places=6)

    def test_slope_and_margins(self):
        result = seam.figures(log(search()))
        self.assertAlmostEqual(result["x_l_slope_mv_per_well"], 1000 * SLOPE, places=6)
        trip = result["trip_well"]
        self.assertAlmostEqual(result["margin_low_mv"], (trip - 0.85) * 400, places=6)
        self.assertAlmostEqual(result["margin_high_mv"], (1.1 - trip) * 400, places=6)

    def test_threshold_and_offset_have_their_signs(self):
        result = seam.figures(log(search()))
        dark = result["dark_share"]
        self.assertAlmostEqual(result["threshold_well"], THRESHOLD + dark, places=9)
        # The comparator trips 0.02 of the well below its threshold, 8 mV low at x_l.
        self.assertAlmostEqual(result["comparator_offset_mv"], -8.0, delta=0.8 / 2 ** 7 * 400)
        self.assertAlmostEqual(result["threshold_mv"], 1000 * (held(THRESHOLD) - 0.8), places=6)

    def test_kicks(self):
        result = seam.figures(log(search()))
        self.assertAlmostEqual(result["vth_kick_mv"], 2.0, places=6)
        self.assertAlmostEqual(result["x_l_kick_mv"], 0.3, places=6)
        vth = held(THRESHOLD)
        upward = seam.figures(log(search(), vth_low=vth - 0.0005, vth_high=vth + 0.002))
        self.assertAlmostEqual(upward["vth_kick_mv"], 2.0, places=6)

    def test_trials_in_any_order(self):
        points = search()
        self.assertEqual(seam.figures(log(points)), seam.figures(log(list(reversed(points)))))

    def test_never_saturated_leaves_the_slope_unprinted(self):
        result = seam.figures(log(search(trip=2.0)))
        self.assertAlmostEqual(result["trip_well"], (1.4 + 1.4 - 0.8 / 2 ** 7) / 2 + result["dark_share"], places=9)
        for name in ("margin_low_mv", "margin_high_mv", "threshold_well", "comparator_offset_mv"):
            self.assertNotIn(name, result)


class BadSearches(unittest.TestCase):
    def test_saturated_below_unsaturated_fails(self):
        points = search()
        points[-1] = (points[-1][0], points[-1][1], 1.8 if points[-1][2] < 0.9 else 0.0)
        points.append((0.61, held(0.61), 1.8))
        with self.assertRaises(BenchError):
            seam.figures(log(points))

    def test_falling_x_l_fails(self):
        points = [(share, 2.0 - x_l, sat) for share, x_l, sat in search()]
        with self.assertRaises(BenchError):
            seam.figures(log(points))

    def test_missing_trial_fails(self):
        text = log(search()).replace("trial_held_3 =", "trial_held_x =")
        with self.assertRaises(BenchError):
            seam.figures(text)

    def test_garbled_count_fails(self):
        with self.assertRaises(BenchError):
            seam.figures(log(search()).replace("trial_count = 7", "trial_count = 6.5"))

    def test_command_fails_without_a_log(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, "-m", "aurcol.seam"], cwd=ROOT, capture_output=True, text=True,
                                 env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("trip_well", run.stdout)


if __name__ == "__main__":
    unittest.main()
