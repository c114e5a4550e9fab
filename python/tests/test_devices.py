import contextlib
import io
import os
import tempfile
import unittest

from daylight_sar import devices

NETLIST = """* a comment naming sky130_fd_pr__nfet_01v8_lvt is not a device
.subckt sw A B G VSSA
xm1 A G B VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm2 A G
+ B VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xc1 A VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; inline comment sky130_fd_pr__res_xhigh_po
xr1 A B sky130_fd_pr__res_xhigh_po_0p35 l=3
.ends sw
"""

LAYOUT = """# sky130::sky130_fd_pr__pfet_01v8_hvt in a comment
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1 {*}$params
magic::gencell sky130::sky130_fd_pr__pfet_01v8_hvt m2
set label "row #2 sky130_fd_pr__nfet_01v8_lvt"
"""


class DevicesTest(unittest.TestCase):
    def test_continuation_joins_the_card(self):
        cards = devices.spice_cards(NETLIST)
        self.assertIn((4, "xm2 A G B VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15"), cards)

    def test_netlist_faults_name_the_line(self):
        uses, faults = devices.check_text(NETLIST, "spice/sw.sp")
        self.assertEqual(uses, {"nfet_01v8": 1, "pfet_01v8": 0, "cap_mim_m3_1": 1})
        self.assertEqual(len(faults), 2)
        self.assertTrue(faults[0].startswith("spice/sw.sp:4: sky130_fd_pr__nfet_01v8_lvt"))
        self.assertTrue(faults[1].startswith("spice/sw.sp:7: sky130_fd_pr__res_xhigh_po_0p35"))

    def test_layout_procedures_and_comments(self):
        uses, faults = devices.check_text(LAYOUT, "layout/sw.tcl")
        self.assertEqual(uses, {"nfet_01v8": 1, "pfet_01v8": 0, "cap_mim_m3_1": 1})
        self.assertEqual(len(faults), 2)
        self.assertIn("sky130_fd_pr__pfet_01v8_hvt", faults[0])
        # a name after " #" inside a string still counts
        self.assertIn("sw.tcl:5: sky130_fd_pr__nfet_01v8_lvt", faults[1])

    def test_mosfet_card_fails(self):
        uses, faults = devices.check_text("m1 d g s b nmos w=1 l=1\n", "spice/m.sp")
        self.assertEqual(len(faults), 1)

    def test_unreadable_and_empty_fail(self):
        # the check's own report is kept out of the test log, where its FAIL lines would
        # read as a failure of the project
        report = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(report), \
                contextlib.redirect_stderr(report):
            self.assertEqual(devices.main([]), 2)
            missing = os.path.join(folder, "missing.sp")
            self.assertEqual(devices.main([missing]), 1)
            empty = os.path.join(folder, "empty.sp")
            open(empty, "w").close()
            self.assertEqual(devices.main([empty]), 1)
        self.assertIn("can't be read", report.getvalue())


if __name__ == "__main__":
    unittest.main()
