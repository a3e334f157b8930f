import unittest

from flocdc import gainsweep

LEVELS = (0, -0.02, 0.02, -0.04, 0.04, -0.06, 0.06, -0.07, 0.07, -0.08, 0.08, -0.09, 0.09)
SHIFTS = (0.0, -0.001, 0.001)
REST = 0.6


def gain(level, shift):
    """60 dB at rest, falling 1000 dB/V^2 with the level and 1 dB per mV of held shift."""
    return 60 - 1000 * level**2 - 1000 * abs(shift)


def points(ota="ota1", shifts=SHIFTS, levels=LEVELS, outp_gain_drop=0.0):
    found = []
    for shift in shifts:
        for level in levels:
            value = gain(level, shift)
            found.append(gainsweep.Point(ota, shift, level, REST - level, REST + level, value, value - outp_gain_drop))
    return found


def text(records):
    lines = ["* gain bench points"]
    for point in records:
        lines.append(f"gainpoint {point.ota} {point.shift} {point.level} {point.outn} {point.outp} {point.gain_n_db} {point.gain_p_db}")
    return "\n".join(lines) + "\n"


class WorstGain(unittest.TestCase):

    def test_known_answer(self):
        # Worst inside +-80 mV at a 1 mV shift: 60 - 6.4 - 1 dB; the 90 mV points lie outside.
        self.assertAlmostEqual(gainsweep.worst_gain(points(), "ota1", SHIFTS), 52.6, places=9)

    def test_lower_output_counts(self):
        self.assertAlmostEqual(gainsweep.worst_gain(points(outp_gain_drop=3.0), "ota1", SHIFTS), 49.6, places=9)

    def test_worst_shift_in_both_orders(self):
        for worse in (-0.001, 0.001):
            with self.subTest(worse=worse):
                records = [point if point.shift != worse else gainsweep.Point(
                    point.ota, point.shift, point.level, point.outn, point.outp, point.gain_n_db - 5, point.gain_p_db - 5)
                    for point in points()]
                self.assertAlmostEqual(gainsweep.worst_gain(records, "ota1", SHIFTS), 47.6, places=9)
                self.assertAlmostEqual(gainsweep.worst_gain(records[::-1], "ota1", SHIFTS), 47.6, places=9)

    def test_other_ota_ignored(self):
        records = points() + [gainsweep.Point("ota2", shift, level, REST - level, REST + level, 10.0, 10.0)
                              for shift in SHIFTS for level in LEVELS]
        self.assertAlmostEqual(gainsweep.worst_gain(records, "ota1", SHIFTS), 52.6, places=9)
        self.assertAlmostEqual(gainsweep.worst_gain(records, "ota2", SHIFTS), 10.0, places=9)

    def test_missing_shift_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.worst_gain(points(shifts=(0.0, 0.001)), "ota1", SHIFTS)

    def test_missing_rest_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.worst_gain(points(levels=LEVELS[1:]), "ota1", SHIFTS)

    def test_missing_ota_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.worst_gain(points(), "ota2", SHIFTS)

    def test_window_not_reached_on_outp(self):
        # OUTP moves a third as far as OUTN, so it reaches only +-45 mV.
        records = [gainsweep.Point("ota1", point.shift, point.level, REST - 1.5 * point.level, REST + 0.5 * point.level,
                                   point.gain_n_db, point.gain_p_db) for point in points()]
        with self.assertRaisesRegex(gainsweep.GainError, "OUTP reached only"):
            gainsweep.worst_gain(records, "ota1", SHIFTS)

    def test_swapped_outputs_fail(self):
        records = [gainsweep.Point(point.ota, point.shift, point.level, point.outp, point.outn,
                                   point.gain_n_db, point.gain_p_db) for point in points()]
        with self.assertRaises(gainsweep.GainError):
            gainsweep.worst_gain(records, "ota1", SHIFTS)

    def test_output_near_ground_fails(self):
        records = [gainsweep.Point(point.ota, point.shift, point.level, point.outn - 0.5, point.outp - 0.5,
                                   point.gain_n_db, point.gain_p_db) for point in points()]
        with self.assertRaises(gainsweep.GainError):
            gainsweep.worst_gain(records, "ota1", SHIFTS)


class ReadPoints(unittest.TestCase):

    def test_round_trip(self):
        refresh, records = gainsweep.read_points("gainrefresh ota1 0.5739\n" + text(points()))
        self.assertEqual(refresh, {"ota1": 0.5739})
        self.assertEqual(len(records), len(SHIFTS) * len(LEVELS))
        self.assertAlmostEqual(gainsweep.worst_gain(records, "ota1", SHIFTS), 52.6, places=9)

    def test_truncated_line_fails(self):
        body = text(points())
        with self.assertRaises(gainsweep.GainError):
            gainsweep.read_points(body[: len(body) - 12])

    def test_garbled_value_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.read_points("gainpoint ota1 0 0 0.6 0.6 5x.1 52.1\n")

    def test_not_a_number_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.read_points("gainpoint ota1 0 0 0.6 0.6 nan 52.1\n")

    def test_unknown_record_fails(self):
        with self.assertRaises(gainsweep.GainError):
            gainsweep.read_points("ota1: outp 0.61 V\n")


if __name__ == "__main__":
    unittest.main()
