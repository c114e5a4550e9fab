import unittest

import numpy as np

from daylight_sar.linearity import (
    code_histogram,
    column_yield,
    linearity_from_histogram,
    linearity_from_transitions,
)


def ideal_levels():
    return np.arange(1, 1024, dtype=float)


def with_widths(widths):
    """Transition levels of a converter whose inner codes have the given widths (LSB)."""
    levels = ideal_levels()
    for code, width in widths.items():
        levels[code:] += width - 1.0
    return levels


def ramp_codes(levels, points_per_lsb=64):
    x = np.arange(levels[0] - 3, levels[-1] + 3, 1 / points_per_lsb)
    return np.searchsorted(levels, x, side="right")


def column(dnl_code, dnl, inl=0.0):
    """A column with one code off by dnl (compensated at the next code) and a bow of
    end-point INL inl at mid-scale."""
    levels = with_widths({dnl_code: 1 + dnl, dnl_code + 1: 1 - dnl})
    levels += inl * np.sin(np.pi * (levels - 1) / 1022)
    return linearity_from_transitions(levels)


class FromTransitions(unittest.TestCase):
    def test_ideal(self):
        result = linearity_from_transitions(ideal_levels() * 0.78125e-3)
        np.testing.assert_allclose(result.dnl[1:-1], 0, atol=1e-9)
        np.testing.assert_allclose(result.inl[1:], 0, atol=1e-9)
        self.assertTrue(np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023]))
        self.assertTrue(np.isnan(result.inl[0]))
        self.assertEqual(result.missing, 0)

    def test_wide_and_narrow_codes(self):
        result = linearity_from_transitions(with_widths({300: 1.6, 700: 0.7}))
        lsb = 1 + 0.3 / 1022
        self.assertAlmostEqual(result.dnl[300], 1.6 / lsb - 1, places=9)
        self.assertAlmostEqual(result.dnl[700], 0.7 / lsb - 1, places=9)
        self.assertAlmostEqual(result.worst_dnl, 1.6 / lsb - 1, places=9)
        self.assertAlmostEqual(result.inl[301], 300.6 / lsb - 300, places=9)

        result = linearity_from_transitions(with_widths({300: 1.3, 700: 0.4}))
        lsb = 1 - 0.3 / 1022
        self.assertAlmostEqual(result.worst_dnl, 0.4 / lsb - 1, places=9)
        self.assertAlmostEqual(result.worst_inl, 699.3 / lsb - 699, places=9)
        self.assertAlmostEqual(result.inl[701], 699.7 / lsb - 700, places=9)

    def test_end_point_inl_ignores_gain_and_offset(self):
        codes = ideal_levels()
        bow = 1.2 * np.sin(np.pi * (codes - 1) / 1022)
        result = linearity_from_transitions(1.01 * (codes + bow) + 3.0)
        np.testing.assert_allclose(result.inl[1:], bow, atol=1e-9)
        self.assertAlmostEqual(result.worst_inl, 1.2, places=5)

        result = linearity_from_transitions(codes - bow)
        self.assertAlmostEqual(result.worst_inl, -1.2, places=5)
        self.assertEqual(int(np.nanargmax(np.abs(result.inl))), 512)

    def test_missing_code(self):
        result = linearity_from_transitions(with_widths({401: 0.0, 402: 2.2}))
        np.testing.assert_array_equal(result.missing_codes, [401])
        self.assertAlmostEqual(result.dnl[401], -1.0, places=9)
        self.assertAlmostEqual(result.worst_dnl, 1.2, places=3)

        result = linearity_from_transitions(with_widths({401: 0.0, 402: 1.8}))
        self.assertAlmostEqual(result.worst_dnl, -1.0, places=9)

    def test_garbled(self):
        for levels in ([], ideal_levels()[:-1], np.append(ideal_levels(), 1024.0),
                       np.where(ideal_levels() == 50, np.nan, ideal_levels()),
                       np.full(1023, 5.0), ideal_levels()[::-1], ideal_levels().reshape(3, 341)):
            with self.assertRaises(ValueError):
                linearity_from_transitions(levels)


