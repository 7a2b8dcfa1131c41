import os
import shutil
import subprocess
import sys
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from aurcol import model, modelbench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
START = 2.125e-6
CURRENT = 0.5e-9


def pixel_curve(gain=8.7e-6, capacitance=16e-15, current=CURRENT, bow=0.0, count=1000, stop=22e-6):
    """(time, pd, col) of a ramp: col falls by gain per electron, pd by q/capacitance, plus an optional quadratic bow."""
    samples = []
    for index in range(count):
        time = START + (stop - START) * index / (count - 1)
        charge = current * (time - START) / model.ELECTRON
        pd = 1.8 - charge * model.ELECTRON / capacitance
        col = 0.9 - gain * charge - bow * (charge / 40000) ** 2
        samples.append((time, pd, col))
    return samples


def write_curve(folder, samples, header=" time v(pd) v(col)"):
    path = Path(folder, "curve.txt")
    rows = [header] + [f" {time:.8e} {pd:.8e} {col:.8e}" for time, pd, col in samples]
    path.write_text("\n".join(rows) + "\n")
    return path


def ramp_points(samples, current=CURRENT, leak=None):
    return modelbench.charge_curve(samples, START, current, leak)


class Conversion(unittest.TestCase):
    def test_known_gain_and_capacitance(self):
        gain, capacitance, linearity = modelbench.fit_conversion(ramp_points(pixel_curve()), 40000)
        self.assertAlmostEqual(gain, 8.7e-6, delta=1e-10)
        self.assertAlmostEqual(capacitance, 16e-15, delta=1e-19)
        self.assertLess(linearity, 1e-6)

    def test_half_the_current_doubles_the_gain(self):
        slow = pixel_curve(current=CURRENT / 2, stop=42e-6)
        half, _, _ = modelbench.fit_conversion(ramp_points(slow, CURRENT / 2), 40000)
        doubled, _, _ = modelbench.fit_conversion(ramp_points(slow, CURRENT), 40000)
        self.assertAlmostEqual(half, 8.7e-6, delta=1e-10)
        self.assertAlmostEqual(doubled, 8.7e-6 / 2, delta=1e-10)

    def test_bow_gives_a_known_residual(self):
        # A bow b x^2 over x in [0, 1] leaves b/6 at the ends from its least-squares line.
        _, _, linearity = modelbench.fit_conversion(ramp_points(pixel_curve(bow=0.01, count=4001)), 40000, (0, 1))
        fall = 8.7e-6 * 40000 + 0.01
        self.assertAlmostEqual(linearity, 100 * (0.01 / 6) / fall, delta=0.01)

    def test_settling_at_the_top_is_left_out(self):
        # The column lags 3 mV at the release and catches up over the first 2 % of the well.
        samples = [(time, pd, col - 0.003 * max(0.0, 1 - CURRENT * (time - START) / model.ELECTRON / 800))
                   for time, pd, col in pixel_curve(count=4001)]
        gain, _, _ = modelbench.fit_conversion(ramp_points(samples), 40000)
        self.assertAlmostEqual(gain, 8.7e-6, delta=1e-10)
        whole, _, _ = modelbench.fit_conversion(ramp_points(samples), 40000, (0, 1))
        self.assertGreater(abs(whole - 8.7e-6), 1e-9)

    def test_fit_stops_at_its_span(self):
        # A column that bottoms out above 0.9 of the well leaves the fitted gain alone.
        samples = [(time, pd, max(col, 0.9 - 8.7e-6 * 37000)) for time, pd, col in pixel_curve(count=4001)]
        gain, _, _ = modelbench.fit_conversion(ramp_points(samples), 40000)
        self.assertAlmostEqual(gain, 8.7e-6, delta=1e-10)

    def test_rising_column_fails(self):
        samples = [(time, pd, 1.8 - col) for time, pd, col in pixel_curve()]
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.fit_conversion(ramp_points(samples), 40000)

    def test_short_curve_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.fit_conversion(ramp_points(pixel_curve(stop=10e-6)), 40000)


