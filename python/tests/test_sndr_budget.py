import unittest
from unittest import mock

import numpy as np

from daylight_sar import modelbench


class SndrBudget(unittest.TestCase):
    def budget(self, quiet, sampled, error, sndr_db, noise=100e-6):
        runs = {False: (0.0, quiet, None), True: (0.0, sampled, None)}

        def fake(model_dir, column, trim_code, noise=True, decision_noise=True):
            return runs[bool(noise)]

        with mock.patch.object(modelbench, "sndr", fake):
            return modelbench.sndr_budget("dir", 0, 8, sndr_db, error, noise)

    def test_the_error_splits_in_quadrature(self):
        result = self.budget(0.33, np.hypot(0.33, 0.1), np.hypot(np.hypot(0.33, 0.1), 0.2), 58.5)
        self.assertAlmostEqual(result["ktc"], 0.1, places=9)
        self.assertAlmostEqual(result["comparator"], 0.2, places=9)

    def test_the_decision_noise_that_reaches_the_target(self):
        sampled = np.hypot(0.33, 0.1)
        error = np.hypot(sampled, 0.2)
        result = self.budget(0.33, sampled, error, 58.5)
        allowed = error * 10 ** (-0.5 / 20)
        self.assertAlmostEqual(result["allowed"], allowed, places=12)
        # the comparator's share scales with its decision noise
        share = np.sqrt(allowed ** 2 - sampled ** 2)
        self.assertAlmostEqual(result["needed_uv"], 100 * share / 0.2, places=6)

    def test_out_of_reach_when_the_rest_alone_misses(self):
        result = self.budget(0.40, 0.42, 0.45, 58.0)
        self.assertEqual(result["needed_uv"], 0.0)


if __name__ == "__main__":
    unittest.main()
