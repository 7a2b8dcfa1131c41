import io
import os
import subprocess
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

from aurcol import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wiring"
HOLD = 2 * (2.00 * 8.6 * 8.6 + 0.19 * 2 * (8.6 + 8.6))  # fF, two 8.6 um units


def figures(name):
    out = io.StringIO()
    with redirect_stdout(out):
        code = wiring.main([str(CASES / name)])
    values = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, {key: float(value) for key, value in values.items()}


class KnownNetlist(unittest.TestCase):
    def test_hold_capacitor_from_the_kit_terms(self):
        _, units = wiring.read_netlist(CASES / "known.spice")
        self.assertAlmostEqual(wiring.hold_capacitance(units, "x_l") * 1e15, HOLD, places=6)
        self.assertAlmostEqual(wiring.hold_capacitance(units, "x_s") * 1e15, HOLD, places=6)

    def test_wiring_of_each_node(self):
        code, values = figures("known.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["x_l_wiring_ff"], 5.5, places=3)
        self.assertAlmostEqual(values["x_s_wiring_ff"], 1.5, places=3)
        self.assertAlmostEqual(values["x_l_wiring_pct"], 100 * 5.5 / HOLD, places=3)
        self.assertAlmostEqual(values["x_s_wiring_pct"], 100 * 1.5 / HOLD, places=3)

    def test_worst_node_in_both_orders(self):
        _, first = figures("known.spice")
        _, second = figures("swapped.spice")
        self.assertAlmostEqual(first["wiring_pct"], 100 * 5.5 / HOLD, places=3)
        self.assertAlmostEqual(second["wiring_pct"], 100 * 5.5 / HOLD, places=3)
        self.assertAlmostEqual(second["x_s_wiring_ff"], 5.5, places=3)
        self.assertAlmostEqual(second["x_l_wiring_ff"], 1.5, places=3)

    def test_coupling_units_are_not_hold(self):
        _, units = wiring.read_netlist(CASES / "known.spice")
        self.assertEqual(len([unit for unit in units if unit[0] == "x_l"]), 3)
        self.assertLess(wiring.hold_capacitance(units, "x_l") * 1e15, 1.5 * HOLD)

    def test_threshold_sample(self):
        code, values = figures("threshold.spice")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["vth_s_wiring_ff"], 5.0, places=3)
        self.assertAlmostEqual(values["vth_s_wiring_pct"], 100 * 5.0 / HOLD, places=3)
        self.assertAlmostEqual(values["x_l_wiring_ff"], 6.5, places=3)
        self.assertAlmostEqual(values["wiring_pct"], 100 * 6.5 / HOLD, places=3)

    def test_threshold_sample_is_not_judged(self):
        code, values = figures("known.spice")
        self.assertEqual(code, 0)
        self.assertNotIn("vth_s_wiring_pct", values)

    def test_suffixes(self):
        self.assertAlmostEqual(wiring.number("2f"), 2e-15)
        self.assertAlmostEqual(wiring.number("500a"), 5e-16)
        self.assertAlmostEqual(wiring.number("1.0e-15"), 1e-15)
        self.assertAlmostEqual(wiring.number("3.39e-18"), 3.39e-18)


class BadInput(unittest.TestCase):
    def test_missing_netlist_fails(self):
        self.assertEqual(wiring.main([str(CASES / "absent.spice")]), 1)

    def test_garbled_value_fails(self):
        self.assertEqual(wiring.main([str(CASES / "garbled.spice")]), 1)

    def test_no_hold_unit_fails(self):
        self.assertEqual(wiring.main([str(CASES / "no_hold.spice")]), 1)

    def test_no_held_node_fails(self):
        self.assertEqual(wiring.main([str(CASES / "empty.spice")]), 1)

    def test_no_input_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
        result = subprocess.run([sys.executable, "-m", "aurcol.wiring"], cwd=ROOT, env=environment, capture_output=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