class NodeCurrent(unittest.TestCase):
    def test_current_into_the_node_slows_the_charge(self):
        # 0.1 nA flowing into pd at every level leaves 0.4 nA of the 0.5 nA ramp.
        leak = [(0.0, -0.1e-9), (2.0, -0.1e-9)]
        points = ramp_points(pixel_curve(count=200), leak=leak)
        plain = ramp_points(pixel_curve(count=200))
        self.assertAlmostEqual(points[-1][0] / plain[-1][0], 0.8, delta=1e-9)

    def test_current_out_of_the_node_adds(self):
        leak = [(0.0, 0.5e-9), (2.0, 0.5e-9)]
        points = ramp_points(pixel_curve(count=200), leak=leak)
        plain = ramp_points(pixel_curve(count=200))
        self.assertAlmostEqual(points[-1][0] / plain[-1][0], 2.0, delta=1e-9)

    def test_interpolation_is_straight_and_held(self):
        table = [(1.0, 0.0), (2.0, 10.0)]
        self.assertEqual(modelbench.interpolate(table, 1.25), 2.5)
        self.assertEqual(modelbench.interpolate(table, 0.0), 0.0)
        self.assertEqual(modelbench.interpolate(table, 3.0), 10.0)

    def test_read_dark_charge_of_a_constant_node_current(self):
        # Dark flows for 30 clocks, a constant node current for the 32 clocks of the signal less the 2 of the reset level.
        dark = modelbench.read_dark_charge(30000, 4e-11, lambda charge: -3e-10, 24, 32)
        self.assertAlmostEqual(dark, (4e-11 * 30 - 3e-10 * 30) * 62.5e-9, delta=1e-22)

    def test_read_dark_charge_follows_the_node_over_the_light(self):
        # A node current rising with charge averages to its middle value over the light.
        dark = modelbench.read_dark_charge(40000, 0.0, lambda charge: 1e-10 * charge / 40000, 24, 32)
        expected = (0.5e-10 * 24 + 1e-10 * 8) * 62.5e-9
        self.assertAlmostEqual(dark, expected, delta=1e-22)

    def test_read_dark_charge_with_a_dark_lead(self):
        # The node waits 2 dark clocks before a 22-clock light, then 8 clocks at the full charge.
        dark = modelbench.read_dark_charge(40000, 0.0, lambda charge: 1e-10 * charge / 40000, 22, 32, lead_clocks=2)
        self.assertAlmostEqual(dark, (0.5e-10 * 22 + 1e-10 * 8) * 62.5e-9, delta=1e-22)
        constant = modelbench.read_dark_charge(40000, 0.0, lambda charge: 1e-10, 22, 32, lead_clocks=2)
        self.assertAlmostEqual(constant, 1e-10 * 30 * 62.5e-9, delta=1e-22)

    def test_light_that_does_not_fit_its_capture_fails(self):
        for light, lead in ((31, 2), (10, -1)):
            with self.subTest(light=light, lead=lead), self.assertRaises(modelbench.BenchFailure):
                modelbench.read_dark_charge(40000, 0.0, lambda charge: 0.0, light, 32, lead_clocks=lead)


class Swing(unittest.TestCase):
    def test_straight_curve_keeps_its_whole_fall(self):
        samples = pixel_curve(stop=16e-6)
        pd_swing, col_swing = modelbench.column_swing(samples, START)
        pd_fall = samples[0][1] - samples[-1][1]
        self.assertAlmostEqual(pd_swing, pd_fall, delta=0.002)
        self.assertAlmostEqual(col_swing, pd_swing * 8.7e-6 * 16e-15 / model.ELECTRON, delta=0.003)


class Light(unittest.TestCase):
    def test_full_well_without_dark(self):
        light = modelbench.light_current(40000, 0.0, 24)
        self.assertAlmostEqual(light, 40000 * model.ELECTRON / (24 * 62.5e-9), delta=1e-15)

    def test_long_window_of_the_chain(self):
        dark = modelbench.read_dark_charge(40000, 2e-12, lambda charge: 0.0, 472, 482)
        self.assertAlmostEqual(dark, 2e-12 * 480 * 62.5e-9, delta=1e-22)
        light = modelbench.light_current(40000, dark, 472)
        self.assertAlmostEqual((light * 472 * 62.5e-9 + dark) / model.ELECTRON, 40000, delta=1e-6)

    def test_dark_charge_is_taken_off(self):
        dark = 1e-15
        light = modelbench.light_current(40000, dark, 24)
        self.assertAlmostEqual((light * 24 * 62.5e-9 + dark) / model.ELECTRON, 40000, delta=1e-6)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_curve_round_trip(self):
        samples = pixel_curve(count=50)
        read = modelbench.read_curve(write_curve(self.folder.name, samples))
        self.assertEqual(len(read), 50)
        self.assertAlmostEqual(read[10][2], samples[10][2], delta=1e-8)

    def test_missing_curve_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.read_curve(Path(self.folder.name, "none.txt"))

    def test_garbled_curve_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.read_curve(CASES / "curve_garbled.txt")

    def test_curve_without_column_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.read_curve(write_curve(self.folder.name, pixel_curve(count=5), " time v(pd) v(x)"))

    def test_node_sweep_round_trip(self):
        path = Path(self.folder.name, "leak.txt")
        path.write_text(" v-sweep node_current\n 1.9 2e-12\n 1.5 -3e-10\n")
        self.assertEqual(modelbench.read_leak(path), [(1.5, -3e-10), (1.9, 2e-12)])

    def test_garbled_node_sweep_fails(self):
        path = Path(self.folder.name, "leak.txt")
        path.write_text(" v-sweep node_current\n 1.9 2e-12\n 1.5 x\n")
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.read_leak(path)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.read_leak(Path(self.folder.name, "none.txt"))

    def test_bench_node_adds_the_replicas_at_their_bias(self):
        sweep = [(1.5, -4e-14), (1.7, -2e-14), (1.9, 3e-14)]
        node, replica = modelbench.bench_node(sweep, 1.6)
        self.assertAlmostEqual(replica, -3e-14, delta=1e-20)
        self.assertAlmostEqual(node[0][1], -4e-14 + 999 * -3e-14, delta=1e-20)
        self.assertAlmostEqual(node[2][1], 3e-14 + 999 * -3e-14, delta=1e-20)
        self.assertEqual([pd for pd, _ in node], [1.5, 1.7, 1.9])

    def test_replica_drop_is_read_from_the_photodiode_model(self):
        self.assertAlmostEqual(modelbench.replica_drop(ROOT / "benches" / "photodiode.spice"), 0.04, delta=0.03)
        path = Path(self.folder.name, "photo.spice")
        path.write_text(".param replica_drop=0.07\n")
        self.assertEqual(modelbench.replica_drop(path), 0.07)
        path.write_text(".param replica_drop=\n")
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.replica_drop(path)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.replica_drop(Path(self.folder.name, "none.spice"))

    def test_unfilled_template_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.render("release.sp", self.folder.name, "release.sp", HEADER="h", NETLIST="n", ROOT="r")


