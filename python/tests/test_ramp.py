import unittest
from concurrent.futures import ThreadPoolExecutor
from unittest import mock

import numpy as np

from daylight_sar import ramp


def fake_channel(levels, slope=-3e-3, threshold=1e-4):
    """A converter whose code k starts at levels[k] (LSB), and whose preamplifier output at
    each bit's latch edge falls with dV through that bit's nearest edge."""
    codes = sorted(levels)

    def convert(root, workdir, cell, trim):
        dv = cell / ramp.CELLS_PER_LSB
        code = codes[0] - 1 + sum(dv >= levels[k] for k in codes)
        outputs = np.zeros(10)
        for bit in range(10):
            near = [levels[k] for k in codes if ramp.deciding_bit(k) == bit]
            if near:
                edge = min(near, key=lambda level: abs(level - dv))
                outputs[bit] = threshold + slope * (dv - edge)
        return code, dv, outputs
    return convert


class SearchTest(unittest.TestCase):
    def edges_of(self, levels):
        with mock.patch.object(ramp, "convert", fake_channel(levels)), \
                ThreadPoolExecutor(2) as pool:
            _, found = ramp.search(".", ".", pool, 768, 9)
        return found

    def test_edges_are_those_of_a_fine_ramp(self):
        levels = {765: 765.93, 766: 766.93, 767: 768.02, 768: 769.87, 769: 769.99,
                  770: 771.21, 771: 772.4}
        found = self.edges_of(levels)
        for code in range(766, 771):
            # the first grid cell at or above the edge, as a 0.05 LSB ramp would read it
            self.assertEqual(found[code], int(np.ceil(levels[code] * ramp.CELLS_PER_LSB - 1e-9)))

    def test_deciding_bit(self):
        self.assertEqual(ramp.deciding_bit(768), 8)
        self.assertEqual(ramp.deciding_bit(767), 0)
        self.assertEqual(ramp.deciding_bit(770), 1)
        self.assertEqual(ramp.deciding_bit(256), 8)

    def test_reversals_counted(self):
        rows = {10: (5, 0, None), 11: (7, 0, None), 12: (6, 0, None)}
        self.assertEqual(ramp.reversals(rows), 1)


if __name__ == "__main__":
    unittest.main()
