import unittest

import numpy as np

from daylight_sar import trim
from daylight_sar.trim import LSB_VOLTS, search_trim


def split_dac(carry_at_nominal, trim_step=0.14, msb_errors=None, offset_lsb=0.0, gain=1.0,
              noise_lsb=0.0, seed=3):
    rng = np.random.default_rng(seed)
    msb_errors = np.zeros(32) if msb_errors is None else np.asarray(msb_errors)

    def level(trim_code, code):
        carry = carry_at_nominal + trim_step * (trim_code - trim.NOMINAL_TRIM)
        msb = code >> 5
        return gain * (32 * msb + msb_errors[msb] + (1 - carry / 31) * (code & 31)) + offset_lsb

    def convert(trim_code, dv_volts):
        x = np.asarray(dv_volts) / LSB_VOLTS
        code = np.zeros(x.shape, dtype=np.int64)
        for bit in range(9, -1, -1):
            trial = code | (1 << bit)
            noise = noise_lsb * rng.standard_normal(x.shape)
            code = np.where(x + noise >= level(trim_code, trial), trial, code)
        return code

    return convert


def line(carry_at_nominal, trim_step=0.14):
    return carry_at_nominal + trim_step * (trim.TRIM_CODES - trim.NOMINAL_TRIM)


class TrimSearch(unittest.TestCase):
    def test_best_code_below_nominal(self):
        result = search_trim(split_dac(0.38))
        self.assertEqual(result.code, 5)
        np.testing.assert_allclose(result.carry_step_lsb, line(0.38), atol=0.06)
        self.assertLess(result.carry_step_lsb[0], -0.6)
        self.assertGreater(result.carry_step_lsb[15], 1.2)

    def test_best_code_above_nominal(self):
        result = search_trim(split_dac(-0.45))
        self.assertEqual(result.code, 11)
        np.testing.assert_allclose(result.carry_step_lsb, line(-0.45), atol=0.06)
        self.assertAlmostEqual(result.slope_lsb, 0.14, delta=0.01)

    def test_trim_acting_the_other_way(self):
        result = search_trim(split_dac(0.45, trim_step=-0.14))
        self.assertEqual(result.code, 11)
        self.assertAlmostEqual(result.slope_lsb, -0.14, delta=0.01)

    def test_missing_code_beside_the_carry(self):
        result = search_trim(split_dac(-0.2))
        self.assertAlmostEqual(result.carry_step_lsb[0], -1.32, delta=0.06)
        self.assertEqual(result.code, 9)

    def test_offset_and_gain_error(self):
        result = search_trim(split_dac(0.38, offset_lsb=6.3, gain=1.006))
        self.assertEqual(result.code, 5)
        self.assertAlmostEqual(result.centres_lsb[2], 6.3 + 512 * 1.006, delta=1.0)

    def test_noisy_comparator(self):
        for seed in range(10):
            result = search_trim(split_dac(-0.28, noise_lsb=0.2, seed=seed))
            self.assertEqual(result.code, 10)
            self.assertAlmostEqual(result.slope_lsb, 0.14, delta=0.014)
            self.assertLess(result.fit_residual_lsb, 0.2)

    def test_repeats(self):
        single = search_trim(split_dac(0.38))
        double = search_trim(split_dac(0.38), repeats=2)
        self.assertEqual(double.conversions, 320 + 6400)
        self.assertEqual(double.code, 5)
        np.testing.assert_allclose(double.carry_step_lsb, single.carry_step_lsb, atol=1e-9)

    def test_batch_form_matches(self):
        calls = []

        def counted(convert):
            def wrapper(trim_codes, dv_volts):
                calls.append(np.size(dv_volts))
                return convert(trim_codes, dv_volts)
            return wrapper

        single = search_trim(counted(split_dac(-0.45)))
        self.assertEqual(len(calls), 17)
        calls.clear()
        batch = search_trim(counted(split_dac(-0.45)), batch=True)
        self.assertEqual(calls, [320, 3200])
        self.assertEqual(batch.conversions, 3520)
        self.assertEqual(batch.code, single.code)
        np.testing.assert_array_equal(batch.carry_steps_lsb, single.carry_steps_lsb)

    def test_carry_steps_in_carry_order(self):
        msb_errors = np.zeros(32)
        msb_errors[8:] -= 0.25
        msb_errors[16:] += 0.45
        msb_errors[24:] += 0.1
        convert = split_dac(0.0, msb_errors=msb_errors)
        program = trim.tester_program([256, 512, 768], carries=(256, 512, 768), step_lsb=1 / 32)
        result = trim.evaluate(program, convert(program.trim_codes, program.dv_volts))
        expected = line(0.0)[:, None] + np.array([-0.25, 0.45, 0.1])[None, :]
        np.testing.assert_allclose(result.carry_steps_lsb, expected, atol=0.08)
        self.assertEqual(result.code, 7)


class TrimGarbled(unittest.TestCase):
    def test_wrong_shape(self):
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: split_dac(0.0)(code, dv)[:-1])
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: np.array([]))

    def test_not_a_code(self):
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: np.where(dv > 0.2, np.nan, split_dac(0.0)(code, dv)))
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: split_dac(0.0)(code, dv) + 0.5)
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: split_dac(0.0)(code, dv).astype(str))

    def test_codes_out_of_range(self):
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: np.minimum(split_dac(0.0)(code, dv) + 300, 1024))
        with self.assertRaises(ValueError):
            search_trim(lambda code, dv: split_dac(0.0)(code, dv) - 300)

    def test_ramp_misses_the_carry(self):
        with self.assertRaisesRegex(ValueError, "does not span"):
            search_trim(split_dac(0.0, offset_lsb=40))
        program = trim.tester_program(np.array(trim.CARRIES) + 8.0)
        with self.assertRaisesRegex(ValueError, "does not span"):
            trim.evaluate(program, split_dac(0.0)(program.trim_codes, program.dv_volts))

    def test_trim_without_effect(self):
        with self.assertRaisesRegex(ValueError, "trim does not act"):
            search_trim(split_dac(0.3, trim_step=0.0))

    def test_bad_program(self):
        with self.assertRaises(ValueError):
            trim.tester_program([500.0], carries=(500,))
        with self.assertRaises(ValueError):
            trim.tester_program([512.0, np.nan], carries=(512, 768))
        with self.assertRaises(ValueError):
            trim.tester_program([512.0], carries=(512,), step_lsb=2.0)
        program = trim.locate_program()
        with self.assertRaises(ValueError):
            trim.evaluate(program, split_dac(0.0)(program.trim_codes, program.dv_volts))


if __name__ == "__main__":
    unittest.main()