def core_values(gain_long=0.65, gain_short=0.64, offset=0.001, column=0.2, rows=2, clip=0.55, short_offset=-0.0005):
    """Printed values of a core deck in the rows of CORE_ROWS: still and stepped with bank L read first, the same
    with bank S read first, and a bottomed column."""
    values = {}
    for index in range(rows):
        step = column if index in (1, 3) else 0.0
        long = (offset + gain_long * step)
        short = (short_offset + gain_short * step)
        first, second = (short, long) if index >= 2 else (long, short)
        values.update({f"sat_r{index}": 1.8 if index >= 2 else 0.0,
                       f"s0_r{index}": 1.0, f"cl0_r{index}": 0.9 - step, f"cl1_r{index}": 0.9,
                       f"cs0_r{index}": 0.9 - step, f"cs1_r{index}": 0.9,
                       f"s1_r{index}": 1.0 + first, f"s2_r{index}": 1.0 + second})
    if rows > 4:
        values["s1_r4"] = 1.0 + clip
    return values


class Banks(unittest.TestCase):
    def test_known_gains_offset_and_mismatch(self):
        figures = modelbench.core_figures(core_values(rows=5), 5)
        self.assertAlmostEqual(figures["gain_long"], 0.65, delta=1e-9)
        self.assertAlmostEqual(figures["gain_short"], 0.64, delta=1e-9)
        self.assertAlmostEqual(figures["offset"], 0.001, delta=1e-12)
        self.assertAlmostEqual(figures["offset_column_mv"], 1 / 0.65, delta=1e-9)
        self.assertAlmostEqual(figures["mismatch_pct"], 100 * (0.65 / 0.64 - 1), delta=1e-9)
        self.assertAlmostEqual(figures["clip"], 0.55, delta=1e-12)

    def test_short_rows_without_a_trip_fail(self):
        values = core_values(rows=5)
        values["sat_r3"] = 0.0
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.core_figures(values, 5)
        values = core_values(rows=5)
        values["sat_r1"] = 1.8
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.core_figures(values, 5)

    def test_mismatch_changes_sign_with_the_banks(self):
        first = modelbench.core_figures(core_values(gain_long=0.65, gain_short=0.64), 2)["mismatch_pct"]
        second = modelbench.core_figures(core_values(gain_long=0.64, gain_short=0.65), 2)["mismatch_pct"]
        self.assertGreater(first, 1.5)
        self.assertLess(second, -1.5)

    def test_column_moving_the_wrong_way_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.core_figures(core_values(column=-0.2), 2)

    def test_missing_row_fails(self):
        values = core_values()
        del values["s2_r1"]
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.core_figures(values, 2)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.core_figures(core_values(), 5)


class RowTable(unittest.TestCase):
    def test_lead_shifts_every_line_and_parks_before_the_first_row(self):
        kinds = [(0.0, 0.0, False), (None, 0.0, True)]
        plain = modelbench.row_table(kinds, 0, "sel", 400 * CLOCK)
        led = modelbench.row_table(kinds, 10, "sel", 400 * CLOCK)
        self.assertEqual(len(plain), len(led))
        cl_l = re.search(r"PWL\(([^)]*)\)", led[3]).group(1).split()
        self.assertAlmostEqual(float(cl_l[2]), 10 * CLOCK, delta=1e-15)
        self.assertAlmostEqual(float(cl_l[6]), 26 * CLOCK, delta=1e-15)
        park = re.search(r"PWL\(([^)]*)\)", led[2]).group(1).split()
        self.assertEqual(park[1], "{vdd}")
        self.assertEqual(re.search(r"PWL\(([^)]*)\)", plain[2]).group(1).split()[1], "0")


