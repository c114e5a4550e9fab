import os
import tempfile
import unittest
from unittest import mock

from daylight_sar import agreement


class TransistorDeck(unittest.TestCase):
    def test_a_capital_in_the_project_path_reaches_ngspice_through_the_link(self):
        root = os.path.join(tempfile.mkdtemp(), "CloneWithCapitals")
        os.makedirs(os.path.join(root, "benches"))
        os.makedirs(os.path.join(root, "spice"))
        with open(os.path.join(root, "benches", "agreement.sp"), "w") as handle:
            handle.write("agreement\n.lib kit tt\n.include spice/logic.sp\n.control\n.endc\n.end\n")
        with open(os.path.join(root, "spice", "logic.sp"), "w") as handle:
            handle.write('.model core d_cosim sim_args=["$ROOT/build/rtl/sar_logic.vvp"]\n')
        folder = tempfile.mkdtemp()
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        for path in (header, netlist):
            open(path, "w").close()
        workdir = tempfile.mkdtemp()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}):
            deck = agreement.transistor_deck(root, workdir)
        self.assertIn('sim_args=["project_root/build/rtl/sar_logic.vvp"]', deck)
        model = next(line for line in deck.splitlines() if "d_cosim" in line)
        self.assertEqual(model, model.lower())
        self.assertEqual(os.path.realpath(os.path.join(workdir, "project_root")), os.path.realpath(root))
        # a second deck in the same folder replaces the link
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}):
            agreement.transistor_deck(root, workdir)


if __name__ == "__main__":
    unittest.main()
