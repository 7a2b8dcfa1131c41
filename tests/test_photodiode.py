import os
import re
import shutil
import subprocess
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "photodiode"
MODEL = ROOT / "benches" / "photodiode.spice"
COMBINED = "sky130A/libs.tech/combined"
SPICEINIT = "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
CORNERS = {
    "tt": dict(process="tt", rescap="res_typical__cap_typical", res="nom", cap="nom", temp=27, vdd=1.8, idark=2e-12),
    "ff_hot": dict(process="ff", rescap="res_low__cap_low", res="low", cap="low", temp=70, vdd=1.9, idark=40e-12),
}
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def header(corner, with_idark=True):
    """The kit's combined models at one corner, as the sign-off simulations include them."""
    settings = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"], COMBINED)
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{settings['process']}.spice",
             f"continuous/parameters_res_{settings['res']}.spice",
             f"continuous/parameters_cap_{settings['cap']}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{settings['process']}.spice", f"corners/{settings['process']}/specialized_cells.spice",
              f"rescap/{settings['rescap']}.spice", f"rescap/{settings['rescap']}__lin.spice"]
    for name in files:
        if not (kit / name).is_file():
            raise FileNotFoundError(kit / name)
        lines.append(f".include {kit / name}")
    lines += [f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    if with_idark:
        lines.append(f".param idark={settings['idark']}")
    return "\n".join(lines) + "\n"


def simulate(case, corner="tt", others=""):
    """Runs one deck of tests/cases/photodiode at a corner and returns its printed values and whether ngspice failed."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        deck = (CASES / case).read_text().replace("@OTHERS@", others)
        (folder / case).write_text(deck)
        (folder / "header.spice").write_text(header(corner))
        (folder / "header_bare.spice").write_text(header(corner, with_idark=False))
        (folder / ".spiceinit").write_text(SPICEINIT)
        shutil.copy(MODEL, folder / "photodiode.spice")
        done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    failed = done.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I) is not None
    values = {name: float(number) for name, number in VALUE.findall(output)}
    return values, failed


def values_of(case, corner="tt", others=""):
    values, failed = simulate(case, corner, others)
    if failed:
        raise AssertionError(f"ngspice failed on {case} at {corner}")
    return values


class Replica(unittest.TestCase):
    def test_node_current_is_999_replicas_at_tt(self):
        values = values_of("replica.sp")
        self.assertLess(values["reference"], 0)  # the reset drain's inflow outweighs the junction at 27 C
        self.assertAlmostEqual(values["model_low"] / values["reference"], 999, delta=999 * 0.005)

    def test_node_current_is_999_replicas_at_ff_hot(self):
        values = values_of("replica.sp", "ff_hot")
        self.assertAlmostEqual(values["model_low"] / values["reference"], 999, delta=999 * 0.005)

    def test_replica_does_not_follow_pd(self):
        values = values_of("replica.sp", "ff_hot")
        self.assertAlmostEqual(values["model_high"] / values["model_low"], 1, delta=1e-3)


class Copies(unittest.TestCase):
    def test_m_copy_carries_319_pixels(self):
        self.assertAlmostEqual(values_of("copies.sp", "ff_hot")["scale"], 319, delta=319 * 0.005)

    def test_m_copy_in_a_deck_that_multiplies_kit_devices(self):
        # Once some line gives a kit device an m, ngspice multiplies every instance of that device below a copy.
        others = ("VA a 0 1\nXP a 0 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1 m=50\n"
                  "XD 0 a sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=4 m=3")
        self.assertAlmostEqual(values_of("copies.sp", "ff_hot", others)["scale"], 319, delta=319 * 0.005)


class Taper(unittest.TestCase):
    def setUp(self):
        self.values = values_of("taper.sp")

    def test_full_currents_in_reverse_bias(self):
        self.assertAlmostEqual(self.values["light_reverse"], 1e-9, delta=1e-15)
        self.assertAlmostEqual(self.values["dark_reverse"], 2e-9, delta=2e-15)

    def test_currents_vanish_at_the_knee(self):
        self.assertAlmostEqual(self.values["light_knee"], 0, delta=1e-15)
        self.assertAlmostEqual(self.values["dark_knee"], 0, delta=1e-15)
        self.assertAlmostEqual(self.values["node_knee"], 0, delta=1e-18)

    def test_light_turns_over_and_node_current_stops_in_forward_bias(self):
        self.assertLess(self.values["light_forward"], -1e-9)
        self.assertAlmostEqual(self.values["node_forward"], 0, delta=1e-18)


class Charge(unittest.TestCase):
    def test_no_capacitance_added_to_pd(self):
        # 1 nA and the node's -0.4 pA on 10 fF. A replica that followed pd would add about 5.6 pF.
        slope = values_of("charge.sp")["slope"]
        self.assertAlmostEqual(slope, 1e-9 / 10e-15, delta=0.01 * 1e-9 / 10e-15)


class Inputs(unittest.TestCase):
    def test_missing_corner_dark_current_fails(self):
        _, failed = simulate("no_idark.sp")
        self.assertTrue(failed)

    def test_missing_kit_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/nonexistent"}):
            with self.assertRaises(FileNotFoundError):
                header("tt")


if __name__ == "__main__":
    unittest.main()