class ReleaseBreaks(unittest.TestCase):
    def test_corners_every_half_nanosecond_about_each_release(self):
        text = modelbench.release_breaks([1e-6, 2e-6], 3e-6)
        words = re.search(r"PWL\(([^)]*)\)", text).group(1).split()
        times = [float(word) for word in words[0::2]][1:]
        self.assertEqual(len(times), 2 * len(modelbench.RELEASE_BREAKS))
        self.assertAlmostEqual(times[0], 1e-6 - 3e-9, delta=1e-15)
        self.assertAlmostEqual(times[15], 1e-6 + 4.5e-9, delta=1e-15)
        self.assertTrue(all(0.49e-9 < b - a < 0.51e-9 for a, b in zip(times[:15], times[1:16])))
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))

    def test_corners_stay_inside_the_run_and_never_repeat(self):
        text = modelbench.release_breaks([1e-9, 2e-6, 2e-6 + 1e-9], 2e-6 + 2e-9)
        times = [float(word) for word in re.search(r"PWL\(([^)]*)\)", text).group(1).split()[0::2]][1:]
        self.assertTrue(all(0 < time < 2e-6 + 2e-9 for time in times))
        self.assertEqual(len(times), len(set(times)))


class ReleaseFigures(unittest.TestCase):
    values = {"sat_r0": 0.0, "sat_r1": 1.8, "s0_r0": 0.84, "s1_r0": 0.865, "s0_r1": 0.84, "s1_r1": 0.8416,
              "pd_hold_r0": 1.9446, "pd_hold_r1": 1.9447, "pd_deselected": 1.93, "pd_selected": 1.88}

    def test_levels_and_reads(self):
        figures = modelbench.release_figures(self.values, 1.8)
        self.assertAlmostEqual(figures["hold"], 1.9447, delta=1e-12)
        self.assertAlmostEqual(figures["long"], 0.025, delta=1e-12)
        self.assertAlmostEqual(figures["short"], 0.0016, delta=1e-12)
        self.assertAlmostEqual(figures["kick_pd"], 0.05, delta=1e-12)
        swapped = dict(self.values, s1_r0=0.8416, s1_r1=0.865)
        figures = modelbench.release_figures(swapped, 1.8)
        self.assertAlmostEqual(figures["long"], 0.0016, delta=1e-12)
        self.assertAlmostEqual(figures["short"], 0.025, delta=1e-12)

    def test_rows_decided_the_wrong_way_fail(self):
        for changes in (dict(sat_r0=1.8), dict(sat_r1=0.0), dict(sat_r1=0.9)):
            with self.subTest(**changes), self.assertRaises(modelbench.BenchFailure):
                modelbench.release_figures(dict(self.values, **changes), 1.8)

    def test_missing_value_fails(self):
        for name in ("pd_hold_r1", "pd_selected", "s0_r0"):
            values = dict(self.values)
            del values[name]
            with self.subTest(name=name), self.assertRaises(modelbench.BenchFailure):
                modelbench.release_figures(values, 1.8)

    def test_rows_follow_the_chain(self):
        with tempfile.TemporaryDirectory() as folder:
            deck, names = modelbench.release_deck(folder, dict(HEADER="h", NETLIST="n", ROOT=ROOT), "k", 40000, 466)
            text = deck.read_text()
        lead = modelbench.RELEASE_FIRST + 466
        release = re.search(r"^VPRST_IN \S+ 0 PWL\(([^)]*)\)", text, re.M).group(1).split()
        rising = [float(time) for time, level, after in zip(release[0::2], release[1::2], release[3::2])
                  if level == "0" and after == "{vdd}"]
        self.assertAlmostEqual(rising[0], modelbench.RELEASE_FIRST * CLOCK, delta=1e-15)
        self.assertAlmostEqual(rising[1], (lead + 33) * CLOCK, delta=1e-15)
        self.assertIn("s1_r1", names)
        self.assertIn(f"at={(lead + 35) * CLOCK:.6e}", text)


class Phases(unittest.TestCase):
    def test_bank_read_first_gets_the_first_phase(self):
        kinds = [(0.0, 0.0, False), (None, 0.0, True)]
        long = modelbench.phases(kinds, False)
        short = modelbench.phases(kinds, True)
        self.assertAlmostEqual(long[0][0], 87.25 * 62.5e-9, delta=1e-15)
        self.assertAlmostEqual(short[0][0], 113.25 * 62.5e-9, delta=1e-15)
        self.assertAlmostEqual(short[1][0], (144 + 87.25) * 62.5e-9, delta=1e-15)
        self.assertAlmostEqual(long[1][1], (144 + 138) * 62.5e-9, delta=1e-15)


def driven_twice(text):
    """Nodes that a control line drives and that another source or resistor also reaches."""
    lines = [row.split() for row in text.splitlines() if row[:1] in ("V", "R")]
    controlled = {words[2] for words in lines if words[0].startswith("RP") and words[1].endswith("_src")}
    return sorted(node for node in controlled
                  for words in lines if not words[0].startswith("RP") and node in words[1:3])


