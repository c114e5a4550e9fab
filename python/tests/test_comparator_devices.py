import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from daylight_sar import characterise, spice

PREAMP = """.subckt preamp INP INN OUTP OUTN EQ VBN VBC VDDA VSSA
* input pair
xm1 OUTN INP tail VSSA sky130_fd_pr__nfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm2 OUTP INN tail VSSA sky130_fd_pr__nfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=46.58 ps=46.58
xm3 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xm4 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xm5 OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6 OUTP OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc1 tail VBC mid VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 mid VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen OUTP EQ OUTN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xep OUTP eqb OUTN VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcp OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends preamp
"""

LATCH = """.subckt latch INP INN CLK Q QB DONE VDDA VSSA
xm0 tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15
xm1 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15
xm2 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15
xm3 xp xn dp VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xm4 xn xp dn VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends latch
"""

# renumbered, the pair in four fingers with source and drain either way round, a diode
# load reversed, dummies, wiring capacitors and continuation lines
EXTRACTED_PREAMP = """.subckt preamp INP INN OUTP OUTN EQ VBN VBC VDDA VSSA
X0 OUTN INP tail VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X1 tail INP OUTN VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X2 OUTN INP tail VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X3 tail INP OUTN VSSA sky130_fd_pr__nfet_01v8
+ ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X4 OUTP INN tail VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X5 tail INN OUTP VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X6 OUTP INN tail VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X7 tail INN OUTP VSSA sky130_fd_pr__nfet_01v8 ad=1.67 pd=12.1 as=1.67 ps=12.1 w=5.75 l=0.35
X8 VDDA OUTN OUTN VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2
X9 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2
X10 OUTN OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2
X11 VDDA OUTN OUTP VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.2
X12 OUTP EQ OUTN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
X13 OUTP eqb OUTN VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15
X14 OUTP VSSA sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X15 OUTN VSSA sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X16 tail VSSA tail VSSA sky130_fd_pr__nfet_01v8 w=5.75 l=0.35
X17 OUTN VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.75 l=0.35
X18 VDDA VDDA OUTP VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=0.2
Cw0 OUTP VSSA 3.4e-15
Cw1 OUTP OUTN 0.5f
Cw2 OUTP untied_substrate 1.1e-15
Cw3 OUTN VSSA 2e-15
Cw4 INP VSSA 6e-15
.ends preamp
"""

EXTRACTED_LATCH = """.subckt latch INP INN CLK Q QB DONE VDDA VSSA
X0 tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.15
X1 dp INP tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
X2 tail INP dp VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
X3 dn INN tail VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
X4 tail INN dn VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
X5 dn VSSA dn VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
X6 xp xn dp VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X7 xn xp dn VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 dp VSSA 1.8e-15
.ends latch
"""


class ComparatorDevices(unittest.TestCase):
    def test_the_schematic_gives_its_own_devices(self):
        roles = characterise.comparator_devices(PREAMP + LATCH)
        self.assertEqual(roles, {"pair_inp": ["xm1"], "pair_inn": ["xm2"],
                                 "load_outn": ["xm3", "xm5"], "load_outp": ["xm4", "xm6"],
                                 "latch_inp": ["xm1"], "latch_inn": ["xm2"]})

    def test_an_extracted_view_gives_every_finger_and_no_dummy(self):
        roles = characterise.comparator_devices(EXTRACTED_PREAMP + EXTRACTED_LATCH)
        self.assertEqual(roles["pair_inp"], ["x0", "x1", "x2", "x3"])
        self.assertEqual(roles["pair_inn"], ["x4", "x5", "x6", "x7"])
        self.assertEqual(roles["load_outn"], ["x8", "x10"])
        self.assertEqual(roles["load_outp"], ["x9", "x11"])
        self.assertEqual(roles["latch_inp"], ["x1", "x2"])
        self.assertEqual(roles["latch_inn"], ["x3", "x4"])

    def test_the_equaliser_is_no_load(self):
        roles = characterise.comparator_devices(EXTRACTED_PREAMP + EXTRACTED_LATCH)
        loads = roles["load_outn"] + roles["load_outp"]
        self.assertNotIn("x13", loads)
        self.assertNotIn("x18", loads)

    def test_a_missing_role_fails(self):
        text = PREAMP.replace("xm2 OUTP INN", "xm2 OUTP VBN") + LATCH
        with self.assertRaises(spice.SimulationError):
            characterise.comparator_devices(text)

    def test_a_missing_block_fails(self):
        with self.assertRaises(spice.SimulationError):
            characterise.comparator_devices(PREAMP)

    def test_a_latch_without_its_named_nets_fails(self):
        with self.assertRaises(spice.SimulationError):
            characterise.comparator_devices(PREAMP + LATCH.replace("dp", "x1_dp"))


