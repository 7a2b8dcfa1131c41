import os
import shutil
import subprocess
import sys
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
        _, _, linearity = modelbench.fit_conversion(ramp_points(pixel_curve(bow=0.01, count=4001)), 40000)
        fall = 8.7e-6 * 40000 + 0.01
        self.assertAlmostEqual(linearity, 100 * (0.01 / 6) / fall, delta=0.01)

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
        dark = modelbench.read_dark_charge(30000, 4e-11, lambda charge: -3e-10)
        self.assertAlmostEqual(dark, (4e-11 * 30 - 3e-10 * 30) * 62.5e-9, delta=1e-22)

    def test_read_dark_charge_follows_the_node_over_the_light(self):
        # A node current rising with charge averages to its middle value over the light.
        dark = modelbench.read_dark_charge(40000, 0.0, lambda charge: 1e-10 * charge / 40000)
        expected = (0.5e-10 * 24 + 1e-10 * 8) * 62.5e-9
        self.assertAlmostEqual(dark, expected, delta=1e-22)


class Swing(unittest.TestCase):
    def test_straight_curve_keeps_its_whole_fall(self):
        samples = pixel_curve(stop=16e-6)
        pd_swing, col_swing = modelbench.column_swing(samples, START)
        pd_fall = samples[0][1] - samples[-1][1]
        self.assertAlmostEqual(pd_swing, pd_fall, delta=0.002)
        self.assertAlmostEqual(col_swing, pd_swing * 8.7e-6 * 16e-15 / model.ELECTRON, delta=0.003)


class Light(unittest.TestCase):
    def test_full_well_without_dark(self):
        light = modelbench.light_current(40000, 0.0)
        self.assertAlmostEqual(light, 40000 * model.ELECTRON / (24 * 62.5e-9), delta=1e-15)

    def test_dark_charge_is_taken_off(self):
        dark = 1e-15
        light = modelbench.light_current(40000, dark)
        self.assertAlmostEqual((light * 24 * 62.5e-9 + dark) / model.ELECTRON, 40000, delta=1e-6)


class Controls(unittest.TestCase):
    def test_edges_fall_on_their_clocks(self):
        text = modelbench.control_line("cl", True, [48], 2)
        line = text.splitlines()[0]
        words = line[line.index("(") + 1:line.index(")")].split()
        points = list(zip(map(float, words[0::2]), words[1::2]))
        self.assertEqual(points[0], (0.0, "{vdd}"))
        self.assertEqual(points[1], (48 * 62.5e-9, "{vdd}"))
        self.assertEqual(points[2][1], "0")
        self.assertEqual(points[3], (96 * 62.5e-9, "0"))
        self.assertEqual(points[4][1], "{vdd}")

    def test_complement_starts_low(self):
        text = modelbench.control_line("rst", True, [16], 1)
        self.assertIn("VPRST_B rst_b_src 0 PWL(0.000000e+00 0 ", text)
        self.assertIn("RPRST_B rst_b_src rst_b 1k", text)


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
            modelbench.render("read.sp", self.folder.name, "read.sp", HEADER="h", NETLIST="n", ROOT="r")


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