class DeckDrive(unittest.TestCase):
    def test_no_control_line_fights_a_static_source(self):
        with tempfile.TemporaryDirectory() as folder:
            common = dict(HEADER="h", NETLIST="n", ROOT=ROOT)
            decks = [modelbench.core_deck(folder, "core.sp", "h", "n", 1.8, 5)[0],
                     modelbench.release_deck(folder, common, "k", 40000, 466)[0],
                     modelbench.trip_deck(folder, "trip.sp", dict(common, KIT="k"), 1.8, [0.2, 0.3])[0]]
            for deck in decks:
                with self.subTest(deck=deck.name):
                    self.assertEqual(driven_twice(deck.read_text()), [])


def staircase(steps, decisions, vdd=1.8):
    values = {}
    for index, (step, tripped) in enumerate(zip(steps, decisions)):
        values.update({f"c0_r{index}": 0.9 - step, f"c1_r{index}": 0.9, f"sat_r{index}": vdd if tripped else 0.0})
    return values


class Trip(unittest.TestCase):
    steps = [0.20, 0.25, 0.30, 0.35, 0.40]

    def test_bracket_of_a_known_staircase(self):
        decisions = modelbench.trip_decisions(staircase(self.steps, [0, 0, 0, 1, 1]), 5, 1.8)
        low, high = modelbench.trip_bracket(decisions)
        self.assertAlmostEqual(low, 0.30, delta=1e-12)
        self.assertAlmostEqual(high, 0.35, delta=1e-12)

    def test_bracket_at_either_end(self):
        self.assertAlmostEqual(modelbench.trip_bracket(list(zip(self.steps, [0, 1, 1, 1, 1])))[0], 0.20, delta=1e-12)
        self.assertAlmostEqual(modelbench.trip_bracket(list(zip(self.steps, [0, 0, 0, 0, 1])))[1], 0.40, delta=1e-12)

    def test_no_bracket_fails(self):
        for decisions in ([0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 1, 0, 1, 1]):
            with self.subTest(decisions=decisions), self.assertRaises(modelbench.BenchFailure):
                modelbench.trip_bracket(list(zip(self.steps, decisions)))

    def test_falling_staircase_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.trip_bracket(list(zip(reversed(self.steps), [0, 0, 0, 1, 1])))

    def test_undecided_or_missing_row_fails(self):
        values = staircase(self.steps, [0, 0, 0, 1, 1])
        values["sat_r2"] = 0.9
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.trip_decisions(values, 5, 1.8)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.trip_decisions(staircase(self.steps, [0, 0, 0, 1, 1]), 6, 1.8)

    def test_finer_staircase_lies_inside_the_bracket(self):
        drops = [0.2, 0.3, 0.4, 0.5]
        decisions = list(zip([0.17, 0.26, 0.35, 0.44], [False, False, True, True]))
        finer = modelbench.finer_drops(drops, decisions)
        self.assertEqual(len(finer), modelbench.TRIP_ROWS)
        self.assertAlmostEqual(finer[0], 0.3 + 0.1 / (modelbench.TRIP_ROWS + 1), delta=1e-12)
        self.assertLess(finer[-1], 0.4)

    def test_trip_above_the_finer_rows_is_found_with_the_first_bracket(self):
        first = list(zip([0.30, 0.35, 0.40, 0.45], [False, False, True, True]))
        finer = [(0.35 + 0.05 * (row + 1) / 9, False) for row in range(8)]
        low, high = modelbench.trip_bracket(sorted(first + finer))
        self.assertAlmostEqual(low, 0.35 + 0.05 * 8 / 9, delta=1e-12)
        self.assertAlmostEqual(high, 0.40, delta=1e-12)

    def test_trip_charge_takes_the_kick_off(self):
        self.assertAlmostEqual(modelbench.trip_charge(0.35, 0.012, 0.6, 8e-6), (0.35 - 0.02) / 8e-6, delta=1e-6)
        self.assertAlmostEqual(modelbench.trip_charge(0.35, 0.0, 0.6, 4e-6), 0.35 / 4e-6, delta=1e-6)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.trip_charge(0.35, 0.0, 0.0, 8e-6)


