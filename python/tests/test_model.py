import os
import unittest

import numpy as np

from daylight_sar import column_model

LSB = 0.8 / 1024
VTH = 1.06


@unittest.skipUnless(os.path.isfile(column_model.BINARY), "the model is built by make model")
class IdealColumn(unittest.TestCase):
    def edges(self, vrst):
        """Where each reset level's codes step, in LSB from the code's own lower edge,
        over a ramp of 3 LSB at mid-scale in steps of 1/64 LSB."""
        fine = (np.arange(3 * 64) + 0.5) / 64
        dv = (510 + fine) * LSB
        vrst_rows = np.repeat(vrst, fine.size)
        codes = column_model.convert(None, 0, 8, vrst_rows, vrst_rows - np.tile(dv, len(vrst)),
                                     noise=False).reshape(len(vrst), fine.size)
        offsets = []
        for row in codes:
            step = int(np.argmax(row == 511))
            self.assertTrue(np.all(np.diff(row) >= 0))
            self.assertGreater(step, 0)
            offsets.append(fine[step] - 1 - 1 / 128)
        return np.array(offsets)

    def test_the_first_residue_spans_half_an_lsb(self):
        # reset levels spread over a few LSB, so that the residue takes many values
        vrst = 1.25 + np.arange(40) * 0.137 * LSB
        offsets = self.edges(vrst)
        self.assertLessEqual(np.abs(offsets).max(), 0.25 + 1 / 64)
        self.assertGreater(np.ptp(offsets), 0.4)

    def test_the_transfer_keeps_its_half_lsb_offset(self):
        draw = np.random.default_rng(5)
        vrst = draw.uniform(1.1, 1.4, 3000)
        dv = draw.uniform(2, 1020, vrst.size) * LSB
        codes = column_model.convert(None, 0, 8, vrst, vrst - dv, noise=False)
        error = dv / LSB - (codes + 0.5)
        self.assertLess(np.abs(error).max(), 0.75 + 1e-6)
        self.assertLess(abs(error.mean()), 0.02)
        # conversion 2's quantisation with a first residue of half an LSB, not of one
        self.assertLess(abs(error.std() - np.sqrt(1 / 12 + 1 / 48)), 0.01)

    def test_a_reset_level_below_the_threshold_reads_full_scale(self):
        vrst = np.array([0.9, 1.0, VTH - 0.3 * LSB, VTH + 0.6 * LSB, 1.1])
        codes = column_model.convert(None, 0, 8, vrst, vrst - 0.1, noise=False)
        self.assertEqual(codes[:3].tolist(), [1023, 1023, 1023])
        self.assertTrue(np.all(np.abs(codes[3:] + 0.5 - 0.1 / LSB) < 1))

    def test_the_clips(self):
        vrst = np.full(4, 1.3)
        dv = np.array([-0.1, -LSB, 0.8 + LSB, 0.9])
        codes = column_model.convert(None, 0, 8, vrst, vrst - dv, noise=False)
        self.assertEqual(codes.tolist(), [0, 0, 1023, 1023])


if __name__ == "__main__":
    unittest.main()
