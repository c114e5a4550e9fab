import os
import tempfile
import unittest
from unittest import mock

from daylight_sar import spice


class NominalHeader(unittest.TestCase):
    def header(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "header.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return folder, path

    def test_switches_mismatch_off_and_keeps_the_rest(self):
        folder, path = self.header("* tt sample 1\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n.temp 27\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": path}):
            copy = spice.nominal_header(folder)
        text = open(copy).read()
        self.assertIn(".param MC_MM_SWITCH=0\n", text)
        self.assertNotIn("MC_MM_SWITCH=1", text)
        self.assertIn(".param mismatch_factor=1\n.temp 27\n", text)
        self.assertNotEqual(copy, path)

    def test_a_nominal_header_stays_nominal(self):
        folder, path = self.header(".param MC_MM_SWITCH=0\n.temp 85\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": path}):
            copy = spice.nominal_header(folder)
        self.assertEqual(open(copy).read(), ".param MC_MM_SWITCH=0\n.temp 85\n")

    def test_a_header_without_the_switch_fails(self):
        folder, path = self.header(".temp 27\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": path}):
            with self.assertRaises(spice.SimulationError):
                spice.nominal_header(folder)

    def test_a_header_that_sets_it_twice_fails(self):
        folder, path = self.header(".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": path}):
            with self.assertRaises(spice.SimulationError):
                spice.nominal_header(folder)

    def test_a_missing_header_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/nonexistent/header.spice"}):
            with self.assertRaises(spice.SimulationError):
                spice.nominal_header(tempfile.mkdtemp())


if __name__ == "__main__":
    unittest.main()