class FromHistogram(unittest.TestCase):
    def test_matches_transitions(self):
        levels = with_widths({100: 1.45, 101: 0.8, 640: 0.3, 900: 1.25})
        levels += 0.7 * np.sin(np.pi * (levels - 1) / 1022)
        expected = linearity_from_transitions(levels)
        result = linearity_from_histogram(code_histogram(ramp_codes(levels)))
        np.testing.assert_allclose(result.dnl[1:-1], expected.dnl[1:-1], atol=0.04)
        np.testing.assert_allclose(result.inl[1:], expected.inl[1:], atol=0.04)
        self.assertAlmostEqual(result.dnl[640], -0.7, delta=0.04)
        self.assertAlmostEqual(result.worst_dnl, -0.7, delta=0.04)
        self.assertEqual(result.missing, 0)

    def test_end_codes_excluded(self):
        counts = np.full(1024, 10)
        counts[0] = 5000
        counts[1023] = 3
        result = linearity_from_histogram(counts)
        np.testing.assert_allclose(result.dnl[1:-1], 0, atol=1e-12)
        np.testing.assert_allclose(result.inl[1:], 0, atol=1e-9)

    def test_missing_and_wide_code(self):
        counts = np.full(1024, 20)
        counts[77] = 0
        counts[78] = 40
        counts[555] = 35
        result = linearity_from_histogram(counts)
        np.testing.assert_array_equal(result.missing_codes, [77])
        mean = (20 * 1019 + 40 + 35) / 1022
        self.assertAlmostEqual(result.dnl[78], 40 / mean - 1, places=9)
        self.assertAlmostEqual(result.dnl[77], -1.0, places=9)
        self.assertAlmostEqual(result.worst_dnl, -1.0, places=9)

    def test_garbled(self):
        good = np.full(1024, 4)
        for counts in ([], good[:-1], np.append(good, 4), np.where(good == 4, -1, good),
                       np.where(np.arange(1024) == 9, np.nan, good), good.reshape(2, 512),
                       np.where(np.arange(1024) == 0, 0, good),
                       np.where(np.arange(1024) == 1023, 0, good),
                       np.where((np.arange(1024) > 0) & (np.arange(1024) < 1023), 0, good)):
            with self.assertRaises(ValueError):
                linearity_from_histogram(counts)

    def test_histogram_of_codes(self):
        counts = code_histogram([0, 5, 5, 1023])
        self.assertEqual(counts.shape, (1024,))
        self.assertEqual((counts[0], counts[5], counts[1023], counts.sum()), (1, 2, 1, 4))
        counts = code_histogram(np.array([[1, 1, 2], [3, 3, 3]]))
        self.assertEqual(counts.shape, (2, 1024))
        self.assertEqual((counts[0, 1], counts[1, 3], counts[1, 1]), (2, 3, 0))
        self.assertEqual(code_histogram(np.array([2.0, 2.0]))[2], 2)

    def test_histogram_of_garbled_codes(self):
        for codes in ([], [0, 1024], [-1, 3], [2.5], [np.nan], ["7"], np.zeros((2, 2, 2), int)):
            with self.assertRaises(ValueError):
                code_histogram(codes)


class ColumnYield(unittest.TestCase):
    def columns(self, worst_first):
        columns = [column(200 + index, 0.1 * (-1) ** index, 0.3) for index in range(19)]
        worst = column(512, -0.95, 0.2)
        return [worst] + columns if worst_first else columns + [worst]

    def test_worst_column_first_and_last(self):
        for worst_first in (True, False):
            result = column_yield(self.columns(worst_first))
            failing = 0 if worst_first else 19
            self.assertEqual(np.flatnonzero(~result.passing).tolist(), [failing])
            self.assertAlmostEqual(result.dnl_lsb[failing], 0.95, delta=1e-3)
            self.assertAlmostEqual(float(np.max(result.dnl_lsb)), 0.95, delta=1e-3)
            self.assertEqual(result.yield_pct, 95.0)
            self.assertTrue(result.meets)

    def test_worst_sign_either_way(self):
        columns = [column(20, 0.3, 0.9), column(20, -0.7, -1.1)]
        self.assertAlmostEqual(columns[0].worst_dnl, 0.3, delta=5e-3)
        self.assertAlmostEqual(columns[1].worst_dnl, -0.7, delta=5e-3)
        self.assertAlmostEqual(columns[0].worst_inl, 0.9, delta=1e-3)
        self.assertAlmostEqual(columns[1].worst_inl, -1.1, delta=1e-3)

        result = column_yield(columns)
        np.testing.assert_allclose(result.dnl_lsb, [0.3, 0.7], atol=5e-3)
        np.testing.assert_allclose(result.inl_lsb, [0.9, 1.1], atol=1e-3)
        self.assertEqual(result.yield_pct, 100.0)

    def test_inl_limit(self):
        result = column_yield([column(300, 0.1, 1.45), column(300, 0.1, -1.55)])
        self.assertEqual(result.passing.tolist(), [True, False])
        self.assertEqual(result.yield_pct, 50.0)
        self.assertFalse(result.meets)

    def test_yield_below_limit(self):
        columns = self.columns(True)
        columns[5] = column(600, 0.92)
        result = column_yield(columns)
        self.assertEqual(result.yield_pct, 90.0)
        self.assertFalse(result.meets)

    def test_yield_counted_not_rounded(self):
        columns = [column(300, 0.2)] * 243 + [column(300, 0.95)] * 13
        self.assertFalse(column_yield(columns).meets)
        columns = [column(300, 0.2)] * 244 + [column(300, 0.95)] * 12
        self.assertTrue(column_yield(columns).meets)

    def test_missing_code_column(self):
        columns = self.columns(False)[:-1]
        columns.append(linearity_from_transitions(with_widths({401: 0.0, 402: 1.9})))
        result = column_yield(columns)
        self.assertEqual(result.missing.tolist(), [0] * 19 + [1])
        self.assertEqual(result.missing_code_columns, 1)
        self.assertEqual(result.yield_pct, 95.0)
        self.assertFalse(result.meets)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            column_yield([])
        with self.assertRaises(ValueError):
            column_yield([column(300, 0.1)], dnl_limit=0)
        with self.assertRaises(ValueError):
            column_yield([column(300, 0.1)], yield_limit_pct=120)


if __name__ == "__main__":
    unittest.main()