class Mismatch(unittest.TestCase):
    def test_known_sigma(self):
        self.assertAlmostEqual(modelbench.spread([1.0, 2.0, 3.0, 4.0]), (5 / 3) ** 0.5, delta=1e-12)
        self.assertAlmostEqual(modelbench.spread([-2.0, 2.0]), 8 ** 0.5, delta=1e-12)

    def test_too_few_or_garbled_samples_fail(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.spread([1.0])
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.spread([1.0, float("nan"), 2.0])

    def test_header_gets_mismatch_and_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
            text = modelbench.mismatch_header(header, 7, folder).read_text()
            self.assertIn(".param MC_MM_SWITCH=1\n", text)
            self.assertRegex(text, r"(?m)^\.option seed=7\s*$")
            self.assertNotIn("seed=1", text)
            header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
            text = modelbench.mismatch_header(header, 7, folder).read_text()
            self.assertIn(".option seed=7 reltol=1e-4\n", text)
            header.write_text("* tt\n.temp 27\n")
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.mismatch_header(header, 7, folder)


class DeckText(unittest.TestCase):
    def test_pulses_toggle_at_their_times(self):
        text = modelbench.line("cmp", [(1e-6, 2e-6)], 4e-6, complement=False)
        self.assertEqual(text.splitlines()[0], "VPCMP cmp_src 0 PWL(0.000000e+00 0 1.000000e-06 0 1.001000e-06 {vdd} "
                                               "2.000000e-06 {vdd} 2.001000e-06 0)")

    def test_touching_pulses_merge_and_reversed_ones_fail(self):
        text = modelbench.line("pwr", [(0.0, 1e-6), (1e-6, 2e-6)], 4e-6)
        self.assertEqual(text.splitlines()[0], "VPPWR pwr_src 0 PWL(0.000000e+00 {vdd} 2.000000e-06 {vdd} "
                                               "2.001000e-06 0)")
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.line("pwr", [(2e-6, 1e-6)], 4e-6)

    def test_levels_step_with_one_ns_edges(self):
        self.assertEqual(modelbench.levels([(0.0, 1.7), (1e-6, 1.45), (2e-6, 1.7)]),
                         "0 1.7 1.000000e-06 1.7 1.001000e-06 1.45 2.000000e-06 1.45 2.001000e-06 1.7")

    def test_adopted_deck_takes_the_corner_and_drops_listed_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder, "deck.sp")
            deck.write_text('title\n.include "cells/core.spice"\n.include "cells/column.spice"\n'
                            '.include "benches/wire.spice"\nV1 a 0 1\n.end\n')
            settings = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice"}
            lines = modelbench.adopt(deck, Path(folder, "run"), settings, ("core",)).read_text().splitlines()
            self.assertEqual(lines[0], "title")
            self.assertEqual(lines[2:4], [".include /h/header.spice", ".include /h/cells.spice"])
            self.assertNotIn("core.spice", "\n".join(lines))
            self.assertIn(f'.include "{ROOT / "cells" / "column.spice"}"', lines)
            self.assertIn(f'.include "{ROOT / "benches" / "wire.spice"}"', lines)

    def test_probes_into_a_drawn_cell_take_its_flat_names(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder, "cells.spice")
            cells.write_text(".subckt core col x_l\nX2 x_l xl_side sky130_fd_pr__cap_mim_m3_1 l=14.8 w=5\n.ends\n")
            deck = Path(folder, "deck.sp")
            deck.write_text("title\nlet a = v(xcore.xl.side) - v(xcore.xs.side)\n.end\n")
            settings = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": str(cells)}
            text = modelbench.adopt(deck, Path(folder, "run"), settings, ()).read_text()
            self.assertIn("let a = v(xcore.xl_side) - v(xcore.xs.side)", text)

    def test_parallel_fingers_fold_into_m(self):
        text = (".subckt inv A VGND VNB VPB VPWR Y\n"
                "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                "X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
                "X4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                ".ends\n")
        lines = modelbench.merged_fingers(text).splitlines()
        self.assertEqual(lines[1], "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2")
        self.assertEqual(lines[2], "X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[-1], ".ends")

    @unittest.skipUnless(modelbench.KIT_LIBRARY.is_file(), "the kit's standard cells are not installed")
    def test_kit_cells_are_copied_and_unknown_ones_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            text = modelbench.kit_cells(["sky130_fd_sc_hd__inv_1"], folder).read_text()
            self.assertTrue(text.startswith(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"))
            self.assertTrue(text.rstrip().endswith(".ends"))
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.kit_cells(["sky130_fd_sc_hd__nothing_1"], folder)


def sequence(rows=2, release_gap=10e-6, row_time=9e-6, vdd=1.8, step=10e-9, swap=False):
    """Waveforms of a chained row sequence: each row released release_gap before its read, with the row table's
    openings at fixed offsets into the row. swap exchanges the first two rows' selects."""
    lead = release_gap + 1e-6
    table = {"cl_l": 1e-6, "hd_l": 2.2e-6, "cl_s": 4e-6, "hd_s": 5.2e-6}
    stop = lead + rows * row_time + 1e-6
    times = [index * step for index in range(int(stop / step) + 1)]

    def pulses(spans):
        return [vdd if any(start <= time < end for start, end in spans) else 0.0 for time in times]

    starts = [lead + row * row_time for row in range(rows)]
    waves = {"time": times}
    for name, offset in table.items():
        waves[name] = pulses([(start, start + offset) for start in starts])
    waves["adc"] = pulses([(start + 5.4e-6, start + 5.6e-6) for start in starts] +
                          [(start + 5.7e-6, start + 7.1e-6) for start in starts] +
                          [(start + 7.2e-6, start + 8.7e-6) for start in starts])
    for row, start in enumerate(starts):
        release = start - release_gap
        waves[f"sel{row}"] = pulses([(start, start + row_time - 0.2e-6)])
        resets = [(release - 1e-6, release), (start + 1.05e-6, start + 2.075e-6), (start + 4.05e-6, start + 5.075e-6)]
        waves[f"rst_b{row}"] = [vdd - value for value in pulses(resets)]
    if swap:
        waves["sel0"], waves["sel1"] = waves["sel1"], waves["sel0"]
    return waves


class Schedule(unittest.TestCase):
    def test_edges_of_a_known_pulse(self):
        found = modelbench.edges([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.8, 1.8, 0.0], 0.9)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 1.5, delta=1e-12)
        self.assertTrue(found[0][1])
        self.assertAlmostEqual(found[1][0], 3.5, delta=1e-12)
        self.assertFalse(found[1][1])

    def test_rows_get_their_own_edges(self):
        schedule = modelbench.row_schedule(sequence(), 2, 1.8)
        first, second = schedule
        self.assertAlmostEqual(second["start"] - first["start"], 9e-6, delta=2e-8)
        self.assertAlmostEqual(first["start"] - first["release"], 10e-6, delta=2e-8)
        self.assertAlmostEqual(first["cl_l"] - first["start"], 1e-6, delta=2e-8)
        self.assertAlmostEqual(first["release_l"] - first["start"], 2.075e-6, delta=2e-8)
        self.assertAlmostEqual(first["release_s"] - first["start"], 5.075e-6, delta=2e-8)
        self.assertLess(first["s0"], first["s1"])
        self.assertAlmostEqual(first["s1"] - first["start"], 7.1e-6, delta=2e-8)
        self.assertAlmostEqual(first["s2"] - first["start"], 8.7e-6, delta=2e-8)

    def test_captures_in_clocks(self):
        times = {"release": 0.0, "cl_l": 482 * 62.5e-9, "release_l": 483 * 62.5e-9, "hd_l": 485 * 62.5e-9,
                 "cl_s": 515 * 62.5e-9, "release_s": 516 * 62.5e-9, "hd_s": 518 * 62.5e-9}
        long, short = modelbench.capture_clocks(times)
        self.assertAlmostEqual(long, 480, delta=1e-9)
        self.assertAlmostEqual(short, 30, delta=1e-9)

    def test_rows_out_of_order_fail(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.row_schedule(sequence(swap=True), 2, 1.8)

    def test_missing_row_fails(self):
        waves = sequence()
        waves["sel1"] = [0.0] * len(waves["time"])
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.row_schedule(waves, 2, 1.8)
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.row_schedule(sequence(), 3, 1.8)

    def test_waves_round_trip_and_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "waves.txt")
            path.write_text(" time v(sel0) v(cl_l)\n 0 0 1.8\n 1e-9 1.8 0\n")
            waves = modelbench.read_waves(path, ["sel0", "cl_l"])
            self.assertEqual(waves["sel0"], [0.0, 1.8])
            self.assertEqual(waves["cl_l"], [1.8, 0.0])
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.read_waves(path, ["sel1"])
            path.write_text(" time v(sel0)\n 0 0\n 1e-9 x\n")
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.read_waves(path, ["sel0"])
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.read_waves(Path(folder, "none.txt"), ["sel0"])


CLOCK = 62.5e-9
TIMES = {"release": 0.0, "cl_l": 482 * CLOCK, "release_l": 483 * CLOCK, "hd_l": 485 * CLOCK,
         "cl_s": 515 * CLOCK, "release_s": 516 * CLOCK, "hd_s": 518 * CLOCK}


class ChainLight(unittest.TestCase):
    def setUp(self):
        self.values = model.with_changes(model.Parameters(), dark_current=0.0)

    def test_windows_end_eight_clocks_before_each_clamp(self):
        (long_start, long_end, _), (short_start, short_end, _) = modelbench.row_light(
            1e-13, TIMES, self.values, 0.0, lambda charge: 0.0)
        self.assertEqual(long_start, 0.0)
        self.assertAlmostEqual(long_end, 474 * CLOCK, delta=1e-15)
        self.assertAlmostEqual(short_start, 485 * CLOCK + modelbench.LIGHT_DELAY, delta=1e-15)
        self.assertAlmostEqual(short_end, 507 * CLOCK, delta=1e-15)

    def test_window_charge_is_the_captures_charge(self):
        current = 1e-13
        (_, _, long), (_, _, short) = modelbench.row_light(current, TIMES, self.values, 0.0, lambda charge: 0.0)
        self.assertAlmostEqual(long * 474 * CLOCK, current * 30e-3, delta=1e-22)
        self.assertAlmostEqual(short * (22 * CLOCK - modelbench.LIGHT_DELAY), current * 30e-3 / 16, delta=1e-22)

    def test_bench_dark_charge_is_taken_off(self):
        current = 1e-13
        (_, _, plain), _ = modelbench.row_light(current, TIMES, self.values, 0.0, lambda charge: 0.0)
        (_, _, dark), _ = modelbench.row_light(current, TIMES, self.values, 1e-12, lambda charge: 0.0)
        self.assertAlmostEqual((plain - dark) * 474, 1e-12 * 480, delta=1e-20)

    def test_long_light_of_a_row_picked_short_is_capped(self):
        current = 20 * 40000 * model.ELECTRON / 30e-3
        (_, _, long), (_, _, short) = modelbench.row_light(current, TIMES, self.values, 0.0, lambda charge: 0.0)
        self.assertAlmostEqual(long * 474 * CLOCK / model.ELECTRON, modelbench.LONG_CAP_WELLS * 40000, delta=1e-6)
        self.assertAlmostEqual(short * (22 * CLOCK - modelbench.LIGHT_DELAY) / model.ELECTRON, 20 * 40000 / 16,
                               delta=1e-6)

    def test_dark_row_has_no_light_and_too_little_charge_fails(self):
        windows = modelbench.row_light(0.0, TIMES, self.values, 1e-12, lambda charge: 0.0)
        self.assertEqual([window[2] for window in windows], [0.0, 0.0])
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.row_light(1e-16, TIMES, self.values, 1e-10, lambda charge: 0.0)


class ChainReads(unittest.TestCase):
    schedule = [{"cl_l": 35.75e-6}, {"cl_l": 44.4e-6}]

    def values(self, **changes):
        values = {"cl_l_first": 35.752e-6, "s0_r0": 0.79, "s1_r0": 0.81, "sat_r0": 0.0,
                  "s0_r1": 0.79, "s1_r1": 0.85, "sat_r1": 1.8}
        values.update(changes)
        return values

    def test_rows_give_their_differences_and_picks(self):
        reads = modelbench.chain_reads(self.values(), self.schedule, 1.8)
        self.assertAlmostEqual(reads[0][0], 0.02, delta=1e-12)
        self.assertTrue(reads[0][1])
        self.assertAlmostEqual(reads[1][0], 0.06, delta=1e-12)
        self.assertFalse(reads[1][1])

    def test_shifted_edges_undecided_or_missing_rows_fail(self):
        for changes in (dict(cl_l_first=35.8e-6), dict(sat_r1=0.9)):
            with self.subTest(**changes), self.assertRaises(modelbench.BenchFailure):
                modelbench.chain_reads(self.values(**changes), self.schedule, 1.8)
        values = self.values()
        del values["s1_r1"]
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.chain_reads(values, self.schedule, 1.8)

    def test_core_view_from_the_cells_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "cells.spice")
            path.write_text(".subckt core col x_l\nXL vdd vss col x_l bus vcl a b c d e f cdsbank\n.ends\n")
            self.assertEqual(modelbench.core_view(path), "schematic")
            path.write_text(".subckt core col x_l\nX2 x_l xl_side sky130_fd_pr__cap_mim_m3_1 l=14.8 w=5\n.ends\n")
            self.assertEqual(modelbench.core_view(path), "extracted")
            path.write_text(".subckt ota a b\n.ends\n")
            with self.assertRaises(modelbench.BenchFailure):
                modelbench.core_view(path)


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def deck(self, name):
        return Path(shutil.copy(CASES / name, self.folder.name))

    def test_value_of_a_known_rc(self):
        values = modelbench.run(self.deck("rc_good.sp"), ["half"])
        self.assertAlmostEqual(values["half"], 1e-6 * 0.6931, delta=5e-9)

    def test_failed_measure_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.run(self.deck("rc_failed_meas.sp"), ["half"])

    def test_missing_value_fails(self):
        with self.assertRaises(modelbench.BenchFailure):
            modelbench.run(self.deck("rc_silent.sp"), ["half"])


class Logs(unittest.TestCase):
    def test_stepping_that_recovers_is_no_failure(self):
        text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nhalf = 1e-6\n")
        self.assertIsNone(modelbench.log_problem(text))

    def test_stepping_that_never_recovers_fails(self):
        text = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
        self.assertEqual(modelbench.log_problem(text), "Warning: Dynamic gmin stepping failed")

    def test_failed_measure_and_errors_fail(self):
        self.assertIn("failed", modelbench.log_problem("half = 1\nmeasure half failed\n"))
        self.assertEqual(modelbench.log_problem("Error: unknown subckt\n"), "Error: unknown subckt")
        self.assertIsNotNone(modelbench.log_problem("no such vector v(x)\n"))


class Command(unittest.TestCase):
    def test_without_signoff_it_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, "-m", "aurcol.modelbench"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("transfer_error_pct", result.stdout)

    def test_garbled_setting_fails(self):
        settings = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8",
                    "SIGNOFF_TEMP": "hot", "SIGNOFF_IDARK": "2e-12"}
        with mock.patch.dict(os.environ, settings), self.assertRaises(modelbench.BenchFailure):
            modelbench.environment()


if __name__ == "__main__":
    unittest.main()
