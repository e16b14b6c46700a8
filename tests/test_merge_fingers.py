"""Tests of the finger merge"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")


def devices(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            found[tokens[0]] = (tokens[1:5], dict(token.split("=", 1) for token in tokens if "=" in token))
    return found


class Merge(unittest.TestCase):
    def merged(self):
        with open(CASE) as netlist:
            return merge_fingers.merge(netlist.readlines())

    def test_three_fingers_become_one_device(self):
        lines, fingers, count = self.merged()
        self.assertEqual((fingers, count), (4, 2))
        nets, parameters = devices(lines)["X0"]
        self.assertEqual(nets, ["a", "g", "b", "vss"])
        self.assertEqual(parameters["ng"], "3")
        self.assertAlmostEqual(merge_fingers.value(parameters["w"]), 6e-6)
        self.assertEqual(parameters["l"], "0.5u")
        self.assertEqual(parameters["pre_layout"], "0")

    def test_turned_finger_swaps_its_areas(self):
        lines = self.merged()[0]
        parameters = devices(lines)["X0"][1]
        # X1 is b-g-a, so its as (1p) joins the drain on a and its ad (3p) the source on b
        self.assertAlmostEqual(merge_fingers.value(parameters["ad"]), 3e-12)
        self.assertAlmostEqual(merge_fingers.value(parameters["as"]), 7e-12)
        self.assertAlmostEqual(merge_fingers.value(parameters["pd"]), 12e-6)
        self.assertAlmostEqual(merge_fingers.value(parameters["ps"]), 28e-6)

    def test_other_nets_and_lines_stay(self):
        lines = self.merged()[0]
        found = devices(lines)
        self.assertEqual(found["X3"][1]["ng"], "1")
        self.assertNotIn("X1", found)
        self.assertNotIn("X2", found)
        self.assertIn("X4 a b cap_cmim l=10u w=10u\n", lines)
        self.assertIn("Cw0 a b 1e-15\n", lines)

    def test_missing_area_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 a g b vss sg13_hv_nmos w=2u l=0.5u\n"])

    def test_garbled_number_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["X0 a g b vss sg13_hv_nmos ad=1q pd=4u as=2p ps=8u w=2u l=0.5u\n"])


class Command(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(folder, "none.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)

    def test_file_without_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "flat.spice")
            with open(source, "w") as netlist:
                netlist.write("X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u\n")
            result = subprocess.run([sys.executable, SCRIPT, source, os.path.join(folder, "out.spice")],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