class PreampLoads(unittest.TestCase):
    def test_the_schematic_has_its_capacitor_and_no_wiring(self):
        loads = characterise.preamp_loads(PREAMP)
        self.assertEqual(loads["outp"], (["sky130_fd_pr__cap_mim_m3_1 w=14 l=14"], 0))
        self.assertEqual(loads["outn"], (["sky130_fd_pr__cap_mim_m3_1 w=14 l=14"], 0))
        self.assertEqual(loads["between"], 0)

    def test_an_extracted_view_adds_its_wiring(self):
        loads = characterise.preamp_loads(EXTRACTED_PREAMP)
        self.assertEqual(loads["outp"][0], ["sky130_fd_pr__cap_mim_m3_1 l=14 w=14"])
        self.assertAlmostEqual(loads["outp"][1], 4.5e-15, delta=1e-21)
        self.assertAlmostEqual(loads["outn"][1], 2e-15, delta=1e-21)
        self.assertAlmostEqual(loads["between"], 0.5e-15, delta=1e-21)

    def test_no_capacitor_fails(self):
        with self.assertRaises(spice.SimulationError):
            characterise.preamp_loads(PREAMP.replace("xcp OUTP VSSA", "xcp OUTP OUTN"))

    def test_the_latch_deck_takes_the_loads(self):
        folder = tempfile.mkdtemp()
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                          "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}):
            plain = characterise.latch_deck(None, ".", 0.9, 1e-3, characterise.preamp_loads(PREAMP))
            drawn = characterise.latch_deck(None, ".", 0.9, 1e-3,
                                            characterise.preamp_loads(EXTRACTED_PREAMP))
        self.assertIn("xcsp0 inp0 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14", plain)
        self.assertNotIn("cwsp0", plain)
        self.assertIn("cwsp0 inp0 0 4.500000e-15", drawn)
        self.assertIn("cwsn9 inn9 0 2.000000e-15", drawn)
        self.assertIn("cwb9 inp9 inn9 5.000000e-16", drawn)


class SpiceNumbers(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(characterise.spice_number("0.5f"), 0.5e-15, delta=1e-24)
        self.assertAlmostEqual(characterise.spice_number("2MEG"), 2e6, delta=1e-6)
        self.assertAlmostEqual(characterise.spice_number("3m"), 3e-3, delta=1e-12)
        self.assertAlmostEqual(characterise.spice_number("1.2e-15"), 1.2e-15, delta=1e-24)


class RolePower(unittest.TestCase):
    def test_fingers_add_as_powers(self):
        vectors = {f"onoise.m.xpn.x{k}.msky130_fd_pr__nfet_01v8.id": np.array([2.0, 4.0])
                   for k in range(4)}
        vectors["onoise.m.xpn.x0.msky130_fd_pr__nfet_01v8.1overf"] = np.array([9.0, 9.0])
        power = characterise._role_power(vectors, "xpn", ["x0", "x1", "x2", "x3"])
        np.testing.assert_allclose(power, [16.0, 64.0])

    def test_a_device_without_noise_fails(self):
        vectors = {"onoise.m.xpn.x0.msky130_fd_pr__nfet_01v8.id": np.array([1.0])}
        with self.assertRaises(spice.SimulationError):
            characterise._role_power(vectors, "xpn", ["x0", "x1"])


# a noiseless comparator that flips at a known input
class DecisionThreshold(unittest.TestCase):
    def search(self, threshold):
        runs = []

        def decisions(params, workdir):
            levels = characterise.DECISION_LEVELS * params["input_step"] + params["input_offset"]
            runs.append(dict(params))
            return (levels > threshold).astype(int) * 2, 2

        with mock.patch.object(characterise, "plain_deck", lambda root, deck, header, p: p), \
                mock.patch.object(characterise.spice, "run", lambda deck, name, workdir: deck), \
                mock.patch.object(characterise, "deck_decisions", decisions):
            found = characterise.decision_threshold(".", "header", {"pair_density": 1e-17}, "work")
        return found, runs

    def test_a_small_offset_is_found_in_three_runs(self):
        found, runs = self.search(0.3e-3)
        self.assertEqual(len(runs), 3)
        self.assertAlmostEqual(found, 0.3e-3, delta=40e-6)
        self.assertTrue(all(r["pair_density"] == 0 for r in runs))

    def test_a_large_offset_moves_the_span(self):
        for threshold in (-9.7e-3, 6.1e-3):
            found, runs = self.search(threshold)
            self.assertAlmostEqual(found, threshold, delta=40e-6)
            self.assertGreater(len(runs), 3)

    def test_an_offset_out_of_reach_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.search(40e-3)


class MemoryAboutThreshold(unittest.TestCase):
    def test_every_level_moves_with_the_threshold(self):
        folder = tempfile.mkdtemp()
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()

        def levels(threshold):
            with mock.patch.dict(os.environ,
                                 {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                  "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}):
                deck = characterise.memory_deck(".", threshold=threshold)
            line = next(x for x in deck.splitlines() if x.startswith("vtop "))
            points = line[line.index("(") + 1:line.rindex(")")].split()
            return np.array([float(x) for x in points[1::2]])

        centred = levels(0.0)
        moved = levels(-0.97e-3)
        self.assertAlmostEqual(centred[0], characterise.VTH, delta=1e-9)
        np.testing.assert_allclose(moved - centred, -0.97e-3, atol=2e-6)


if __name__ == "__main__":
    unittest.main()
