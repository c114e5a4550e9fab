import os
import tempfile
import unittest
from unittest import mock

from daylight_sar import characterise, spice

DELAYS = ".param logic_delay_ss=2.868e-9 logic_delay_tt=1.385e-9 logic_delay_ff=0.937e-9\n"


def root_with(text):
    root = tempfile.mkdtemp()
    os.makedirs(os.path.join(root, "spice"))
    with open(os.path.join(root, "spice", "logic_delay.sp"), "w") as handle:
        handle.write(text)
    return root


class PlateDelay(unittest.TestCase):
    def test_each_supply_takes_its_own_corner(self):
        root = root_with(DELAYS)
        for supply, delay in (("1.71", 2.868e-9), ("1.8", 1.385e-9), ("1.89", 0.937e-9)):
            with mock.patch.dict(os.environ, {"SIGNOFF_VDD": supply}):
                self.assertAlmostEqual(characterise.plate_delay(root), delay + 0.5e-9, delta=1e-15)

    def test_a_missing_corner_fails(self):
        root = root_with(".param logic_delay_ss=2.868e-9 logic_delay_tt=1.385e-9\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.89"}):
            with self.assertRaises(ValueError):
                characterise.plate_delay(root)

    def test_a_missing_supply_fails(self):
        root = root_with(DELAYS)
        environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaises(spice.SimulationError):
                characterise.plate_delay(root)


class MemoryDeck(unittest.TestCase):
    def test_the_source_holds_until_the_plate_moves(self):
        folder = tempfile.mkdtemp()
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                          "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}):
            deck = characterise.memory_deck(".", step_delay=3e-9)
        line = next(x for x in deck.splitlines() if x.startswith("vtop "))
        points = line[line.index("(") + 1:line.rindex(")")].split()
        times = [float(x) for x in points[0::2]]
        levels = [float(x) for x in points[1::2]]
        # the first input, -350 mV, is reached 0.3 ns after the 3 ns delay past 40 ns
        self.assertAlmostEqual(times[1], 43.3e-9, delta=1e-15)
        self.assertAlmostEqual(levels[1], characterise.VTH - 0.35, delta=1e-9)
        # and held until the next input starts to move
        self.assertAlmostEqual(times[2], 83e-9, delta=1e-15)
        self.assertAlmostEqual(levels[2], levels[1], delta=1e-12)


if __name__ == "__main__":
    unittest.main()
