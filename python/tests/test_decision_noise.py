import os
import tempfile
import unittest
from unittest import mock

import numpy as np
from scipy import special

from daylight_sar import characterise, spice


def s_curve(inputs, mean, sigma, decisions):
    return np.round(decisions * special.ndtr((inputs - mean) / sigma)).astype(int)


class SCurveFit(unittest.TestCase):
    def test_exact_fractions_give_mean_and_sigma(self):
        inputs = np.repeat(np.arange(-2, 3), 2) * 150e-6
        ones = s_curve(inputs, 20e-6, 120e-6, 100000)
        mean, sigma = characterise.fit_s_curve(inputs, ones, 100000)
        self.assertAlmostEqual(mean, 20e-6, delta=0.5e-6)
        self.assertAlmostEqual(sigma, 120e-6, delta=1e-6)

    def test_a_wider_curve_reads_wider(self):
        inputs = np.arange(-3, 4) * 100e-6
        _, narrow = characterise.fit_s_curve(inputs, s_curve(inputs, 0, 80e-6, 10000), 10000)
        _, wide = characterise.fit_s_curve(inputs, s_curve(inputs, 0, 160e-6, 10000), 10000)
        self.assertAlmostEqual(wide / narrow, 2.0, delta=0.05)

    def test_the_mean_keeps_its_sign(self):
        inputs = np.arange(-3, 4) * 100e-6
        for shift in (-50e-6, 50e-6):
            mean, _ = characterise.fit_s_curve(inputs, s_curve(inputs, shift, 100e-6, 10000), 10000)
            self.assertAlmostEqual(mean, shift, delta=2e-6)

    def test_the_order_of_inputs_does_not_matter(self):
        inputs = np.arange(-3, 4) * 100e-6
        ones = s_curve(inputs, 10e-6, 90e-6, 5000)
        order = np.array([3, 0, 6, 1, 5, 2, 4])
        forward = characterise.fit_s_curve(inputs, ones, 5000)
        shuffled = characterise.fit_s_curve(inputs[order], ones[order], 5000)
        self.assertAlmostEqual(forward[1], shuffled[1], delta=1e-9)

    def test_a_sampled_curve_lands_near_its_sigma(self):
        draw = np.random.default_rng(11)
        inputs = np.repeat(np.arange(-2, 3), 2) * 150e-6
        ones = draw.binomial(100, special.ndtr(inputs / 120e-6))
        _, sigma = characterise.fit_s_curve(inputs, ones, 100)
        self.assertLess(abs(sigma / 120e-6 - 1), 0.25)

    def test_a_step_with_no_input_inside_fails(self):
        inputs = np.arange(-3, 4) * 100e-6
        with self.assertRaises(ValueError):
            characterise.fit_s_curve(inputs, np.array([0, 0, 0, 50, 50, 50, 50]), 50)

    def test_all_ones_fails(self):
        with self.assertRaises(ValueError):
            characterise.fit_s_curve(np.arange(5), np.full(5, 20), 20)

    def test_more_ones_than_decisions_fails(self):
        with self.assertRaises(ValueError):
            characterise.fit_s_curve(np.arange(5), np.array([0, 5, 10, 30, 20]), 20)


class PlainDeck(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.root, "spice"))
        os.makedirs(os.path.join(self.root, "benches"))
        with open(os.path.join(self.root, "spice", "preamp.sp"), "w") as handle:
            handle.write(".subckt preamp A B\nr1 A B 1k\n.ends preamp\n")
        with open(os.path.join(self.root, "spice", "gates.sp"), "w") as handle:
            handle.write(".subckt gate A Y\nr1 A Y 1\n.ends gate\n")
        with open(os.path.join(self.root, "benches", "deck.sp"), "w") as handle:
            handle.write("title\n.lib kit.lib tt\n.include spice/preamp.sp\n.include spice/gates.sp\n"
                         ".param vdd=1.8\n.param density=1e-17\n.control\nrun\n.endc\n.end\n")
        self.netlist = os.path.join(self.root, "cells.spice")
        with open(self.netlist, "w") as handle:
            handle.write(".subckt preamp A B\nr1 A B 2k\n.ends preamp\n")
        self.header = os.path.join(self.root, "header.spice")
        open(self.header, "w").close()

    def deck(self, params):
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": self.netlist}):
            return characterise.plain_deck(self.root, os.path.join("benches", "deck.sp"),
                                           self.header, params)

    def test_parameters_are_set_and_cells_come_from_the_netlist(self):
        text = self.deck({"density": 3e-17})
        self.assertIn(".param density=3.000000e-17", text)
        self.assertNotIn("density=1e-17", text)
        self.assertNotIn(".param vdd=", text)
        self.assertNotIn("r1 A B 1k", text)
        self.assertIn(".subckt gate A Y", text)
        self.assertIn(f".include {self.netlist}", text)
        self.assertIn('echo "characterisation done"\n.endc', text)

    def test_a_parameter_the_deck_lacks_fails(self):
        with self.assertRaises(ValueError):
            self.deck({"density": 3e-17, "sigma": 1e-3})


if __name__ == "__main__":
    unittest.main()
