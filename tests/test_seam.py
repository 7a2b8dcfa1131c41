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


CAPACITANCE = 16e-15
PER_WELL = WELL_CHARGE / CAPACITANCE  # V of pd drop a well
NODE_CURRENT = -7e-12  # A, the node's own current flows in and outweighs the dark current
NET_DARK = 2e-12 + NODE_CURRENT
LIT_TIME = 2.5e-6
DROP_SHARE = 0.95
COLUMN_GAIN = 0.35  # V of column excursion a well


def held(share):
    return 0.8 + SLOPE * share


def excursion(share):
    return 0.03 + COLUMN_GAIN * share


def drop(share):
    return DROP_SHARE * (share * PER_WELL + NET_DARK * LIT_TIME / CAPACITANCE)


SWING_START = 225e-9
SWING_STOP = 9.3e-6


def sweep(linear=0.6, gain=0.85, top=1.8):
    """(time, pd, col) of the swing copy's ramp: pd held at vdd under reset, then falling 0.13 V/us from the top
    after the start, with a column straight over the given pd fall and flat below it."""
    points = [(time * 1e-9, 1.7, 1.2) for time in range(0, 200, 20)]
    for step in range(1201):
        time = SWING_START + step * 7.5e-9
        pd = top - step * 1e-3
        fall = min(top - pd, linear)
        points.append((time, pd, 1.0 - gain * fall))
    return points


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
        lines += [f"trial_share_{number} = {share}", f"trial_held_{number} = {x_l}", f"trial_sat_{number} = {sat}",
                  f"trial_drop_{number} = {drop(share)}", f"trial_excursion_{number} = {excursion(share)}"]
    lines += [f"drop_share = {DROP_SHARE}", f"swing_start_s = {SWING_START}", f"swing_stop_s = {SWING_STOP}",
              f"node_current_a = {NODE_CURRENT}"]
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
        forward, backward = seam.figures(log(points), sweep()), seam.figures(log(list(reversed(points))), sweep())
        self.assertEqual(forward.keys(), backward.keys())
        for name in forward:
            self.assertAlmostEqual(forward[name], backward[name], places=9, msg=name)

    def test_never_saturated_leaves_the_slope_unprinted(self):
        result = seam.figures(log(search(trip=2.0)))
        self.assertAlmostEqual(result["trip_well"], (1.4 + 1.4 - 0.8 / 2 ** 7) / 2 + result["dark_share"], places=9)
        for name in ("margin_low_mv", "margin_high_mv", "threshold_well", "comparator_offset_mv"):
            self.assertNotIn(name, result)


class PixelTerms(unittest.TestCase):
    def test_node_and_net_dark_current(self):
        result = seam.figures(log(search()), sweep())
        self.assertAlmostEqual(result["node_ff"], 16.0, places=6)
        self.assertAlmostEqual(result["net_dark_pa"], 1e12 * NET_DARK, places=9)

    def test_trip_as_a_pd_drop_counts_the_net_dark_charge(self):
        result = seam.figures(log(search()), sweep())
        lit = result["trip_well"] - result["dark_share"]
        expected = (lit * WELL_CHARGE + NET_DARK * 3e-5) / CAPACITANCE
        self.assertAlmostEqual(result["trip_drop_v"], expected, places=9)
        self.assertAlmostEqual(result["drop_room_mv"], 1000 * (expected - 0.34) * SLOPE / PER_WELL, places=6)

    def test_a_trip_below_the_edge_has_negative_room(self):
        result = seam.figures(log(search(trip=0.75)), sweep())
        self.assertLess(result["trip_drop_v"], 0.34)
        self.assertLess(result["drop_room_mv"], 0)

    def test_linear_room(self):
        result = seam.figures(log(search()), sweep())
        self.assertAlmostEqual(result["bank_gain"], SLOPE / COLUMN_GAIN, places=9)
        self.assertAlmostEqual(result["pd_swing_v"], 0.6, delta=0.01)
        self.assertAlmostEqual(result["column_swing_v"], 0.85 * min(result["pd_swing_v"], 0.6), places=6)
        lit = result["trip_well"] - result["dark_share"]
        self.assertAlmostEqual(result["trip_excursion_v"], excursion(lit), places=9)
        room = result["column_swing_v"] - excursion(lit) - 0.015 * COLUMN_GAIN / SLOPE
        self.assertAlmostEqual(result["linear_room_v"], room, places=9)

    def test_a_shorter_swing_leaves_less_room(self):
        wide = seam.figures(log(search()), sweep(linear=0.6))
        narrow = seam.figures(log(search()), sweep(linear=0.3))
        self.assertAlmostEqual(wide["linear_room_v"] - narrow["linear_room_v"], 0.85 * 0.3, delta=0.01)

    def test_no_sweep_leaves_the_linear_room_unprinted(self):
        self.assertNotIn("linear_room_v", seam.figures(log(search())))

    def test_flat_column_has_no_swing(self):
        result = seam.figures(log(search()), [(SWING_START + step * 1e-8, 1.8 - 0.001 * step, 1.0) for step in range(50)])
        self.assertEqual(result["column_swing_v"], 0.0)
        self.assertLess(result["linear_room_v"], 0)

    def test_ramp_too_short_to_judge_fails(self):
        with self.assertRaises(BenchError):
            seam.figures(log(search()), [(SWING_START + step * 1e-8, 1.8 - 0.001 * step, 1.0) for step in range(5)])

    def test_drop_that_does_not_grow_fails(self):
        text = log(search())
        for number, (share, _, _) in enumerate(search(), start=1):
            text = text.replace(f"trial_drop_{number} = {drop(share)}", f"trial_drop_{number} = {drop(2 - share)}")
        with self.assertRaises(BenchError):
            seam.figures(text, sweep())

    def test_ramp_after_its_stop_is_left_out(self):
        plain = seam.figures(log(search()), sweep())
        bumped = sweep() + [(SWING_STOP + step * 1e-8, 1.79 - step * 1e-3, 0.5) for step in range(1, 50)]
        self.assertAlmostEqual(seam.figures(log(search()), bumped)["pd_swing_v"], plain["pd_swing_v"], places=9)

    def test_ramp_that_ends_before_its_start_fails(self):
        with self.assertRaises(BenchError):
            seam.figures(log(search()), [point for point in sweep() if point[0] < SWING_START])

    def test_missing_drop_share_fails(self):
        with self.assertRaises(BenchError):
            seam.figures(log(search()).replace("drop_share =", "drop_part ="), sweep())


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
