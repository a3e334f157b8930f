import unittest

from flocdc import mismatch

NOMINAL = 0.6


def records(offsets=(0.4, 0.3, 0.5), commons=(0.61, 0.605, 0.615)):
    lines = ["* mismatch points"]
    for shift, offset, common in zip(mismatch.SHIFTS, offsets, commons):
        lines.append(f"mismatchsample {shift} {offset} {common}")
    lines.append(f"mismatchnominal 0 0.01 {NOMINAL}")
    return "\n".join(lines) + "\n"


class Figures(unittest.TestCase):

    def test_known_answer(self):
        sample, nominal = mismatch.read_records(records())
        self.assertAlmostEqual(mismatch.worst_offset_mv(sample), 0.5, places=9)
        self.assertAlmostEqual(mismatch.worst_common_mode_mv(sample, nominal), 15.0, places=9)

    def test_sign_kept(self):
        sample, nominal = mismatch.read_records(records(offsets=(-0.4, 0.3, -0.6), commons=(0.59, 0.598, 0.6)))
        self.assertAlmostEqual(mismatch.worst_offset_mv(sample), -0.6, places=9)
        self.assertAlmostEqual(mismatch.worst_common_mode_mv(sample, nominal), -10.0, places=9)

    def test_unequal_values_in_both_orders(self):
        for values in ((-0.2, 0.7, 0.1), (0.1, 0.7, -0.2), (0.7, -0.2, 0.1)):
            with self.subTest(values=values):
                self.assertEqual(mismatch.largest_magnitude(values), 0.7)
                self.assertEqual(mismatch.largest_magnitude(reversed(values)), 0.7)
        self.assertEqual(mismatch.largest_magnitude((0.3, -0.9)), -0.9)
        self.assertEqual(mismatch.largest_magnitude((-0.9, 0.3)), -0.9)

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.largest_magnitude([])


class Records(unittest.TestCase):

    def test_missing_shift_fails(self):
        text = "\n".join(line for line in records().splitlines() if not line.startswith("mismatchsample 0.001"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(text)

    def test_missing_nominal_fails(self):
        text = "\n".join(line for line in records().splitlines() if not line.startswith("mismatchnominal"))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(text)

    def test_repeated_shift_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(records() + "mismatchsample 0.0 0.2 0.6\n")

    def test_truncated_fails(self):
        text = records()
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(text[: len(text) - 6])

    def test_garbled_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(records().replace("0.3", "0.3q"))

    def test_not_finite_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records(records().replace("0.3", "nan"))

    def test_empty_fails(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.read_records("")


if __name__ == "__main__":
    unittest.main()
