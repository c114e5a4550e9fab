import os
import tempfile
import unittest
from unittest import mock

import numpy as np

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


ARRAY = (".subckt cdac TOP TOPL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BH\n"
         "+ T3 T2 T1 T0 VSSA\nX0 TOPL BH sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.74\n.ends\n")


def netlist_with(text):
    path = os.path.join(tempfile.mkdtemp(), "cells.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class ArrayPorts(unittest.TestCase):
    def test_ports_are_read_across_continuation_lines(self):
        ports = characterise.subckt_ports(".subckt other A B\n.ends\n" + ARRAY, "cdac")
        self.assertEqual(ports, characterise.PORTS + ["vssa"])
        self.assertEqual(ports.index("bh"), ports.index("b0") + 1)

    def test_an_array_without_the_half_unit_fails(self):
        old = ARRAY.replace(" BH\n", "\n")
        with self.assertRaises(spice.SimulationError):
            characterise.check_array_ports(netlist_with(old))
        characterise.check_array_ports(netlist_with(ARRAY))

    def test_an_instance_drives_every_plate_and_the_half_unit(self):
        line = characterise.array_instance("xa", "top", "topl", "vcm", ("t3", "t2", "t1", "t0"))
        fields = line.split()
        self.assertEqual(fields[0], "xa")
        self.assertEqual(fields[-1], "cdac")
        nodes = dict(zip(characterise.PORTS + ["vssa"], fields[1:-1]))
        self.assertEqual(len(fields), len(characterise.PORTS) + 3)
        self.assertEqual(nodes["bh"], "vcm")
        self.assertEqual(nodes["b0"], "vcm")
        self.assertEqual(nodes["t3"], "t3")
        self.assertEqual(nodes["vssa"], "0")

    def test_the_column_and_memory_decks_match_the_port_list(self):
        folder = tempfile.mkdtemp()
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                                          "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")}):
            decks = [characterise.column_deck(".")[0], characterise.memory_deck("."),
                     characterise.array_deck(2)]
        lines = [x for deck in decks for x in deck.splitlines() if x.endswith(" cdac")]
        self.assertEqual(len(lines), 6)
        for line in lines:
            self.assertEqual(len(line.split()), len(characterise.PORTS) + 3, line)


def write_ac_raw(path, currents):
    names = ["frequency"] + list(currents)
    lines = ["Title: array", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tcurrent" for k, name in enumerate(names)]
    lines += ["Values:", "0\t1.000000e+03,0.000000e+00"]
    lines += [f"\t{value.real:.12e},{value.imag:.12e}" for value in currents.values()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Capacitances(unittest.TestCase):
    def test_the_half_unit_is_read_as_a_driven_plate_and_ground_stays_last(self):
        omega = 2 * np.pi * 1e3
        ports = characterise.PORTS
        draw = np.random.default_rng(3)
        coupling = {(n, p): draw.uniform(1e-15, 5e-14) for n in characterise.FLOATING
                    for p in ports if p != n}
        ground = {n: draw.uniform(1e-15, 2e-14) for n in characterise.FLOATING}
        workdir = tempfile.mkdtemp()
        for node in characterise.FLOATING:
            currents = {}
            for p in ports:
                if p == node:
                    whole = sum(coupling[node, q] for q in ports if q != node) + ground[node]
                    currents[f"i(v{p}_0)"] = -1j * omega * whole
                else:
                    currents[f"i(v{p}_0)"] = 1j * omega * coupling[node, p]
            write_ac_raw(os.path.join(workdir, f"caps_{node}.raw"), currents)
        cff, cfd = characterise.capacitances(workdir, 1)
        self.assertEqual(cfd.shape, (1, len(characterise.FLOATING), len(characterise.DRIVEN) + 1))
        topl = characterise.FLOATING.index("topl")
        self.assertAlmostEqual(cfd[0, topl, characterise.DRIVEN.index("bh")] / coupling["topl", "bh"], 1,
                               delta=1e-9)
        self.assertAlmostEqual(cfd[0, topl, characterise.GROUND] / ground["topl"], 1, delta=1e-6)
        self.assertAlmostEqual(cff[0, topl, 0] / coupling["topl", "top"], 1, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
