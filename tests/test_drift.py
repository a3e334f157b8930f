import unittest

import numpy as np

from flocdc import drift

CYCLES = np.arange(drift.CYCLES)


def text(ground, u1, error):
    lines = ["* drift samples"]
    for cycle, values in enumerate(zip(ground, u1, error)):
        lines.append("driftsample {} {:.9g} {:.9g} {:.9g}".format(cycle, *values))
    return "\n".join(lines) + "\n"


def ramp(total):
    """10 mV offset drifting linearly by the given total over the conversion, with a ripple."""
    return 0.01 + total * CYCLES / (drift.CYCLES - 1) + 2e-4 * np.where(CYCLES % 2, 1, -1)


class Drift(unittest.TestCase):

    def test_known_answer(self):
        # The two 16-cycle means sit 112 cycles apart on a 127-cycle ramp.
        total = 127e-6
        self.assertAlmostEqual(drift.drift_mv(ramp(total)), 112e-3, places=9)

    def test_first_sixteen_counted(self):
        # A step in the first four cycles is what comparing cycles 5 to 20 missed.
        ground = np.full(drift.CYCLES, 0.01)
        ground[:4] = 0.0108
        self.assertAlmostEqual(drift.drift_mv(ground), 0.8 * 4 / 16, places=9)

    def test_either_direction(self):
        self.assertAlmostEqual(drift.drift_mv(ramp(127e-6)), drift.drift_mv(ramp(-127e-6)), places=12)
        self.assertAlmostEqual(drift.drift_mv(ramp(127e-6)[::-1]), 112e-3, places=9)


class Tracking(unittest.TestCase):

    def test_gain_error_and_residue(self):
        u1 = 0.05 * np.sin(CYCLES)
        residue = np.zeros(drift.CYCLES)
        residue[40] = 3e-3
        residue[90] = -1e-3
        slope, largest = drift.u1_tracking(u1, 0.02 * u1 + residue)
        self.assertAlmostEqual(largest, 3.0, delta=0.05)
        self.assertAlmostEqual(slope, 2.0, delta=0.05)

    def test_residue_sign_either_way(self):
        u1 = 0.05 * np.sin(CYCLES)
        for sign in (1, -1):
            residue = np.zeros(drift.CYCLES)
            residue[10] = sign * 2e-3
            residue[100] = -sign * 0.5e-3
            with self.subTest(sign=sign):
                self.assertAlmostEqual(drift.u1_tracking(u1, residue)[1], 2.0, delta=0.05)

    def test_still_u1_fails(self):
        with self.assertRaises(drift.DriftError):
            drift.u1_tracking(np.full(drift.CYCLES, 0.01), np.zeros(drift.CYCLES))


class Samples(unittest.TestCase):

    def test_round_trip(self):
        ground, u1, error = drift.read_samples(text(ramp(127e-6), np.sin(CYCLES), np.zeros(drift.CYCLES)))
        self.assertEqual(ground.size, drift.CYCLES)
        self.assertAlmostEqual(drift.drift_mv(ground), 112e-3, places=6)

    def test_short_run_fails(self):
        body = text(ramp(0), np.sin(CYCLES), np.zeros(drift.CYCLES))
        with self.assertRaises(drift.DriftError):
            drift.read_samples("\n".join(body.splitlines()[:100]))

    def test_cut_line_fails(self):
        body = text(ramp(0), np.sin(CYCLES), np.zeros(drift.CYCLES))
        with self.assertRaises(drift.DriftError):
            drift.read_samples(body[: len(body) - 15])

    def test_cycles_out_of_order_fail(self):
        lines = text(ramp(0), np.sin(CYCLES), np.zeros(drift.CYCLES)).splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        with self.assertRaises(drift.DriftError):
            drift.read_samples("\n".join(lines))

    def test_garbled_fails(self):
        body = text(ramp(0), np.sin(CYCLES), np.zeros(drift.CYCLES))
        with self.assertRaises(drift.DriftError):
            drift.read_samples(body.replace("driftsample 7 ", "driftsample 7 x"))

    def test_not_finite_fails(self):
        ground = ramp(0)
        ground[3] = np.nan
        with self.assertRaises(drift.DriftError):
            drift.read_samples(text(ground, np.sin(CYCLES), np.zeros(drift.CYCLES)))


if __name__ == "__main__":
    unittest.main()
